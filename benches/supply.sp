supply: oscillator at full scale at a fixed code, for the frequency against supply
.include $ROOT/cells/vfc_core.sp
.include $ROOT/benches/drive.inc

.param supply_start=0 mid_step=0 mid_step_time=1 code=15
.include $ROOT/benches/fixture.inc

Vin vin_source vmid_source pwl(0 0 1u {vdd/4})
Rin vin_source vin 1k

* done at 40 us, once the fast loop has settled, and the window of the fullscale bench, 52 to 62 us
Xdrive trim0 trim1 trim2 trim3 trim4 sel en done vddl 0 vfc_drive code={code} finish=40u
Xcore vin vfs vmid ibias en done sel trim0 trim1 trim2 trim3 trim4 fout vddl vdd 0 vfc_core
Xload fout_load fout vddl 0 sg13g2_buf_1

.control
save v(xcore.tri) v(xcore.fout_h) v(fout) v(vdd) v(vddl) v(vmid) i(vsupply)
tran 2n 62u 0 5n
rusage all
let supply = -i(vsupply)
wrdata fullscale.txt v(xcore.tri) v(xcore.fout_h) v(fout) v(vdd) v(vddl) v(vmid) supply
.endc
.end
