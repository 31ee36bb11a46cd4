low_input: oscillator at 1 % of full scale, code 14 (second review of the plan, case 1)
.include $ROOT/cells/vfc_core.sp
.include $ROOT/benches/drive.inc

.param supply_start=0 mid_step=0 mid_step_time=1
.include $ROOT/benches/fixture.inc

* 1 % of full scale: about 10 kHz is due at code 14, a period of about 100 us
Vin vin_source vmid_source pwl(0 0 1u {0.01*vdd/4})
Rin vin_source vin 1k

Xdrive trim0 trim1 trim2 trim3 trim4 sel en done vddl 0 vfc_drive code=14
Xcore vin vfs vmid ibias en done sel trim0 trim1 trim2 trim3 trim4 fout vddl vdd 0 vfc_core
Xload fout_load fout vddl 0 sg13g2_buf_1

.control
save v(xcore.fout_h) v(xcore.ve) v(vdd)
tran 5n 650u 0 20n
* frequency and VE range over 300 to 650 us, in the Python post
wrdata low_input.txt v(xcore.fout_h) v(xcore.ve) v(vdd)
.endc
.end
