* vfc_schmitt
.subckt vfc_schmitt tri ve sw fout vdd vss

* hysteresis divider
* one unit of 20 kOhm (260 Ohm/sq, 78 squares); R5 one unit, R6 two in series so R5/R6 = 1/2
XR5 tri x vss rppd w=1u l=78u
XR6a x r6m vss rppd w=1u l=78u
XR6b r6m q vss rppd w=1u l=78u

* phase lead
* Cs R5/3 advances X by 3.4 ns on a ramp against the loop delay, with a pole at twice that; bottom plate on tri
XCs x tri cap_cmim w=18.4u l=18.4u

* inv1, M4 in the pull-down source sets the threshold
* equal widths put the threshold at VMID with ve near 1.3 V at every corner, where it moves 0.9 V per volt of ve
XM2 n1 x vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM3 n1 x s vss sg13_hv_nmos w=4u l=0.6u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* M4 works in triode, a resistor of 1 to 5 kOhm, so S recovers in R*C(S) near 0.1 ns at each reversal
* as a current source it left S at 0 V between reversals and added 8 to 14 ns of lag
XM4 s ve vss vss sg13_hv_nmos w=4u l=0.6u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* ve bypass
* S follows X through M3 on every ramp and pulls ve through M4's gate-drain capacitance; 2 pF holds ve within 1 mV
XCve ve vss cap_cmim w=36.5u l=36.5u

* gain stages, fanout 2 to 4
* sw is taken ahead of inv2, so that the large inv2 sits outside the reversal delay
* M5 and M6 near the smallest rated size keep C(n1) near 10 fF
XM5 n2 n1 vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM6 n2 n1 vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM7 n3 n2 vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM8 n3 n2 vss vss sg13_hv_nmos w=1.5u l=0.6u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XM9 n5 n3 vdd vdd sg13_hv_pmos w=6u l=0.5u ng=1 ad=2.04p as=2.04p pd=12.7u ps=12.7u
XM10 n5 n3 vss vss sg13_hv_nmos w=3u l=0.6u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u

* sw buffer
* 100 fF of M1 gate and dummies: about 0.2 ns edges
XM11 sw n5 vdd vdd sg13_hv_pmos w=16u l=0.5u ng=2 ad=2.72p as=5.44p pd=16.7u ps=33.4u
XM12 sw n5 vss vss sg13_hv_nmos w=6u l=0.6u ng=1 ad=2.04p as=2.04p pd=12.7u ps=12.7u

* inv2 and its predriver, drive R6
* inv2 holds Q within 4 mV of either rail at the 37 uA that R5 + R6 carry at a reversal (Ron under 100 Ohm)
XM17 n6 n5 vdd vdd sg13_hv_pmos w=12u l=0.5u ng=2 ad=2.04p as=4.08p pd=12.7u ps=25.4u
XM18 n6 n5 vss vss sg13_hv_nmos w=4u l=0.6u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM19 q n6 vdd vdd sg13_hv_pmos w=48u l=0.5u ng=8 ad=8.16p as=10.2p pd=50.7u ps=63.4u
XM20 q n6 vss vss sg13_hv_nmos w=16u l=0.6u ng=4 ad=2.72p as=4.08p pd=17.4u ps=26u

* fout buffer
XM13 n4 q vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM14 n4 q vss vss sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM15 fout n4 vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM16 fout n4 vss vss sg13_hv_nmos w=2u l=0.6u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends vfc_schmitt
