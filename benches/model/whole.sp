model bench: whole circuit at a fixed code, full scale then a step to half scale
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/vfc_core.sp
.include $ROOT/benches/drive.inc

.param supply_start=0 mid_step=0 mid_step_time=1
.include $ROOT/benches/fixture.inc

* full scale from power-up, then half scale from a step in 10 ns
Vin vin_source vmid_source pwl(0 0 1u {vdd/4} $STEP_TIME {vdd/4} {$STEP_TIME+10n} {$STEP_FRACTION*vdd/4})
Rin vin_source vin 1k

* done at 10 us, before the fast loop has settled, in the schedule that the model runs too, so that both are compared in the same state
Xdrive trim0 trim1 trim2 trim3 trim4 sel en done vddl 0 vfc_drive code=$CODE finish=$DONE_TIME
Xcore vin vfs vmid ibias en done sel trim0 trim1 trim2 trim3 trim4 fout vddl vdd 0 vfc_core
Xload fout_load fout vddl 0 sg13g2_buf_1

.control
save v(fout) v(vddl) v(xcore.tri) v(xcore.ve)
tran 2n $STOP 0 5n
rusage all
wrdata whole.txt v(fout) v(vddl) v(xcore.tri) v(xcore.ve)
.endc
.end
