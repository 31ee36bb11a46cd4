sequencing: enable raised before the analog supply, whole circuit with the calibration logic co-simulated
.include $ROOT/cells/vfc_core.sp
.include $ROOT/benches/vfc_logic.inc

* logic supply up by 1 us and EN at 2 us, as in the startup deck; VDD, the references and IBIAS
* ramp at 10 to 11 us, each through the source impedance of the bench fixture
.param analog_start=10u analog_ramp=1u
Vsupply vdd_source 0 pwl(0 0 {analog_start} 0 {analog_start+analog_ramp} {vdd})
Rsupply vdd_source vdd 1
Vlogic vddl_source 0 pwl(0 0 1u {vddl})
Rlogic vddl_source vddl 1

Vmid vmid_source 0 pwl(0 0 {analog_start} 0 {analog_start+analog_ramp} {vdd/2})
Rmid vmid_source vmid 500

Vfs vfs_source vmid_source pwl(0 0 {analog_start} 0 {analog_start+analog_ramp} {vdd/4})
Rfs vfs_source vfs 1k

Ibias 0 ibias pwl(0 0 {analog_start} 0 {analog_start+analog_ramp} 10u)
Rbias ibias 0 10meg
Cbias ibias 0 1p

* full scale until 117 us, then half scale
Vin vin_source vmid_source pwl(0 0 {analog_start} 0 {analog_start+analog_ramp} {vdd/4} 117u {vdd/4} 117.2u {vdd/8})
Rin vin_source vin 1k

* clock and enable as in the startup deck, the clock gated by DONE and stopped once it has risen
Vclk clk_pulse 0 pulse(0 {vddl} 0.5u 0.5n 0.5n 15.125n 31.25n 2608)
Bclk clk_source 0 v = v(clk_pulse) * (v(done) < {0.5*vddl} ? 1 : 0)
Rclk clk_source clk 50
Ven en_source 0 pwl(0 0 2u 0 2.0005u {vddl})
Ren en_source en_drive 50
Xen_buffer en en_drive vddl 0 sg13g2_buf_1

Xlogic clk en fout trim0 trim1 trim2 trim3 trim4 sel done vddl 0 vfc_logic
Xcore vin vfs vmid ibias en done sel trim0 trim1 trim2 trim3 trim4 fout vddl vdd 0 vfc_core
Xload fout_load fout vddl 0 sg13g2_buf_1
.include $ROOT/benches/hold.inc

.control
save v(xcore.tri) v(xcore.fout_h) v(fout) v(done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(vdd) v(vddl) v(xcore.ve) v(xcore.preset) v(xcore.xcompensation.vd) i(vhold_meter)
option reltol=2e-4
stop when v(done) > 0.9
tran 2n 130u 0 20n
delete all
alter @vclk[pulse] = [ 0 0 0 0.5n 0.5n 15.125n 1 1 ]
set balance_start = 92u
set balance_first = 25u
.include $ROOT/benches/balance.inc
alter rhold = 1e15
resume
rusage all
let held = i(vhold_meter)
wrdata sequencing.txt v(xcore.tri) v(xcore.fout_h) v(fout) v(done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(vdd) v(vddl) v(xcore.ve) v(xcore.preset) v(xcore.xcompensation.vd) held
.endc
.end
