loop: compensation loop step response at 10 % of full scale, code 14
.include $ROOT/cells/vfc_core.sp
.include $ROOT/benches/drive.inc

* the mid-rail reference steps 10 mV with the input stacked on it
.param supply_start=0 mid_step=10m mid_step_time=100u
.include $ROOT/benches/fixture.inc

Vin vin_source vmid_source pwl(0 0 1u {0.1*vdd/4})
Rin vin_source vin 1k

* done stays low, so the loop runs in the fast mode, where its crossover (near 13 kHz) meets the
* half-period delay. The slow mode crosses over below 1 kHz, against poles at 32 kHz (its input filter)
* and above, so its margin is near 90 deg and needs no run of its own
Xdrive trim0 trim1 trim2 trim3 trim4 sel en done vddl 0 vfc_drive code=14
Xcore vin vfs vmid ibias en done sel trim0 trim1 trim2 trim3 trim4 fout vddl vdd 0 vfc_core
Xload fout_load fout vddl 0 sg13g2_buf_1

.control
save v(xcore.tri) v(xcore.fout_h) v(vdd) v(xcore.ve)
* the mean has settled within 0.01 mV about 70 us after the step, so the run ends at 220 us, whose
* last fifth of periods gives the final value; a 20 ns step limit, as in the low-input deck, since the
* figure is a mean over whole periods and not an edge's time
tran 5n 220u 0 20n
rusage all
wrdata loop.txt v(xcore.tri) v(xcore.fout_h) v(vdd) v(xcore.ve)
.endc
.end
