* vfc_oscillator
.subckt vfc_oscillator vin vfs sel selb vmid tri ve fout sw t0 t0b t1 t1b t2 t2b t3 t3b t4 t4b nbias vdd vss

* integrator
Xopamp vpos vneg tri nbias vdd vss vfc_opamp
Xramp vin vfs sel selb sw vmid vneg vpos vdd vss vfc_ramp
Xtrim vneg tri vmid t0 t0b t1 t1b t2 t2b t3 t3b t4 t4b vdd vss vfc_trim

* schmitt trigger, M4 inside
Xschmitt tri ve sw fout vdd vss vfc_schmitt
.ends vfc_oscillator
