level shifter transients

* supplies
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 1
Vddl vddl_src 0 {vddl}
Rddl vddl_src vddl 1

* up-shifter input from the logic rail
Vup up_src 0 PWL(0 0 20n 0 20.5n {vddl} 120n {vddl} 120.5n 0)
Rup up_src up_r 50
Xbuf_up up_in up_r vddl 0 sg13g2_buf_1

Xup up_in up_out up_outb vddl vdd 0 vfc_shift_up

* transmission gate load, as on a trim switch
XMloadn load_a up_out load_b 0 sg13_hv_nmos w=5u l=0.6u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMloadp load_a up_outb load_b vdd sg13_hv_pmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
Rload_a load_a 0 1k
Rload_b load_b 0 1k

* down-shifter input from the 3.3 V side
Vdn dn_src 0 PWL(0 0 30n 0 30.5n {vdd} 130n {vdd} 130.5n 0)
Rdn dn_src dn_in 1k

Xdn dn_in dn_out vddl 0 vfc_shift_down
Xload_dn load_dn dn_out vddl 0 sg13g2_buf_1

.control
save up_in up_out up_outb dn_in dn_out vdd_src vddl_src i(Vdd)
tran 5p 220n
rusage all
let hl = v(vddl_src)[0] / 2
let hh = v(vdd_src)[0] / 2

* crossing times, first sample past half swing after each input edge
let t_up_in_r = vecmin(time + ((time lt 15n) or (v(up_in) lt hl)))
let t_up_in_f = vecmin(time + ((time lt 115n) or (v(up_in) gt hl)))
let t_out_r = vecmin(time + ((time lt t_up_in_r) or (v(up_out) lt hh)))
let t_out_f = vecmin(time + ((time lt t_up_in_f) or (v(up_out) gt hh)))
let t_outb_f = vecmin(time + ((time lt t_up_in_r) or (v(up_outb) gt hh)))
let t_outb_r = vecmin(time + ((time lt t_up_in_f) or (v(up_outb) lt hh)))
let d1 = t_out_r - t_up_in_r
let d2 = t_out_f - t_up_in_f
let d3 = t_outb_f - t_up_in_r
let d4 = t_outb_r - t_up_in_f
* larger of two as (a + b + |a - b|) / 2
let d12 = (d1 + d2 + abs(d1 - d2)) / 2
let d34 = (d3 + d4 + abs(d3 - d4)) / 2
let up_delay_ns = 1e9 * (d12 + d34 + abs(d12 - d34)) / 2

let t_dn_in_r = vecmin(time + ((time lt 25n) or (v(dn_in) lt hh)))
let t_dn_in_f = vecmin(time + ((time lt 125n) or (v(dn_in) gt hh)))
let t_dn_r = vecmin(time + ((time lt t_dn_in_r) or (v(dn_out) lt hl)))
let t_dn_f = vecmin(time + ((time lt t_dn_in_f) or (v(dn_out) gt hl)))
let d5 = t_dn_r - t_dn_in_r
let d6 = t_dn_f - t_dn_in_f
let down_delay_ns = 1e9 * (d5 + d6 + abs(d5 - d6)) / 2

* static current at rest, input high and input low
let rest_high = (time gt 90n) and (time lt 115n)
let rest_low = (time gt 190n) and (time lt 215n)
let i_high = mean(-i(Vdd) * rest_high) / mean(rest_high)
let i_low = mean(-i(Vdd) * rest_low) / mean(rest_low)
let up_static_ua = 1e6 * (abs(i_high) + abs(i_low) + abs(abs(i_high) - abs(i_low))) / 2

* both edges followed, checked at rest
let high_ok = (vecmin(v(up_out) * rest_high + 10 * (1 - rest_high)) gt 1.8 * hh) and (vecmax(v(up_outb) * rest_high) lt 0.2 * hh)
let low_ok = (vecmax(v(up_out) * rest_low) lt 0.2 * hh) and (vecmin(v(up_outb) * rest_low + 10 * (1 - rest_low)) gt 1.8 * hh)
let up_flips = high_ok and low_ok

echo "up_delay_ns = $&up_delay_ns"
echo "down_delay_ns = $&down_delay_ns"
echo "up_static_ua = $&up_static_ua"
echo "up_flips = $&up_flips"
.endc
.end
