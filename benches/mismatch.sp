mismatch: triangle mean at full scale, code 14, one mismatch sample
.include $ROOT/cells/vfc_core.sp
.include $ROOT/benches/drive.inc

.param supply_start=0 mid_step=0 mid_step_time=1
.include $ROOT/benches/fixture.inc

Vin vin_source vmid_source pwl(0 0 1u {vdd/4})
Rin vin_source vin 1k

Xdrive trim0 trim1 trim2 trim3 trim4 sel en done vddl 0 vfc_drive code=14
Xcore vin vfs vmid ibias en done sel trim0 trim1 trim2 trim3 trim4 fout vddl vdd 0 vfc_core
Xload fout_load fout vddl 0 sg13g2_buf_1

.control
save v(xcore.tri) v(xcore.fout_h) v(fout) v(vdd) v(vddl) v(vmid) i(vsupply)
* as fullscale (whose mean reads -0.3 mV over 30 to 40 us at tt); the mean is taken over the last 10 us
tran 2n 45u 0 5n
let supply = -i(vsupply)
wrdata mismatch.txt v(xcore.tri) v(xcore.fout_h) v(fout) v(vdd) v(vddl) v(vmid) supply
.endc
.end
