slow_start: the slow path's settled state at full scale, code 14, no mismatch, for the mismatch deck's start
.include $ROOT/cells/vfc_core.sp
.include $ROOT/benches/drive.inc

* the mismatch deck's circuit and hold, run until the slow path has long settled
.param supply_start=0 mid_step=0 mid_step_time=1 vd_offset=0.095
.include $ROOT/benches/fixture.inc

Vin vin_source vmid_source pwl(0 0 1u {vdd/4})
Rin vin_source vin 1k

Xdrive trim0 trim1 trim2 trim3 trim4 sel en done vddl 0 vfc_drive code=14 finish=3u
Xcore vin vfs vmid ibias en done sel trim0 trim1 trim2 trim3 trim4 fout vddl vdd 0 vfc_core
Xload fout_load fout vddl 0 sg13g2_buf_1

Vhold_level hold_level vmid pwl(0 0 1u {vd_offset})
Rhold hold_level hold_node 1k
Vhold_meter xcore.xcompensation.vd hold_node 0

.control
save v(xcore.fout_h) v(vdd) v(xcore.xcompensation.trislow) v(xcore.xcompensation.up1) v(xcore.xcompensation.up2) v(xcore.xcompensation.up3) v(xcore.xcompensation.up4) v(xcore.xcompensation.up5) v(xcore.xcompensation.up6) v(xcore.xcompensation.up7) v(xcore.xcompensation.up8) v(xcore.xcompensation.up9) v(xcore.xcompensation.down1) v(xcore.xcompensation.down2) v(xcore.xcompensation.down3) v(xcore.xcompensation.down4) v(xcore.xcompensation.down5) v(xcore.xcompensation.down6) v(xcore.xcompensation.down7) v(xcore.xcompensation.down8) v(xcore.xcompensation.down9)
option reltol=2e-4
tran 2n 150u 0 10n
rusage all
wrdata slow_start.txt v(xcore.fout_h) v(vdd) v(xcore.xcompensation.trislow) v(xcore.xcompensation.up1) v(xcore.xcompensation.up2) v(xcore.xcompensation.up3) v(xcore.xcompensation.up4) v(xcore.xcompensation.up5) v(xcore.xcompensation.up6) v(xcore.xcompensation.up7) v(xcore.xcompensation.up8) v(xcore.xcompensation.up9) v(xcore.xcompensation.down1) v(xcore.xcompensation.down2) v(xcore.xcompensation.down3) v(xcore.xcompensation.down4) v(xcore.xcompensation.down5) v(xcore.xcompensation.down6) v(xcore.xcompensation.down7) v(xcore.xcompensation.down8) v(xcore.xcompensation.down9)
.endc
.end
