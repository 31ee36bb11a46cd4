mismatch: settled slow-mode mean at full scale, code 14, one mismatch sample
.include $ROOT/cells/vfc_core.sp
.include $ROOT/benches/drive.inc

.param supply_start=0 mid_step=0 mid_step_time=1
.include $ROOT/benches/fixture.inc

Vin vin_source vmid_source pwl(0 0 1u {vdd/4})
Rin vin_source vin 1k

* slow mode from the first sw edge after 3 us
Xdrive trim0 trim1 trim2 trim3 trim4 sel en done vddl 0 vfc_drive code=14 finish=3u
Xcore vin vfs vmid ibias en done sel trim0 trim1 trim2 trim3 trim4 fout vddl vdd 0 vfc_core
Xload fout_load fout vddl 0 sg13g2_buf_1

* vd held from the start 95 mV above vmid, where the slow mode balances without mismatch, and a sample's
* balance lies within the slow path's linear range; the meter reads the net current into vd
Vhold_level hold_level vmid 0.095
Rhold hold_level hold_node 1k
Vhold_meter xcore.xcompensation.vd hold_node 0

.control
save v(xcore.tri) v(xcore.fout_h) v(vdd) i(vhold_meter)
* reltol 2e-4 and a 10 ns step limit moved the nominal figure by 0.3 mV against 1e-4 and 5 ns, for 23%
* fewer Newton iterations; the figure is a mean and a current over whole periods, not an edge's time
option reltol=2e-4
tran 2n 60u 0 10n
rusage all
let held = i(vhold_meter)
wrdata mismatch.txt v(xcore.tri) v(xcore.fout_h) v(vdd) held
.endc
.end
