* vfc_shift_down
.subckt vfc_shift_down in out vddl vss

* first stage on the logic rail, hv devices take the 3.3 V input on their gates
* the PMOS has only VDDL of gate drive, 4.7 uA/um at VGS 1.08 V ss_cold, so it is wide
XMinn mid in vss vss sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMinp mid in vddl vddl sg13_hv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* second stage
* kit inverter sizes, lv devices see only VDDL
XMoutn out mid vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XMoutp out mid vddl vddl sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u

* wire loads
Cw1 mid vss 5f
Cw2 out vss 5f
.ends vfc_shift_down
