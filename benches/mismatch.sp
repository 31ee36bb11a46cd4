mismatch: triangle mean in the fast and the slow mode at full scale, code 14, one mismatch sample
.include $ROOT/cells/vfc_core.sp
.include $ROOT/benches/drive.inc

.param supply_start=0 mid_step=0 mid_step_time=1
.include $ROOT/benches/fixture.inc

Vin vin_source vmid_source pwl(0 0 1u {vdd/4})
Rin vin_source vin 1k

* fast mode until 35 us; the fast current has faded and the mirrors are off by about 46 us
Xdrive trim0 trim1 trim2 trim3 trim4 sel en done vddl 0 vfc_drive code=14 finish=35u
Xcore vin vfs vmid ibias en done sel trim0 trim1 trim2 trim3 trim4 fout vddl vdd 0 vfc_core
Xload fout_load fout vddl 0 sg13g2_buf_1

.control
save v(xcore.tri) v(xcore.fout_h) v(xcore.xcompensation.vd) v(vdd)
tran 2n 60u 0 5n
wrdata mismatch.txt v(xcore.tri) v(xcore.fout_h) v(xcore.xcompensation.vd) v(vdd)
rusage all
.endc
.end
