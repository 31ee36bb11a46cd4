model bench: compensation cell alone, OTA currents in both modes, C2, inverting stage and hold
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param rforce=1 step=0.3 flip=5u back=40u done_at=9u sw_start=9u

Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd 1
Vmid vmid_source 0 {vdd/2}
Rmid vmid_source vmid 500
Ibias 0 ibias 10u
Rbias ibias 0 10meg
Cbias ibias 0 1p
Xbias ibias pbias vdd 0 vfc_bias

* tri held step volts off vmid: above it from 1 us to flip and after back, below it in between
* first run, vd held: fast mode to 9 us, then done and sw edges, which switch to the slow mode
* second run, vd free: fast mode, done at 4 us without sw edges, so that vd rises onto the hold
Vtri tri_source vmid_source pwl(0 0 1u {step} {flip} {step} {flip+10n} {-step} {back} {-step} {back+10n} {step})
Rtri tri_source tri 1k
Vpreset preset_source 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
Rpreset preset_source preset 1k
Vdone done_source 0 pwl(0 0 {done_at} 0 {done_at+1n} {vdd})
Rdone done_source done 1k
Vsw sw_source 0 pulse(0 {vdd} {sw_start} 0.5n 0.5n 0.4995u 1u)
Rsw sw_source sw 50

Xcomp tri vmid ve sw done preset ibias pbias vdd 0 vfc_compensation
Cw3 ve 0 10f

* 1 uA into ve from 6 to 7 us, for the inverting stage's output resistance
Itest 0 ve pwl(0 0 6u 0 6.01u 1u 7u 1u 7.01u 0)

* vd held by a source through rforce: 1 Ohm holds it, 1e15 Ohm leaves it free
Vforce force 0 pwl(0 {vdd/2} 2u {vdd/2} 2.01u {vdd/2-0.2} 3u {vdd/2-0.2} 3.01u {vdd/2+0.2} 4u {vdd/2+0.2} 4.01u {vdd/2})
Rforce xcomp.vd force {rforce}

* with KLU this deck stopped at ss_cold with a time step too small where DONE and the SW pulses
* start together, against nearly floating nodes in the slow mirrors' stacks; Sparse runs it
.option sparse

.control
save v(tri) v(vmid) v(xcomp.vd) v(ve) i(vforce) v(vdd)
tran 5n 80u 0 20n
rusage all
wrdata comp_held.txt v(tri) v(vmid) v(xcomp.vd) v(ve) i(vforce) v(vdd)

alterparam rforce = 1e15
alterparam flip = 4e-6
alterparam back = 100e-6
alterparam done_at = 4e-6
alterparam sw_start = 100e-6
reset
tran 5n 16u 0 20n
rusage all
wrdata comp_free.txt v(tri) v(vmid) v(xcomp.vd) v(ve) i(vforce) v(vdd)
.endc
.end
