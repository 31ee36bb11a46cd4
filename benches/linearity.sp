linearity: frequency at 100, 75, 50, 25 and 10 % of full scale at the corner's calibrated code
.include $ROOT/cells/vfc_core.sp
.include $ROOT/benches/drive.inc

.param supply_start=0 mid_step=0 mid_step_time=1 code=14
.include $ROOT/benches/fixture.inc

* done at 25 us, once the fast loop has settled at full scale; each later step ends three periods
* after the integrator has settled
Vin vin_source vmid_source pwl(0 0 1u {vdd/4} 30u {vdd/4} 30.1u {0.75*vdd/4} 40u {0.75*vdd/4} 40.1u {0.5*vdd/4}
+ 54u {0.5*vdd/4} 54.1u {0.25*vdd/4} 78u {0.25*vdd/4} 78.1u {0.1*vdd/4})
Rin vin_source vin 1k

Xdrive trim0 trim1 trim2 trim3 trim4 sel en done vddl 0 vfc_drive code={code} finish=25u
Xcore vin vfs vmid ibias en done sel trim0 trim1 trim2 trim3 trim4 fout vddl vdd 0 vfc_core
Xload fout_load fout vddl 0 sg13g2_buf_1

.control
.include $ROOT/benches/code_search.inc

save v(xcore.fout_h) v(vdd)
tran 2n 138u 0 5n
wrdata linearity.txt v(xcore.fout_h) v(vdd)
.endc
.end
