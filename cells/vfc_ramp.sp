* vfc_ramp
.subckt vfc_ramp vin vfs sel selb sw vmid vneg vpos vdd vss

* input select
* W 10u and 20u measured 750 Ohm at worst over 1.5 to 2.5 V at ss_cold; 4x holds under 0.4% of the 50 kOhm load
XMfn vfs sel in vss sg13_hv_nmos w=40u l=0.6u ng=4 ad=13.6p as=13.6p pd=82.72u ps=82.72u
* twice the NMOS width for the weaker hv PMOS
XMfp vfs selb in vdd sg13_hv_pmos w=80u l=0.5u ng=8 ad=27.2p as=27.2p pd=165.44u ps=165.44u
* matches XMfn
XMin vin selb in vss sg13_hv_nmos w=40u l=0.6u ng=4 ad=13.6p as=13.6p pd=82.72u ps=82.72u
* matches XMfp
XMip vin sel in vdd sg13_hv_pmos w=80u l=0.5u ng=8 ad=27.2p as=27.2p pd=165.44u ps=165.44u

* R1, two units from the selected input to vneg
* unit 25 kOhm, 257 Ohm/um of bar and 70 Ohm of heads
XR1a in r1 vss rppd w=1u l=97.04u
XR1b r1 vneg vss rppd w=1u l=97.04u

* R2 and R3, two units each, split the input to vpos
XR2a in r2 vss rppd w=1u l=97.04u
XR2b r2 vpos vss rppd w=1u l=97.04u
XR3a vpos r3 vss rppd w=1u l=97.04u
XR3b r3 vmid vss rppd w=1u l=97.04u

* R4, one unit from vneg to M1
XR4 vneg drain vss rppd w=1u l=97.04u

* ramp switch
* W 40u gave 182 Ohm at ss_cold and 290 Ohm at ss_hot with Vgs = VDD/2; 60u holds under 0.8% of R4 at both
XM1 drain sw vmid vss sg13_hv_nmos w=60u l=0.6u ng=6 ad=20.4p as=20.4p pd=124.08u ps=124.08u

* vmid decoupling
* each SW edge put M1's gate charge into the 500 Ohm source, a 150 mV dip that reached X through the off trim plates
XCmid vmid vss cap_cmim w=70u l=24u

* half-size dummies take back the channel charge of M1
* half of XM1
XMd1 drain swb drain vss sg13_hv_nmos w=30u l=0.6u ng=3 ad=10.2p as=10.2p pd=62.04u ps=62.04u
* half of XM1
XMd2 vmid swb vmid vss sg13_hv_nmos w=30u l=0.6u ng=3 ad=10.2p as=10.2p pd=62.04u ps=62.04u

* dummy drive
* inverter table, wp/wn 2 puts the threshold near mid-rail
XMbp swb sw vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* rated length for the full VDD on the gate
XMbn swb sw vss vss sg13_hv_nmos w=2u l=0.6u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends vfc_ramp
