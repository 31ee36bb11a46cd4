low_input: oscillator at 1 % of full scale, code 14 (second review of the plan, case 1)
.include $ROOT/cells/vfc_integrator.sp
.include $ROOT/cells/vfc_core.sp
.include $ROOT/benches/drive.inc

.param supply_start=0 mid_step=0 mid_step_time=1
.include $ROOT/benches/fixture.inc

* 1 % of full scale: about 10 kHz is due at code 14, a period of about 100 us
Vin vin_source vmid_source pwl(0 0 1u {0.01*vdd/4})
Rin vin_source vin 1k

Xdrive trim0 trim1 trim2 trim3 trim4 sel en vddl 0 vfc_drive code=14
Xcore vin vfs vmid ibias en sel trim0 trim1 trim2 trim3 trim4 fout vddl vdd 0 vfc_core
Xload fout_load fout vddl 0 sg13g2_buf_1

.control
save v(xcore.fout_h) v(xcore.tri) v(xcore.ve) v(vdd)
tran 5n 650u 0 20n
let half = 0.5*v(vdd)[length(v(vdd))-1]
* frequency over the two periods between the fourth and sixth rising edges of the output
meas tran rise4 when v(xcore.fout_h)=$&half rise=4
meas tran rise6 when v(xcore.fout_h)=$&half rise=6
let freq_khz = 2/(rise6 - rise4)/1e3
meas tran ve_min min v(xcore.ve) from=300u to=650u
meas tran ve_max max v(xcore.ve) from=300u to=650u
echo "freq_khz = $&freq_khz"
echo "ve_min_v = $&ve_min"
echo "ve_max_v = $&ve_max"
.endc
.end
