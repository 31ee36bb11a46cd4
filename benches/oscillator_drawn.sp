fenrampvfc drawn oscillator core: full-scale frequency at the corner's calibrated code
.include $ROOT/cells/vfc_bias.sp
.include $ROOT/cells/vfc_shift_down.sp

.param supply_start=0 mid_step=0 mid_step_time=1 code=0
.include $ROOT/benches/fixture.inc

Vin vin_source vmid_source pwl(0 0 1u {vdd/4})
Rin vin_source vin 1k

Xbias ibias pbias vdd 0 vfc_bias

* threshold control held near its settled value in place of the compensation loop
Vve ve_source 0 1.3
Rve ve_source ve 10k

* input select through 1 kOhm from the rails, and the trim code
Rsel sel 0 1k
Rselb vdd selb 1k
.include $ROOT/benches/code_levels.inc

Xcore vin vfs sel selb vmid tri ve fout_high sw t0 t0b t1 t1b t2 t2b t3 t3b t4 t4b ibias vdd 0 vfc_oscillator
Xshift fout_high fout vddl 0 vfc_shift_down
Xload fout_load fout vddl 0 sg13g2_buf_1

.control
save v(fout) v(vddl) v(vdd)
set search_bits = vt
set search_inverse = vtb
set search_rail = vdd
set run_step = 2n
set run_stop = 40u
set run_max = 5n
.include $ROOT/benches/code_search.inc
let final_from = time[length(time) - 1] + 1e-6
resume
let level = 0.5 * vecmax(v(vddl))
meas tran first when v(fout)=$&level rise=1 td=$&final_from
meas tran last when v(fout)=$&level rise=7 td=$&final_from
let fs_freq_mhz = 6/(last - first)/1e6
echo "fs_freq_mhz = $&fs_freq_mhz"
rusage all
.endc
.end
