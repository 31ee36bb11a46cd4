balance_check: the mean over 200 us of the slow mode, vd preset at the balance that the fullscale bench finds
.include $ROOT/cells/vfc_core.sp
.include $ROOT/benches/drive.inc

* code and vd_offset (V from VDD/2) as the fullscale bench prints them at the corner
.param supply_start=0 mid_step=0 mid_step_time=1 code=14 vd_offset=0.1
.include $ROOT/benches/fixture.inc

Vin vin_source vmid_source pwl(0 0 1u {vdd/4})
Rin vin_source vin 1k

* slow mode from the first sw edge after 3 us
Xdrive trim0 trim1 trim2 trim3 trim4 sel en done vddl 0 vfc_drive code={code} finish=3u
Xcore vin vfs vmid ibias en done sel trim0 trim1 trim2 trim3 trim4 fout vddl vdd 0 vfc_core
Xload fout_load fout vddl 0 sg13g2_buf_1

* vd held at the predicted balance until 60 us, while the slow path settles from power-up, then let go
Vhold_level hold_level 0 {vdd/2+vd_offset}
Rhold hold_level hold_node 1k
Vhold_meter xcore.xcompensation.vd hold_node 0

.control
save v(xcore.tri) v(xcore.fout_h) v(vdd) v(xcore.xcompensation.vd)
stop when time > 60u
tran 2n 260u 0 5n
delete all
alter rhold = 1e15
resume
rusage all
wrdata balance_check.txt v(xcore.tri) v(xcore.fout_h) v(vdd) v(xcore.xcompensation.vd)
.endc
.end
