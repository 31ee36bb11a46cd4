* vfc_compensation
.subckt vfc_compensation tri vmid ve preset nbias pbias vdd vss

* ota tail
* a fifth of the bias unit's W/L: about 2 uA, so gm_eff = 4 I/VDD = 2.4 uS and the crossover is near 13 kHz
XMtail tail nbias vss vss sg13_hv_nmos w=8u l=20u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u

* input pair, tri high pulls vd down
* W*L 32 um2: offset sigma 7 mV*um/sqrt(32) = 1.24 mV each, 1.75 mV for the pair
XMintri dtri tri tail vss sg13_hv_nmos w=8u l=4u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
XMinmid dmid vmid tail vss sg13_hv_nmos w=8u l=4u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u

* pmos loads and mirrors
* the triangle saturates the OTA, so a gain error e between its two output paths moves the balance by e*VDD/8;
* W/L 0.2 at L 20u runs them near 0.6 V overdrive, e near 0.2% a pair (sigma 0.5 mV over 80 um2);
* at W/L 0.1 the NMOS output device left saturation under its cascode and the balance moved 36 mV
XMp1 dtri dtri vdd vdd sg13_hv_pmos w=4u l=20u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMp2 dmid dmid vdd vdd sg13_hv_pmos w=4u l=20u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMp3 dn dtri vdd vdd sg13_hv_pmos w=4u l=20u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMp4 pc dmid vdd vdd sg13_hv_pmos w=4u l=20u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* nmos mirror
* same reasoning, 0.35 V overdrive and sigma 0.8 mV over 80 um2
XMn1 dn dn vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMn2 nc dn vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* output cascodes
* gm*ro near 100 each: Rout above 5 GOhm, DC gain with gm_eff above 5000
XMpc vd pcas pc vdd sg13_hv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMnc vd ncas nc vss sg13_hv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* cascode bias
* each diode runs at a far higher current density than its cascode, which leaves the mirror device below in saturation
XMbn pcas nbias vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMbpd pcas pcas vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMbp ncas pbias vdd vdd sg13_hv_pmos w=8u l=20u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
XMbnd ncas ncas vss vss sg13_hv_nmos w=0.5u l=30u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* loop capacitor C2
* 20 pF at 1.5 fF/um2
XC2 vd vss cap_cmim w=115.5u l=115.5u

* inverting stage
* square-law PMOS into an NMOS diode: ve falls 0.69 V per volt of vd, from 1.21 to 1.44 V at vd = VMID over the corners,
* which leaves the balance within 0.2 V of VMID and keeps ve under VDD - 0.7 V with vd at ground
XMf ve vd vdd vdd sg13_hv_pmos w=0.5u l=5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMd ve ve vss vss sg13_hv_nmos w=0.5u l=8u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* preset of C2 to VMID while preset is high
* vd balances within 0.2 V of VMID at every corner, so VMID serves as the preset level
XMpre vd preset vmid vss sg13_hv_nmos w=2u l=0.6u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* wire loads
Cw1 tail vss 5f
Cw2 dtri vss 5f
Cw3 dmid vss 5f
Cw4 dn vss 5f
Cw5 pc vss 5f
Cw6 nc vss 5f
Cw7 vd vss 20f
Cw8 pcas vss 5f
Cw9 ncas vss 5f
Cw10 ve vss 10f
.ends vfc_compensation
