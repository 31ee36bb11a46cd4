* vfc_shift_up
.subckt vfc_shift_up in out outb vddl vdd vss

* input complement on the logic rail
* kit inverter sizes, lv devices see only VDDL
XMcompn inb in vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XMcompp inb in vddl vddl sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u

* pull-downs
* a flip within 70 ns needs W 0.7u at sf_cold and 0.8u at ss_cold, VDDL 1.08 V, so 2u is 2.5 times the worse
* L 0.6u since the drain swings to VDD
XMdown1 nodea in vss vss sg13_hv_nmos w=2u l=0.6u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMdown2 nodeb inb vss vss sg13_hv_nmos w=2u l=0.6u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* cross-coupled loads
* long and narrow so that a pull-down at low overdrive wins, 44 uA/um at L 2u, VGS 3 V, sf_cold
XMup1 nodea nodeb vdd vdd sg13_hv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMup2 nodeb nodea vdd vdd sg13_hv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* output inverters
* inverter table, sf_cold wp_wn 2, tplh 165 ps and tphl 141 ps
* rated lengths since the gates see VDD
XMoutn out nodea vss vss sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMoutp out nodea vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMoutbn outb nodeb vss vss sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMoutbp outb nodeb vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* wire loads
Cw1 inb vss 5f
Cw2 nodea vss 5f
Cw3 nodeb vss 5f
Cw4 out vss 5f
Cw5 outb vss 5f
.ends vfc_shift_up
