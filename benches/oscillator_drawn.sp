fenrampvfc drawn oscillator core: full-scale frequency at code 14
.include $ROOT/cells/vfc_bias.sp
.include $ROOT/cells/vfc_shift_down.sp

.param supply_start=0 mid_step=0 mid_step_time=1
.include $ROOT/benches/fixture.inc

Vin vin_source vmid_source pwl(0 0 1u {vdd/4})
Rin vin_source vin 1k

Xbias ibias pbias vdd 0 vfc_bias

* threshold control held near its settled value in place of the compensation loop
Vve ve_source 0 1.3
Rve ve_source ve 10k

* input select and code 14 through 1 kOhm from the rails
Rsel sel 0 1k
Rselb vdd selb 1k
Rt0 t0 0 1k
Rt0b vdd t0b 1k
Rt1 vdd t1 1k
Rt1b t1b 0 1k
Rt2 vdd t2 1k
Rt2b t2b 0 1k
Rt3 vdd t3 1k
Rt3b t3b 0 1k
Rt4 t4 0 1k
Rt4b vdd t4b 1k

Xcore vin vfs sel selb vmid tri ve fout t0 t0b t1 t1b t2 t2b t3 t3b t4 t4b ibias vdd 0 vfc_oscillator
Xshift fout fout_low vddl 0 vfc_shift_down
Xload fout_load fout_low vddl 0 sg13g2_buf_1

.control
save v(fout) v(tri)
tran 2n 18u 0 5n
meas tran first when v(fout)=1.5 rise=4
meas tran last when v(fout)=1.5 rise=10
let fs_freq_mhz = 6/(last - first)/1e6
echo "fs_freq_mhz = $&fs_freq_mhz"
.endc
.end
