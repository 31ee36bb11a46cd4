startup: power-up, calibration and conversion of the whole circuit
.include $ROOT/cells/vfc_integrator.sp
.include $ROOT/cells/vfc_core.sp
.include $ROOT/benches/vfc_logic.inc

.param supply_start=0 mid_step=0 mid_step_time=1
.include $ROOT/benches/fixture.inc

* full scale until 120 us, then half scale
Vin vin_source vmid_source pwl(0 0 1u {vdd/4} 120u {vdd/4} 120.2u {vdd/8})
Rin vin_source vin 1k

* clock and enable
* 32 MHz from 0.5 us to 90 us (2864 periods), 10 us past the calibration-time limit: the logic
* needs CLK only until DONE, and a clock held after 90 us would add a third to the run time
Vclk clk_source 0 pulse(0 {vddl} 0.5u 0.5n 0.5n 15.125n 31.25n 2864)
Rclk clk_source clk_drive 50
Xclk_buffer clk clk_drive vddl 0 sg13g2_buf_1
Ven en_source 0 pwl(0 0 2u 0 2.0005u {vddl})
Ren en_source en_drive 50
Xen_buffer en en_drive vddl 0 sg13g2_buf_1

Xlogic clk en fout trim0 trim1 trim2 trim3 trim4 sel done vddl 0 vfc_logic
Xcore vin vfs vmid ibias en done sel trim0 trim1 trim2 trim3 trim4 fout vddl vdd 0 vfc_core
Xload fout_load fout vddl 0 sg13g2_buf_1

.control
save v(xcore.tri) v(xcore.fout_h) v(fout) v(done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(vdd) v(vddl) v(xcore.ve) v(xcore.sw) v(xcore.t0) v(xcore.sel_h) v(xcore.preset)
* XSPICE devices set trtol from xtrtol, so this deck limits its step to 2 ns to keep the reversals safe
tran 2n 140u 0 2n
wrdata startup.txt v(xcore.tri) v(xcore.fout_h) v(fout) v(done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(vdd) v(vddl) v(xcore.ve) v(xcore.sw) v(xcore.t0) v(xcore.sel_h) v(xcore.preset)
.endc
.end
