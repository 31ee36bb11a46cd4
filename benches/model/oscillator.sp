model bench: extracted oscillator with ve held, ramp slopes, C1 per code, thresholds and td
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param code=14 fraction=1 ve=$VE_LOW

* supplies and references as in the fixture, ramped in 0.5 us
* the schmitt trigger leaves no operating point with the supplies already up
Vsupply vdd_source 0 pwl(0 0 0.5u {vdd})
Rsupply vdd_source vdd 1
Vmid vmid_source 0 pwl(0 0 0.5u {vdd/2})
Rmid vmid_source vmid 500
Vin vin_source vmid_source pwl(0 0 0.5u {fraction*vdd/4})
Rin vin_source vin 1k
Vfs vfs_source vmid_source pwl(0 0 0.5u {vdd/4})
Rfs vfs_source vfs 1k
Ibias 0 ibias 10u
Rbias ibias 0 10meg
Cbias ibias 0 1p
Xbias ibias pbias vdd 0 vfc_bias

* vin selected, trim levels as the shifters give them
Vlow low_source 0 0
Vhigh high_source 0 pwl(0 0 0.5u {vdd})
Rsel low_source sel 1k
Rselb high_source selb 1k
.include $ROOT/benches/code_levels.inc

* ve held through the inverting stage's own output resistance, from the compensation runs
* M4 kicks ve at each reversal, and the kick lasts as long as on the real node; through 10 kOhm it died
* in 20 ns, and the model read 0.85% below the whole circuit at tt and ss_cold
* the source is not ramped: ve starts at its value, since the node settles over microseconds
Vve ve_source 0 {ve}
Rve ve_source ve $VE_OHM

Xosc vin vfs sel selb vmid tri ve fout sw t0 t0b t1 t1b t2 t2b t3 t3b t4 t4b ibias vdd 0 vfc_oscillator

* loads: the down-shifter on fout, wires as in the core
Xshift fout fout_l vddl 0 vfc_shift_down
Vlogic vddl 0 pwl(0 0 0.5u {vddl})
Cw3 ve 0 10f
Cw4 fout 0 10f

* copy of R1 at the same corner and temperature
Vcopy copy_source 0 1
Vsense copy_source copy_top 0
XRcopya copy_top copy_mid 0 rppd w=1u l=97.04u
XRcopyb copy_mid 0 0 rppd w=1u l=97.04u

.control
save v(tri) v(xosc.xramp_in) v(xosc.vneg) v(vdd) i(vsense) v(ve)

* full scale at codes 0, 31 and 14, then half scale at 14, then full scale at two more ve
alterparam code = 0
reset
tran 1n 4u 0 2n
rusage all
wrdata osc_code0.txt v(tri) v(xosc.xramp_in) v(xosc.vneg) v(vdd) i(vsense) v(ve)

alterparam code = 31
reset
tran 1n 5u 0 2n
rusage all
wrdata osc_code31.txt v(tri) v(xosc.xramp_in) v(xosc.vneg) v(vdd) i(vsense) v(ve)

alterparam code = 14
reset
tran 1n 4.5u 0 2n
rusage all
wrdata osc_code14.txt v(tri) v(xosc.xramp_in) v(xosc.vneg) v(vdd) i(vsense) v(ve)

alterparam fraction = 0.5
reset
tran 1n 7u 0 2n
rusage all
wrdata osc_half.txt v(tri) v(xosc.xramp_in) v(xosc.vneg) v(vdd) i(vsense) v(ve)

alterparam fraction = 1
alterparam ve = $VE_HIGH
reset
tran 1n 4.5u 0 2n
rusage all
wrdata osc_ve.txt v(tri) v(xosc.xramp_in) v(xosc.vneg) v(vdd) i(vsense) v(ve)

* ve at the inverting stage's highest, vd at ground, where M4 no longer moves the threshold much
alterparam ve = $VE_MAX
reset
tran 1n 4.5u 0 2n
rusage all
wrdata osc_floor.txt v(tri) v(xosc.xramp_in) v(xosc.vneg) v(vdd) i(vsense) v(ve)
.endc
.end
