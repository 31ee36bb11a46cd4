* vfc_integrator
.subckt vfc_integrator vin vfs sel selb sw vmid tri t0 t0b t1 t1b t2 t2b t3 t3b t4 t4b nbias vdd vss
Xopamp vpos vneg tri nbias vdd vss vfc_opamp
Xramp vin vfs sel selb sw vmid vneg vpos vdd vss vfc_ramp
Xtrim vneg tri vmid t0 t0b t1 t1b t2 t2b t3 t3b t4 t4b vdd vss vfc_trim

* wire loads
Cw1 vneg vss 30f
Cw2 vpos vss 10f
Cw3 tri vss 40f
.ends vfc_integrator
