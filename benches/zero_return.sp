zero_return: restart after 200 us at zero input, at the corner's calibrated code
.include $ROOT/cells/vfc_core.sp
.include $ROOT/benches/drive.inc

.param supply_start=0 mid_step=0 mid_step_time=1 code=14
.include $ROOT/benches/fixture.inc

* the first run finds the settled half-scale frequency in the slow mode (done at 20 us, the fast
* current faded and the mirrors off by about 31 us); the fast mode's ripple on vd moves it by 2%
* the second run holds half scale until 70 us, five fast-loop time constants, zero until 330 us,
* then half scale again; in the zero input the fast loop drives vd past its limit, and the hold,
* which acts once done is high, brings it back onto the limit when done rises at 130 us
* the code search runs at full scale (scale 2)
.param half={vdd/8} scale=2 zero_start=1 zero_end=1 finish_time=20u
Vin vin_source vmid_source pwl(0 0 1u {scale*half} {zero_start} {scale*half} {zero_start+0.1u} 0 {zero_end} 0 {zero_end+0.1u} {scale*half})
Rin vin_source vin 1k

Xdrive trim0 trim1 trim2 trim3 trim4 sel en done vddl 0 vfc_drive code={code} finish={finish_time}
Xcore vin vfs vmid ibias en done sel trim0 trim1 trim2 trim3 trim4 fout vddl vdd 0 vfc_core
Xload fout_load fout vddl 0 sg13g2_buf_1

.control
.include $ROOT/benches/code_search.inc
alterparam scale=1
reset

save v(xcore.fout_h) v(xcore.tri) v(xcore.ve) v(vdd) v(xcore.xcompensation.vd)
tran 5n 62u 0 20n
wrdata zero_return_settled.txt v(xcore.fout_h) v(vdd)
rusage all
alterparam zero_start=70u
alterparam zero_end=330u
alterparam finish_time=130u
reset
tran 5n 367u 0 20n
wrdata zero_return.txt v(xcore.fout_h) v(xcore.tri) v(xcore.ve) v(vdd) v(xcore.xcompensation.vd)
rusage all
.endc
.end
