fullscale: oscillator at full scale at the corner's calibrated code
.include $ROOT/cells/vfc_core.sp
.include $ROOT/benches/drive.inc

.param supply_start=0 mid_step=0 mid_step_time=1 code=0
.include $ROOT/benches/fixture.inc

Vin vin_source vmid_source pwl(0 0 1u {vdd/4})
Rin vin_source vin 1k

* done at 40 us, once the fast loop has settled from its preset at every corner
Xdrive trim0 trim1 trim2 trim3 trim4 sel en done vddl 0 vfc_drive code={code} finish=40u
Xcore vin vfs vmid ibias en done sel trim0 trim1 trim2 trim3 trim4 fout vddl vdd 0 vfc_core
Xload fout_load fout vddl 0 sg13g2_buf_1
.include $ROOT/benches/hold.inc

.control
save v(xcore.tri) v(xcore.fout_h) v(fout) v(vdd) v(vddl) v(vmid) i(vsupply) v(xcore.xcompensation.vd) i(vhold_meter) v(vin_source) v(vin) v(vmid_source) v(ibias)
set search_bits = v.xdrive.vbit
set search_rail = vddl
set run_step = 2n
set run_stop = 127u
set run_max = 5n
.include $ROOT/benches/code_search.inc

* the part after calibration over 52 to 62 us, then the balance
set balance_start = 62u
set balance_first = 30u
set balance_second = 35u
.include $ROOT/benches/balance.inc
rusage all
let supply = -i(vsupply)
let held = i(vhold_meter)
wrdata fullscale.txt v(xcore.tri) v(xcore.fout_h) v(fout) v(vdd) v(vddl) v(vmid) supply v(xcore.xcompensation.vd) held v(vin_source) v(vin) v(vmid_source) v(ibias)
.endc
.end
