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

* vd held vd_offset above vmid, where tt balances without mismatch, the level rising with the supplies
* (a hold above a rail still at zero stopped some samples at their first time point); the meter reads the
* net current into vd
* the hold is then shifted twice on the sample's own mean to mean_target, near that balance, so that the
* held current is read over a few millivolts only; at another corner both levels come from the fullscale
* bench there (vd_slow_mv less vmid_offset_mv, and mean_slow_mv)
* vd_per_mean: at tt, vd held 10.0 mV apart moved the mean by 9.6 mV (two single runs without mismatch)
.param vd_offset=0.095 mean_target=0.0105 vd_per_mean=1.05
Vhold_level hold_start vmid pwl(0 0 1u {vd_offset})
Vhold_shift hold_level hold_start 0
Rhold hold_level hold_node 1k
Vhold_meter xcore.xcompensation.vd hold_node 0
Vtarget target 0 {mean_target}
Vslope slope 0 {vd_per_mean}

* start of the slow path
* from power-up its 10 nA stacks take about 20 us to come up and the fast path 14 us to fade, and the
* held current then settles with a time constant near 8 us; so the stacks and the slow filter start at
* their settled levels without mismatch and are let go at the first reversal after the hold's shifts,
* where the filter's ripple crosses its mean, and the fast mirrors' fade and tail gate are pulled to
* ground for 0.5 us once the mode has switched (see the note on the mismatch sample's start)
.include $ROOT/benches/slow_start.inc
Vstart_off start_off 0 0
Rstart_fade start_off xcore.xcompensation.fade 1e15
Rstart_gtail start_off xcore.xcompensation.gtail 1e15

.control
save v(xcore.tri) v(xcore.fout_h) v(vdd) i(vhold_meter) v(target) v(slope)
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

* the hold shifted on the mean over the last whole period before 7 us and before 11 us, since the mean
* takes about three periods to follow a shift
let shift = 0
foreach pause 7u 11u
  delete all
  stop when time > $pause
  resume
  let start_level = 0.5 * v(vdd)[length(time) - 1]
  meas tran shift_to when v(xcore.fout_h)=start_level rise=last
  let shift_back = shift_to - 1.5e-6
  meas tran shift_from when v(xcore.fout_h)=start_level rise=1 td=$&shift_back
  meas tran shift_mean avg v(xcore.tri) from=shift_from to=shift_to
  let shift = shift + (v(target)[0] - (shift_mean - start_level)) * v(slope)[0]
  alter vhold_shift dc = $&shift
end
let shift_mv = 1e3 * shift
echo "hold_shift_mv = $&shift_mv"

* the next reversal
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
