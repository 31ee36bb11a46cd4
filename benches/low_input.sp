low_input: transfer from 100 % down to 1 % of full scale after calibration, at the corner's calibrated code
.include $ROOT/cells/vfc_core.sp
.include $ROOT/benches/drive.inc

.param supply_start=0 mid_step=0 mid_step_time=1 code=0
.include $ROOT/benches/fixture.inc

* input steps, each held for (n + 1) * 1.3 periods at 1 MHz full scale: n whole periods are measured
* (n = 3, and n = 1 at 2.5 and 1 %), and 1.3 leaves room for a corner running slow
* and for the reading's offset at the lowest inputs; the code search runs at full scale until about 30 us
.param unit={vdd/4}
Vin vin_source vmid_source pwl(0 0 1u {unit}
+ 46u {unit} 46.1u {0.75*unit}
+ 53u {0.75*unit} 53.1u {0.5*unit}
+ 64u {0.5*unit} 64.1u {0.25*unit}
+ 85u {0.25*unit} 85.1u {0.1*unit}
+ 137u {0.1*unit} 137.1u {0.05*unit}
+ 241u {0.05*unit} 241.1u {0.025*unit}
+ 351u {0.025*unit} 351.1u {0.01*unit})
Rin vin_source vin 1k

* done at 40 us, once the fast loop has settled from its preset at every corner
Xdrive trim0 trim1 trim2 trim3 trim4 sel en done vddl 0 vfc_drive code={code} finish=40u
Xcore vin vfs vmid ibias en done sel trim0 trim1 trim2 trim3 trim4 fout vddl vdd 0 vfc_core
Xload fout_load fout vddl 0 sg13g2_buf_1

.control
save v(xcore.fout_h) v(xcore.ve) v(vdd) v(xcore.xcompensation.vd) v(fout) v(vddl)
set search_bits = v.xdrive.vbit
set search_rail = vddl
set run_step = 5n
set run_stop = 651u
set run_max = 20n
.include $ROOT/benches/code_search.inc
resume
rusage all
wrdata low_input.txt v(xcore.fout_h) v(xcore.ve) v(vdd) v(xcore.xcompensation.vd)
.endc
.end
