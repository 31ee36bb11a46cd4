jitter: noise of the held integrator and of node X at full scale, at the corner's calibrated code
.include $ROOT/cells/vfc_core.sp
.include $ROOT/benches/drive.inc

.param supply_start=1 mid_step=0 mid_step_time=1 code=0 search_supply=1 hold=1u
.include $ROOT/benches/fixture.inc

Vin vin_source vmid_source dc {vdd/4} ac 1
Rin vin_source vin 1k

* select level as the shifter gives it
Vlow low 0 0
Vhigh high 0 {vdd}
Rsel low sel_h 1k
Rselb high sel_hb 1k
.include $ROOT/benches/code_levels.inc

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
Xdown fout_h fout_held vddl 0 vfc_shift_down
Csw sw 0 120f

* the ramp is held by an inductor across C1: it gives the op-amp its DC feedback,
* adds no noise, and at 1e9 H resonates with C1 near 3 Hz, below the sweep; during the code
* search's transients it is small, because a 1e9 H choke leaves the op-amp open at the first step
Lhold tri vneg {hold}

* code search on a whole core with sources of its own, unpowered for the noise analysis
.subckt jitter_search fout params: vdd=3.3 vddl=1.2 supply_start=0 code=14
.include $ROOT/benches/fixture.inc
Vin vin_source vmid_source pwl(0 0 1u {vdd/4})
Rin vin_source vin 1k
Xdrive trim0 trim1 trim2 trim3 trim4 sel en done vddl 0 vfc_drive code={code}
Xcore vin vfs vmid ibias en done sel trim0 trim1 trim2 trim3 trim4 fout vddl vdd 0 vfc_core
Xload fout_load fout vddl 0 sg13g2_buf_1
.ends jitter_search
Xsearch fout jitter_search vdd={vdd*search_supply} vddl={vddl*search_supply} code={code}

.control
save v(fout) v(vddl)
set search_bits = v.xsearch.xdrive.vbit
set search_rail = vddl
set run_step = 5n
set run_stop = 40u
set run_max = 10n
.include $ROOT/benches/code_search.inc
alterparam code = $search_best_code
alterparam search_supply = 0
alterparam hold = 1e9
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
.endc
.end
