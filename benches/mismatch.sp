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

* vd held from the start vd_offset above vmid, where the slow mode balances without mismatch, so that a
* sample's balance lies within the slow path's linear range; the meter reads the net current into vd
* the level rises with the supplies, since a hold above a rail still at zero stopped some samples before
* their first time point; at another corner vd_offset is the fullscale bench's vd_slow_mv less its
* vmid_offset_mv there
.param vd_offset=0.095
Vhold_level hold_level vmid pwl(0 0 1u {vd_offset})
Rhold hold_level hold_node 1k
Vhold_meter xcore.xcompensation.vd hold_node 0

* start of the slow path
* from power-up its 10 nA stacks take about 20 us to come up and the fast path 14 us to fade, and the
* held current then settles with a time constant near 8 us; so the stacks and the slow filter start at
* their settled levels without mismatch and are let go at a reversal after 6 us, where the filter's
* ripple crosses its mean, and the fast mirrors' fade and tail gate are pulled to ground for 0.5 us once
* the mode has switched
.include $ROOT/benches/slow_start.inc
Vstart_off start_off 0 0
Rstart_fade start_off xcore.xcompensation.fade 1e15
Rstart_gtail start_off xcore.xcompensation.gtail 1e15

.control
save v(xcore.tri) v(xcore.fout_h) v(vdd) i(vhold_meter)
* reltol 2e-4 and a 10 ns step limit moved the nominal figure by 0.3 mV against 1e-4 and 5 ns, for 23%
* fewer Newton iterations; the figure is a mean and a current over whole periods, not an edge's time
option reltol=2e-4
stop when time > 4.5u
tran 2n 40u 0 10n
alter rstart_fade = 10k
alter rstart_gtail = 10k
delete all
stop when time > 5u
resume
alter rstart_fade = 1e15
alter rstart_gtail = 1e15

* the next reversal after 6 us
delete all
stop when time > 6u
resume
delete all
let start_level = 0.5 * v(vdd)[length(time) - 1]
if v(xcore.fout_h)[length(time) - 1] > start_level
  stop when v(xcore.fout_h) < $&start_level
else
  stop when v(xcore.fout_h) > $&start_level
end
resume
foreach node trislow up1 up2 up3 up4 up5 up6 up7 up8 up9 down1 down2 down3 down4 down5 down6 down7 down8 down9
  alter rstart_$node = 1e15
end
delete all
resume
rusage all
let held = i(vhold_meter)
wrdata mismatch.txt v(xcore.tri) v(xcore.fout_h) v(vdd) held
.endc
.end
