startup: power-up, calibration and conversion of the whole circuit
.include $ROOT/cells/vfc_core.sp
.include $ROOT/benches/vfc_logic.inc

.param supply_start=0 mid_step=0 mid_step_time=1
.include $ROOT/benches/fixture.inc

* full scale until 117 us, then half scale
Vin vin_source vmid_source pwl(0 0 1u {vdd/4} 117u {vdd/4} 117.2u {vdd/8})
Rin vin_source vin 1k

* clock and enable
* 32 MHz from 0.5 us until DONE rises, because the logic needs CLK only until then; DONE gates the
* pulse at its own edge, and the control section then stops the pulse source, whose breakpoints
* would otherwise cost as many time points as the clock edges
Vclk clk_pulse 0 pulse(0 {vddl} 0.5u 0.5n 0.5n 15.125n 31.25n 2608)
Bclk clk_source 0 v = v(clk_pulse) * (v(done) < {0.5*vddl} ? 1 : 0)
* the pin is sensed through its 50 Ohm source with no capacitor: a few fF of input capacitance
* would give a 0.25 ps time constant, which the logic cannot see, and cost a quarter of the
* clock's time points in truncation-error control
Rclk clk_source clk 50
Ven en_source 0 pwl(0 0 2u 0 2.0005u {vddl})
Ren en_source en_drive 50
Xen_buffer en en_drive vddl 0 sg13g2_buf_1

Xlogic clk en fout trim0 trim1 trim2 trim3 trim4 sel done vddl 0 vfc_logic
Xcore vin vfs vmid ibias en done sel trim0 trim1 trim2 trim3 trim4 fout vddl vdd 0 vfc_core
Xload fout_load fout vddl 0 sg13g2_buf_1
.include $ROOT/benches/hold.inc

.control
save v(xcore.tri) v(xcore.fout_h) v(fout) v(done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(vdd) v(vddl) v(xcore.ve) v(xcore.sw) v(xcore.t0) v(xcore.sel_h) v(xcore.preset) v(xcore.xcompensation.vd) i(vhold_meter) v(vfs_source) v(vfs)
* reltol 2e-4 moved fs_freq_mhz by 0.003% and td by 0.08% against 1e-4 on this deck (schematic core), for 14% fewer iterations
option reltol=2e-4
stop when v(done) > 0.9
* 5 ns step limit: at 20 ns a triangle reversal could begin with a step of up to 20 ns, and at sf_cold the
* Schmitt trigger's Newton iteration then needed 10 or more iterations at 383 attempts and ran out of
* its 100 at two; ngspice keeps the last iterate when it cuts the step, and one such run stopped with a
* time step too small at 70.2 us. At 5 ns: 11 attempts of 10 or more, none of 20, for 7% more Newton
* iterations in all (340,408 against 316,595), counted after the initial operating point (see the note
* on VDD's time step)
tran 2n 130u 0 5n
delete all
alter @vclk[pulse] = [ 0 0 0 0.5n 0.5n 15.125n 1 1 ]

* the slow-mode balance from vd held over 92 to 117 us, after the full-scale window; vd let go for half scale
set balance_start = 92u
set balance_first = 25u
.include $ROOT/benches/balance.inc
alter rhold = 1e15
resume
rusage all
let held = i(vhold_meter)
wrdata startup.txt v(xcore.tri) v(xcore.fout_h) v(fout) v(done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(vdd) v(vddl) v(xcore.ve) v(xcore.sw) v(xcore.t0) v(xcore.sel_h) v(xcore.preset) v(xcore.xcompensation.vd) held v(vfs_source) v(vfs)
.endc
.end
