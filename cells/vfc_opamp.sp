* vfc_opamp
.subckt vfc_opamp inp inn out nbias vdd vss

* tail
* 100 uA, ten nbias units of W 4u L 2u
XM5 tail nbias vss vss sg13_hv_nmos w=40u l=2u ng=10 ad=13.6p as=13.6p pd=86.8u ps=86.8u

* input pair
* W*L 160 um2 each, 7 mV/sqrt(160) = 0.55 mV a device; gm/ID table, nmos L 1u: 0.31 uA/um, gm/ID 17
XM1 mirror inn tail vss sg13_hv_nmos w=160u l=1u ng=8 ad=54.4p as=54.4p pd=325.44u ps=325.44u
* matches XM1
XM2 first inp tail vss sg13_hv_nmos w=160u l=1u ng=8 ad=54.4p as=54.4p pd=325.44u ps=325.44u

* mirror load
* L 0.6u trades mirror offset against the mirror pole; gm/ID table, pmos L 0.5u: 1.6 uA/um, gm/ID 8
XM3 mirror mirror vdd vdd sg13_hv_pmos w=32u l=0.6u ng=2 ad=10.88p as=10.88p pd=65.36u ps=65.36u
* matches XM3
XM4 first mirror vdd vdd sg13_hv_pmos w=32u l=0.6u ng=2 ad=10.88p as=10.88p pd=65.36u ps=65.36u

* second stage
* (W/L)6 = (150 uA / 50 uA) (W/L)3 for zero systematic offset
XM6 out first vdd vdd sg13_hv_pmos w=96u l=0.6u ng=6 ad=32.64p as=32.64p pd=196.08u ps=196.08u
* 150 uA, fifteen nbias units, for 250 uA in all
XM7 out nbias vss vss sg13_hv_nmos w=60u l=2u ng=15 ad=20.4p as=20.4p pd=130.2u ps=130.2u

* miller compensation
* 4.2 kOhm puts the left-half-plane zero 1/(Cc (Rz - 1/gm6)) near the loop crossover, above the output pole
XRz first comp vss rppd w=1u l=16u
* 0.44 pF, gm1/(2 pi Cc) = 260 MHz with gm1 0.72 mS at ss_hot, for a loop crossover above 80 MHz
XCc comp out cap_cmim w=17u l=17u
.ends vfc_opamp
