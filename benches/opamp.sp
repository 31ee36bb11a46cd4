fenrampvfc integrator op-amp loop gain

* the ramp, trim and bias, for the drawn op-amp's own configuration, which lists the op-amp alone
.include $ROOT/cells/vfc_ramp.sp
.include $ROOT/cells/vfc_trim.sp
.include $ROOT/cells/vfc_bias.sp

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
Vsel sel 0 0
Vselb selb 0 {vdd}
Vlow low_source 0 0
Vhigh high_source 0 {vdd}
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

* ramp switch, high first then low
Vsw sw_source 0 {vdd}
Rsw sw_source sw 1k

* the wiring of vfc_integrator, repeated so that a probe can open the loop at the op-amp output
Xopamp vpos vneg out ibias vdd 0 vfc_opamp
Xramp vin vfs sel selb sw vmid vneg vpos vdd 0 vfc_ramp
Xtrim vneg tri vmid t0 t0b t1 t1b t2 t2b t3 t3b t4 t4b vdd 0 vfc_trim
Cw1 vneg 0 30f
Cw2 vpos 0 10f
Cw3 tri 0 40f
Vprobe tri out dc 0 ac 1
Iprobe 0 tri dc 0 ac 0

* the integrator has no DC path of its own, so the choke sets tri to vneg at DC
Lhold tri vneg 1k

* next stage load: R5, node X, R6 to the second inverter
XR5 tri x 0 rppd w=1u l=77.58u
XR6 x q 0 rppd w=1u l=155.43u
Cx x 0 20f
XMqp q sw vdd vdd sg13_hv_pmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMqn q sw 0 0 sg13_hv_nmos w=4u l=0.6u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

.control
save v(out) v(tri) i(vprobe)
let phase_margin = 1000
let unity = 1e15
foreach state 1 0
  if $state = 0
    alter vsw dc = 0
  end

  * Middlebrook double injection, voltage then current
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 100 1e4 2e9
  set voltage_plot = $curplot
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 100 1e4 2e9
  let tv = -{$voltage_plot}.v(out)/{$voltage_plot}.v(tri)
  let ti = i(vprobe)/(1 - i(vprobe))
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let gain = db(loop)
  let phase = 180/pi*cph(loop)

  * first crossing of 0 dB
  let k = 1
  let points = length(gain)
  while k < points
    if gain[k] < 0
      let a = gain[k-1]/(gain[k-1] - gain[k])
      let fc = frequency[k-1] + a*(frequency[k] - frequency[k-1])
      let pm = 180 + phase[k-1] + a*(phase[k] - phase[k-1])
      if pm < phase_margin
        let phase_margin = pm
      end
      if real(fc) < unity
        let unity = real(fc)
      end
      break
    end
    let k = k + 1
  end
end
let ugf = unity/1e6
echo "phase_margin_deg = $&phase_margin"
echo "ugf_mhz = $&ugf"
.endc
.end
