linearity: frequency at 100, 75, 50, 25 and 10 % of full scale at the corner's calibrated code
.include $ROOT/cells/vfc_core.sp
.include $ROOT/benches/drive.inc

.param supply_start=0 mid_step=0 mid_step_time=1 code=0
.include $ROOT/benches/fixture.inc

* the code search runs at full scale until about 30 us; each later step holds 1.5 periods of settling,
* where the first whole period already lies within 0.01 % of the later ones, then 3.25 periods measured
Vin vin_source vmid_source pwl(0 0 1u {vdd/4} 45u {vdd/4} 45.1u {0.75*vdd/4} 52u {0.75*vdd/4} 52.1u {0.5*vdd/4}
+ 62u {0.5*vdd/4} 62.1u {0.25*vdd/4} 81u {0.25*vdd/4} 81.1u {0.1*vdd/4})
Rin vin_source vin 1k

* done at 40 us, once the fast loop has settled from its preset at every corner
Xdrive trim0 trim1 trim2 trim3 trim4 sel en done vddl 0 vfc_drive code={code} finish=40u
Xcore vin vfs vmid ibias en done sel trim0 trim1 trim2 trim3 trim4 fout vddl vdd 0 vfc_core
Xload fout_load fout vddl 0 sg13g2_buf_1

.control
save v(xcore.fout_h) v(vdd) v(fout) v(vddl)
set search_bits = v.xdrive.vbit
set search_rail = vddl
set run_step = 2n
set run_stop = 129u
set run_max = 5n
.include $ROOT/benches/code_search.inc
resume
rusage all
wrdata linearity.txt v(xcore.fout_h) v(vdd)
.endc
.end
