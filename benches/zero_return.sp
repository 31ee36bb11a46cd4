zero_return: restart after 200 us at zero input, at the corner's calibrated code
.include $ROOT/cells/vfc_core.sp
.include $ROOT/benches/drive.inc

.param supply_start=0 mid_step=0 mid_step_time=1 code=0
.include $ROOT/benches/fixture.inc

* the first run searches the code at full scale until about 30 us, then finds the settled half-scale
* frequency in the slow mode (done at 40 us, the fast current faded and the mirrors off by about 52 us)
* the second run holds half scale until 70 us, five fast-loop time constants, zero until 330 us,
* then half scale again; in the zero input the fast loop drives vd past its limit, and the hold,
* which acts once done is high, brings it back onto the limit when done rises at 130 us
.param half={vdd/8} start_scale=2 scale_end=31u zero_start=1 zero_end=2 finish_time=40u
Vin vin_source vmid_source pwl(0 0 1u {start_scale*half} {scale_end} {start_scale*half} {scale_end+0.1u} {half}
+ {zero_start} {half} {zero_start+0.1u} 0 {zero_end} 0 {zero_end+0.1u} {half})
Rin vin_source vin 1k

Xdrive trim0 trim1 trim2 trim3 trim4 sel en done vddl 0 vfc_drive code={code} finish={finish_time}
Xcore vin vfs vmid ibias en done sel trim0 trim1 trim2 trim3 trim4 fout vddl vdd 0 vfc_core
Xload fout_load fout vddl 0 sg13g2_buf_1

.control
save v(xcore.fout_h) v(xcore.tri) v(xcore.ve) v(vdd) v(xcore.xcompensation.vd) v(fout) v(vddl)
set search_bits = v.xdrive.vbit
set search_rail = vddl
set run_step = 5n
set run_stop = 65u
set run_max = 20n
.include $ROOT/benches/code_search.inc
resume
wrdata zero_return_settled.txt v(xcore.fout_h) v(vdd)
rusage all

alterparam code = $search_best_code
alterparam start_scale = 1
alterparam scale_end = 2u
alterparam zero_start = 70u
alterparam zero_end = 330u
alterparam finish_time = 130u
reset
tran 5n 367u 0 20n
wrdata zero_return.txt v(xcore.fout_h) v(xcore.tri) v(xcore.ve) v(vdd) v(xcore.xcompensation.vd)
rusage all
.endc
.end
