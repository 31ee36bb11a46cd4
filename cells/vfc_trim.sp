* vfc_trim
.subckt vfc_trim vneg tri vmid t0 t0b t1 t1b t2 t2b t3 t3b t4 t4b vdd vss

* fixed part
* 0.70 C_nom = 1.75 pF from 1.5 fF/um2 of area and 0.04 fF/um of edge
* 0.05 C_nom below the first plan, because the loop delay is longer than budgeted and tt landed near code 11
XCfix tri vneg cap_cmim w=34.1u l=34.1u

* bit 0
* 1 identical unit of C_nom/62 = 40.3 fF, 5.13u square
XC0_0 tri plate0 cap_cmim w=5.13u l=5.13u
* gate unit W 1u, Ron C about 0.3 ns at ss_cold, so the switch adds no loop delay
XMn0 plate0 t0 vneg vss sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* W 2u, twice the NMOS for the weaker hv PMOS
XMp0 plate0 t0b vneg vdd sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* keeps the idle plate at vmid for DC only; small, so the idle units barely load the output
XMh0 plate0 t0b vmid vss sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* bit 1
* 2 identical units of C_nom/62 = 40.3 fF, 5.13u square
XC1_0 tri plate1 cap_cmim w=5.13u l=5.13u
XC1_1 tri plate1 cap_cmim w=5.13u l=5.13u
* 2 gate units, Ron C as bit 0
XMn1 plate1 t1 vneg vss sg13_hv_nmos w=2u l=0.6u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 2 units of W 2u, twice the NMOS for the weaker hv PMOS
XMp1 plate1 t1b vneg vdd sg13_hv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* as bit 0
XMh1 plate1 t1b vmid vss sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* bit 2
* 4 identical units of C_nom/62 = 40.3 fF, 5.13u square
XC2_0 tri plate2 cap_cmim w=5.13u l=5.13u
XC2_1 tri plate2 cap_cmim w=5.13u l=5.13u
XC2_2 tri plate2 cap_cmim w=5.13u l=5.13u
XC2_3 tri plate2 cap_cmim w=5.13u l=5.13u
* 4 gate units, Ron C as bit 0
XMn2 plate2 t2 vneg vss sg13_hv_nmos w=4u l=0.6u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* 4 units of W 2u, twice the NMOS for the weaker hv PMOS
XMp2 plate2 t2b vneg vdd sg13_hv_pmos w=8u l=0.5u ng=2 ad=2.72p as=2.72p pd=17.36u ps=17.36u
* as bit 0
XMh2 plate2 t2b vmid vss sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* bit 3
* 8 identical units of C_nom/62 = 40.3 fF, 5.13u square
XC3_0 tri plate3 cap_cmim w=5.13u l=5.13u
XC3_1 tri plate3 cap_cmim w=5.13u l=5.13u
XC3_2 tri plate3 cap_cmim w=5.13u l=5.13u
XC3_3 tri plate3 cap_cmim w=5.13u l=5.13u
XC3_4 tri plate3 cap_cmim w=5.13u l=5.13u
XC3_5 tri plate3 cap_cmim w=5.13u l=5.13u
XC3_6 tri plate3 cap_cmim w=5.13u l=5.13u
XC3_7 tri plate3 cap_cmim w=5.13u l=5.13u
* 8 gate units, Ron C as bit 0
XMn3 plate3 t3 vneg vss sg13_hv_nmos w=8u l=0.6u ng=2 ad=2.72p as=2.72p pd=17.36u ps=17.36u
* 8 units of W 2u, twice the NMOS for the weaker hv PMOS
XMp3 plate3 t3b vneg vdd sg13_hv_pmos w=16u l=0.5u ng=4 ad=5.44p as=5.44p pd=34.72u ps=34.72u
* as bit 0
XMh3 plate3 t3b vmid vss sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* bit 4
* 16 identical units of C_nom/62 = 40.3 fF, 5.13u square
XC4_0 tri plate4 cap_cmim w=5.13u l=5.13u
XC4_1 tri plate4 cap_cmim w=5.13u l=5.13u
XC4_2 tri plate4 cap_cmim w=5.13u l=5.13u
XC4_3 tri plate4 cap_cmim w=5.13u l=5.13u
XC4_4 tri plate4 cap_cmim w=5.13u l=5.13u
XC4_5 tri plate4 cap_cmim w=5.13u l=5.13u
XC4_6 tri plate4 cap_cmim w=5.13u l=5.13u
XC4_7 tri plate4 cap_cmim w=5.13u l=5.13u
XC4_8 tri plate4 cap_cmim w=5.13u l=5.13u
XC4_9 tri plate4 cap_cmim w=5.13u l=5.13u
XC4_10 tri plate4 cap_cmim w=5.13u l=5.13u
XC4_11 tri plate4 cap_cmim w=5.13u l=5.13u
XC4_12 tri plate4 cap_cmim w=5.13u l=5.13u
XC4_13 tri plate4 cap_cmim w=5.13u l=5.13u
XC4_14 tri plate4 cap_cmim w=5.13u l=5.13u
XC4_15 tri plate4 cap_cmim w=5.13u l=5.13u
* 16 gate units, Ron C as bit 0
XMn4 plate4 t4 vneg vss sg13_hv_nmos w=16u l=0.6u ng=4 ad=5.44p as=5.44p pd=34.72u ps=34.72u
* 16 units of W 2u, twice the NMOS for the weaker hv PMOS
XMp4 plate4 t4b vneg vdd sg13_hv_pmos w=32u l=0.5u ng=8 ad=10.88p as=10.88p pd=69.44u ps=69.44u
* as bit 0
XMh4 plate4 t4b vmid vss sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends vfc_trim
