* vfc_bias
.subckt vfc_bias nbias pbias vdd vss

* IBIAS enters at nbias, the gate line to every block
* unit W 4u L 2u carries 10 uA; long L keeps mirrors within 2% over Vds 0.3 V to 3 V
XMref nbias nbias vss vss sg13_hv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XCdecn nbias vss cap_cmim w=18u l=18u
Cw1 nbias vss 30f

* pbias line, one NMOS unit into a PMOS diode
* unit W 8u L 2u on pbias sources 10 uA
XMleg pbias nbias vss vss sg13_hv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMdiode pbias pbias vdd vdd sg13_hv_pmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XCdecp pbias vdd cap_cmim w=18u l=18u
Cw2 pbias vss 30f
.ends vfc_bias
