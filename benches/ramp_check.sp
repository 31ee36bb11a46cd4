fenrampvfc integrator ramp slopes at code 14
.include $ROOT/cells/vfc_integrator.sp

* supplies and references
Vdd vdd_source 0 {vdd}
Rdd vdd_source vdd 1
Vmid vmid_source 0 {vdd/2}
Rmid vmid_source vmid 500
Vin vin_source 0 {vdd/2+vdd/4}
Rin vin_source vin 1k
Vfs vfs_source 0 {vdd/2+vdd/4}
Rfs vfs_source vfs 1k

* bias
Ibias 0 ibias 10u
Rbias ibias 0 10meg
Cbias ibias 0 1p
Xbias ibias pbias vdd 0 vfc_bias

* select and trim code 14
Vlow low_source 0 0
Vhigh high_source 0 {vdd}
Rsel low_source sel 1k
Rselb high_source selb 1k
Rt0 low_source t0 1k
Rt0b high_source t0b 1k
Rt1 high_source t1 1k
Rt1b low_source t1b 1k
Rt2 high_source t2 1k
Rt2b low_source t2b 1k
Rt3 high_source t3 1k
Rt3b low_source t3b 1k
Rt4 low_source t4 1k
Rt4b high_source t4b 1k

* ramp switch at 1 MHz, down first so that the triangle stays centred on vmid
Vsw sw_source 0 pulse(0 {vdd} 0.25u 0.5n 0.5n 0.4995u 1u)
Rsw sw_source sw 50
Csw sw 0 0.5p

Xintegrator vin vfs sel selb sw vmid tri t0 t0b t1 t1b t2 t2b t3 t3b t4 t4b ibias vdd 0 vfc_integrator

* next stage load: R5, node X, R6 to the second inverter
XR5 tri x 0 rppd w=1u l=77.58u
XR6 x q 0 rppd w=1u l=155.43u
Cx x 0 20f
XMqp q sw vdd vdd sg13_hv_pmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMqn q sw 0 0 sg13_hv_nmos w=4u l=0.6u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* copy of R1 at the same corner and temperature, to refer the slope to C1
Vcopy copy_source 0 1
Vsense copy_source copy_top 0
XRcopya copy_top copy_mid 0 rppd w=1u l=97.04u
XRcopyb copy_mid 0 0 rppd w=1u l=97.04u

.ic v(tri)={vdd/2}

.control
save v(tri) v(xintegrator.xramp.in) v(xintegrator.vneg) i(vsense)
tran 0.5n 3.25u
rusage all
linearize v(tri) v(xintegrator.xramp.in) v(xintegrator.vneg) i(vsense)

* least-squares slope over the middle of each ramp, second and third periods
let step = 0.5e-9
let up_slope = 0
let down_slope = 0
foreach start 1.35e-6 2.35e-6 1.85e-6 2.85e-6
  let first = floor($start/step)
  let last = first + floor(0.3e-6/step)
  let t = time[first,last]
  let v = v(tri)[first,last]
  let dt = t - mean(t)
  let slope = mean(dt*(v - mean(v)))/mean(dt*dt)/1e6
  if slope > 0
    let up_slope = up_slope + slope/2
  else
    let down_slope = down_slope - slope/2
  end
end

* slope expected from Vin/(2 R1 C1) with C1 at code 14 on C_nom = 2.5 pF
* C1 comes from the falling ramp, where M1 is off and R1 alone feeds it
let r1 = abs(1/mean(i(vsense)))
let late = floor(2.85e-6/step)
let drive = mean(v(xintegrator.xramp.in)[late,late+600] - v(xintegrator.vneg)[late,late+600])
let c1_design = 2.5e-12*(0.70 + 14/62)
let expected = drive/(r1*c1_design)/1e6
let mismatch = 200*(up_slope - down_slope)/(up_slope + down_slope)
let c1 = 1e12*drive/(r1*1e6*down_slope)
echo "up_slope_v_per_us = $&up_slope"
echo "down_slope_v_per_us = $&down_slope"
echo "slope_mismatch_pct = $&mismatch"
echo "expected_slope_v_per_us = $&expected"
echo "c1_pf = $&c1"
.endc
.end
