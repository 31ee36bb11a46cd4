jitter: noise of the held integrator and of node X at full scale, code 14
.param supply_start=1 mid_step=0 mid_step_time=1
.include $ROOT/benches/fixture.inc

Vin vin_source vmid_source dc {vdd/4} ac 1
Rin vin_source vin 1k

* select and trim levels as the shifters give them, code 14
Vlow low 0 0
Vhigh high 0 {vdd}
Rsel low sel_h 1k
Rselb high sel_hb 1k
Rt0 low t0 1k
Rt0b high t0b 1k
Rt1 high t1 1k
Rt1b low t1b 1k
Rt2 high t2 1k
Rt2b low t2b 1k
Rt3 high t3 1k
Rt3b low t3b 1k
Rt4 low t4 1k
Rt4b high t4b 1k

* M1 held off, so the ramp and the Schmitt trigger share no loop at the operating point
Rsw low m1_gate 1k

* threshold control near its settled value
Vve ve_source 0 1.3
Rve ve_source ve 10k

Xbias ibias pbias vdd 0 vfc_bias
Xopamp vpos vneg tri ibias vdd 0 vfc_opamp
Xramp vin vfs sel_h sel_hb m1_gate vmid vneg vpos vdd 0 vfc_ramp
Xtrim vneg tri vmid t0 t0b t1 t1b t2 t2b t3 t3b t4 t4b vdd 0 vfc_trim
Xschmitt tri ve sw fout_h vdd 0 vfc_schmitt
Xdown fout_h fout vddl 0 vfc_shift_down
Csw sw 0 120f

* the ramp is held by an inductor across C1: it gives the op-amp its DC feedback,
* adds no noise, and resonates with C1 near 3 Hz, below the sweep
Lhold tri vneg 1e9

.control
op
let supply = v(vdd)
wrdata jitter_vdd.txt supply
noise v(tri) Vin dec 40 100 10g
setplot noise1
wrdata jitter_tri.txt onoise_spectrum
noise v(xschmitt.x) Vin dec 40 100 10g
setplot noise3
wrdata jitter_node.txt onoise_spectrum
.endc
.end
