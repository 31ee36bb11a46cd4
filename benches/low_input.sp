low_input: transfer from 100 % down to 1 % of full scale, then the restart after 200 us at zero input, at the corner's calibrated code
.include $ROOT/cells/vfc_core.sp
.include $ROOT/benches/drive.inc

.param supply_start=0 mid_step=0 mid_step_time=1 code=0
.include $ROOT/benches/fixture.inc

* input steps, each held for (n + 1) * 1.3 periods at 1 MHz full scale: n whole periods are measured
* (n = 3, and n = 1 at 2.5 and 1 %), and 1.3 leaves room for a corner running slow
* and for the reading's offset at the lowest inputs; the code search runs at full scale until about 30 us
* half scale from 651 us, its settled frequency in the slow mode over 661 to 676 us
* done low at 676 us, so the fast mode from the next sw edge, which settles by 716 us
* zero input from the first down ramp after 716 us (vzero, below): the fast loop drives vd past the
* hold's limit, and the hold, which acts while done is high, brings vd back onto the limit when done
* rises at 776 us; half scale again at 976 us
.param unit={vdd/4}
Vin vin_source vmid_source pwl(0 0 1u {unit}
+ 46u {unit} 46.1u {0.75*unit}
+ 53u {0.75*unit} 53.1u {0.5*unit}
+ 64u {0.5*unit} 64.1u {0.25*unit}
+ 85u {0.25*unit} 85.1u {0.1*unit}
+ 137u {0.1*unit} 137.1u {0.05*unit}
+ 241u {0.05*unit} 241.1u {0.025*unit}
+ 351u {0.025*unit} 351.1u {0.01*unit}
+ 651u {0.01*unit} 651.1u {0.5*unit}
+ 976u {0.5*unit} 976.1u {unit})
Vzero vin_zero vin_source 0
Rin vin_zero vin 1k

* done at 40 us, once the fast loop has settled from its preset at every corner
* lowering done with en high is a bench step: it returns the loop to the fast mode without a preset of C2
Xdrive trim0 trim1 trim2 trim3 trim4 sel en done vddl 0 vfc_drive code={code} finish=40u done_low=676u done_high=776u
Xcore vin vfs vmid ibias en done sel trim0 trim1 trim2 trim3 trim4 fout vddl vdd 0 vfc_core
Xload fout_load fout vddl 0 sg13g2_buf_1

.control
save v(xcore.fout_h) v(xcore.tri) v(xcore.ve) v(vdd) v(xcore.xcompensation.vd) v(xcore.xcompensation.slow) v(fout) v(vddl)
+ v(vin_source) v(vmid_source)
set search_bits = v.xdrive.vbit
set search_rail = vddl
set run_step = 5n
set run_stop = 1013u
set run_max = 20n
.include $ROOT/benches/code_search.inc

* zero input where the first down ramp after 716 us passes 0.55 VDD
* the input's step then leaves the triangle about 0.05 VDD below VMID, where the fast loop drives vd up
* past the hold's limit; a step at a fixed time lands anywhere in the period, and a triangle left above
* VMID sends vd to ground instead, where the hold does not act
let zero_rail = v(vdd)[length(time) - 1]
let zero_edge = 0.5 * zero_rail
let zero_level = 0.55 * zero_rail
stop when time > 716u when v(xcore.fout_h) < $&zero_edge
resume
delete all
stop when v(xcore.fout_h) > $&zero_edge when v(xcore.tri) < $&zero_level
resume
delete all
let zero_start_us = 1e6 * time[length(time) - 1]
echo "zero_start_us = $&zero_start_us"
let zero_value = v(vmid_source)[length(time) - 1] - v(vin_source)[length(time) - 1]
alter vzero dc = $&zero_value
resume
rusage all

* no data unless the zero input began within the period after 716 us
if zero_start_us < 720
  wrdata low_input.txt v(xcore.fout_h) v(xcore.tri) v(xcore.ve) v(vdd) v(xcore.xcompensation.vd) v(xcore.xcompensation.slow)
else
  echo "no zero input: the triangle did not pass 0.55 VDD on a down ramp within 4 us of 716 us"
end
.endc
.end
