jitter: noise of the held integrator and of node X at full scale, at the corner's calibrated code

* search 1 builds the circuit of the code search and search 0 that of the noise analyses,
* switched by alterparam and a reset
.param supply_start=0 mid_step=0 mid_step_time=1 code=0 search=1
.include $ROOT/benches/fixture.inc

* select level as the shifter gives it
Vlow low 0 0
Vhigh high 0 {vdd}
Rsel low sel_h 1k
Rselb high sel_hb 1k
.include $ROOT/benches/code_levels.inc

* threshold control near its settled value
Vve ve_source 0 1.3
Rve ve_source ve 10k

Xbias ibias pbias vdd 0 vfc_bias
Xdown fout_h fout vddl 0 vfc_shift_down
Xload fout_load fout vddl 0 sg13g2_buf_1

.if (search == 1)
* code search on the drawn core alone, whose wiring adds to C1 what the leaves' schematics lack
Vin vin_source vmid_source pwl(0 0 1u {vdd/4})
Rin vin_source vin 1k
Xoscillator vin vfs sel_h sel_hb vmid tri ve fout_h sw t0 t0b t1 t1b t2 t2b t3 t3b t4 t4b ibias vdd 0 vfc_oscillator

.else
Vin vin_source vmid_source dc {vdd/4} ac 1
Rin vin_source vin 1k

Xopamp vpos vneg tri ibias vdd 0 vfc_opamp
Xramp vin vfs sel_h sel_hb m1_gate vmid vneg vpos vdd 0 vfc_ramp
Xtrim vneg tri vmid t0 t0b t1 t1b t2 t2b t3 t3b t4 t4b vdd 0 vfc_trim
Xschmitt tri ve sw fout_h vdd 0 vfc_schmitt
Csw sw 0 120f

* M1 held off, so the ramp and the Schmitt trigger share no loop at the operating point
Rsw low m1_gate 1k

* the ramp is held by an inductor across C1: it gives the op-amp its DC feedback,
* adds no noise, and at 1e9 H resonates with C1 near 3 Hz, below the sweep
Lhold tri vneg 1e9
.endif

.control
save v(fout) v(vddl) v(high)
set search_bits = vt
set search_inverse = vtb
set search_rail = high
set run_step = 5n
set run_stop = 40u
set run_max = 10n
.include $ROOT/benches/code_search.inc
rusage all
alterparam code = $search_best_code
alterparam search = 0
alterparam supply_start = 1
reset

* KLU breaks .noise, so the noise analyses alone take the Sparse solver; an option set after the
* last reset holds, where one set before it would be undone
option sparse
op
let supply = v(vdd)
wrdata jitter_vdd.txt supply
noise v(tri) Vin dec 40 100 10g
* the spectrum is the plot before the integrated noise, whatever the count of earlier analyses
setplot previous
wrdata jitter_tri.txt onoise_spectrum
noise v(xschmitt.x) Vin dec 40 100 10g
setplot previous
wrdata jitter_node.txt onoise_spectrum
rusage all
.endc
.end
