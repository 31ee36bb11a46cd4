schmitt trigger alone, thresholds, delay and threshold control

.param vmid = {vdd/2}
.param slow = 8u
.param fast = 0.8u
.param vlow = {0.02*vdd}
.param vhigh = {0.98*vdd}

* supplies
Vdd vdd 0 {vdd}
Vfast vddf vdd 0

* triangles through 1 kOhm, 0.33 V/us and the full-scale 3.3 V/us
* with M4 fully on the lower threshold lies below ground, so the first two swing below it
Vslow1 ts1 0 pulse({-vhigh/2} {vhigh} 0 {slow} {slow} 1n {2*slow+1n})
Vslow2 ts2 0 pulse({-vhigh/2} {vhigh} 0 {slow} {slow} 1n {2*slow+1n})
Vslow3 ts3 0 pulse({vlow} {vhigh} 0 {slow} {slow} 1n {2*slow+1n})
Vslow4 ts4 0 pulse({vlow} {vhigh} 0 {slow} {slow} 1n {2*slow+1n})
Vslow5 ts5 0 pulse({vlow} {vhigh} 0 {slow} {slow} 1n {2*slow+1n})
Vquick tf 0 pulse({vlow} {vhigh} 0 {fast} {fast} 1n {2*fast+1n})
Rs1 ts1 tri1 1k
Rs2 ts2 tri2 1k
Rs3 ts3 tri3 1k
Rs4 ts4 tri4 1k
Rs5 ts5 tri5 1k
Rsf tf trif 1k

* ve at VDD - 0.5 V and VDD - 1.0 V through 10 kOhm, M4 fully on
Ve1 ve1s vdd -0.5
Ve2 ve2s vdd -1.0
Re1 ve1s ve1 10k
Re2 ve2s ve2 10k

* ve from a replica of the inverting stage, its gate at VMID and VMID -+ 50 mV
Vg3 g3 0 {vmid - 0.05}
Vg4 g4 0 {vmid + 0.05}
Vg5 g5 0 {vmid}
XMf3 vd3 g3 vdd vdd sg13_hv_pmos w=0.5u l=5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMf4 vd4 g4 vdd vdd sg13_hv_pmos w=0.5u l=5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMf5 vd5 g5 vdd vdd sg13_hv_pmos w=0.5u l=5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMd3 vd3 vd3 0 0 sg13_hv_nmos w=0.5u l=8u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMd4 vd4 vd4 0 0 sg13_hv_nmos w=0.5u l=8u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMd5 vd5 vd5 0 0 sg13_hv_nmos w=0.5u l=8u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Re3 vd3 ve3 10k
Re4 vd4 ve4 10k
Re5 vd5 ve5 10k
Ref vd5 vef 10k

XS1 tri1 ve1 sw1 fo1 vdd 0 vfc_schmitt
XS2 tri2 ve2 sw2 fo2 vdd 0 vfc_schmitt
XS3 tri3 ve3 sw3 fo3 vdd 0 vfc_schmitt
XS4 tri4 ve4 sw4 fo4 vdd 0 vfc_schmitt
XS5 tri5 ve5 sw5 fo5 vdd 0 vfc_schmitt
XSf trif vef swf fof vddf 0 vfc_schmitt

* loads: M1 and dummies with route, and the down-shifter's hv inverter
.subckt load sw fout vdd
Csw sw 0 100f
Cwsw sw 0 20f
XMp fl fout vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMn fl fout 0 0 sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Cwf fout 0 5f
.ends load
XL1 sw1 fo1 vdd load
XL2 sw2 fo2 vdd load
XL3 sw3 fo3 vdd load
XL4 sw4 fo4 vdd load
XL5 sw5 fo5 vdd load
XLf swf fof vddf load

.control
save v(vdd) v(tri1) v(tri2) v(tri3) v(tri4) v(tri5) v(trif) v(sw1) v(sw2) v(sw3) v(sw4) v(sw5) v(swf) v(fof) v(ve3) v(ve4) i(Vfast)
tran 0.1n 24u 0 0.5n
rusage all
linearize v(vdd) v(tri1) v(tri2) v(tri3) v(tri4) v(tri5) v(trif) v(sw1) v(sw2) v(sw3) v(sw4) v(sw5) v(swf) v(fof) v(ve3) v(ve4) i(Vfast)
let step = 0.1e-9
let half = v(vdd)[0]/2

* thresholds from the slow ramps, where 1 ns of delay is 0.3 mV
* tri rises monotonically over 16 to 24 us and falls over 8 to 16 us, so the last tri seen before sw moves is the threshold
let rise = floor(16.01e-6/step)
let rise_end = floor(23.99e-6/step)
let fall = floor(8.01e-6/step)
let fall_end = floor(15.99e-6/step)
let up1 = vecmax(v(tri1)[rise,rise_end]*(v(sw1)[rise,rise_end] gt half) - 10*(v(sw1)[rise,rise_end] lt half))
let up2 = vecmax(v(tri2)[rise,rise_end]*(v(sw2)[rise,rise_end] gt half) - 10*(v(sw2)[rise,rise_end] lt half))
let up3 = vecmax(v(tri3)[rise,rise_end]*(v(sw3)[rise,rise_end] gt half) - 10*(v(sw3)[rise,rise_end] lt half))
let up4 = vecmax(v(tri4)[rise,rise_end]*(v(sw4)[rise,rise_end] gt half) - 10*(v(sw4)[rise,rise_end] lt half))
let up5 = vecmax(v(tri5)[rise,rise_end]*(v(sw5)[rise,rise_end] gt half) - 10*(v(sw5)[rise,rise_end] lt half))
let lo3 = vecmin(v(tri3)[fall,fall_end] + 10*(v(sw3)[fall,fall_end] gt half))
let lo5 = vecmin(v(tri5)[fall,fall_end] + 10*(v(sw5)[fall,fall_end] gt half))
let vg3 = v(ve3)[rise]
let vg4 = v(ve4)[rise]

* delay on the full-scale ramp from the static threshold, second period
* samples before the crossing, counted on the uniform time grid
let frise = floor(1.61e-6/step)
let frise_end = floor(2.39e-6/step)
let ffall = floor(2.41e-6/step)
let ffall_end = floor(3.19e-6/step)
let delay_rise = (mean(v(swf)[frise,frise_end] gt half)*(frise_end - frise + 1) - mean(v(trif)[frise,frise_end] lt up5)*(frise_end - frise + 1))*step*1e9
let delay_fall = (mean(v(swf)[ffall,ffall_end] lt half)*(ffall_end - ffall + 1) - mean(v(trif)[ffall,ffall_end] gt lo5)*(ffall_end - ffall + 1))*step*1e9
let fout_delay_ns = (mean(v(fof)[frise,frise_end] lt half)*(frise_end - frise + 1) - mean(v(trif)[frise,frise_end] lt up5)*(frise_end - frise + 1))*step*1e9
let supply_ua = -mean(i(Vfast)[frise,floor(4.79e-6/step)])*1e6

let upper_threshold_v = up5
let lower_threshold_v = lo5
let hysteresis_ratio = (up5 - lo5)/v(vdd)[0]
let delay_ns = delay_rise
if delay_fall gt delay_rise
  let delay_ns = delay_fall
end
let centre_v = (up5 + lo5)/2
let full_on_threshold_v = up1*2/3
let threshold_shift_mv = (up2 - up1)*2/3/0.5*100
let operating_shift_mv = (up4 - up3)*2/3/(vg3 - vg4)*100
let vd_gain = (up4 - up3)*2/3/0.1
echo "upper_threshold_v = $&upper_threshold_v"
echo "lower_threshold_v = $&lower_threshold_v"
echo "hysteresis_ratio = $&hysteresis_ratio"
echo "centre_v = $&centre_v"
echo "delay_ns = $&delay_ns"
echo "delay_rise_ns = $&delay_rise"
echo "delay_fall_ns = $&delay_fall"
echo "fout_delay_ns = $&fout_delay_ns"
echo "full_on_threshold_v = $&full_on_threshold_v"
echo "threshold_shift_mv = $&threshold_shift_mv"
echo "operating_shift_mv = $&operating_shift_mv"
echo "vd_gain = $&vd_gain"
echo "supply_ua = $&supply_ua"
.endc
.end
