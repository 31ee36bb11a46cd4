low_input: transfer from 100 % down to 1 % of full scale after calibration, code 14
.include $ROOT/cells/vfc_core.sp
.include $ROOT/benches/drive.inc

.param supply_start=0 mid_step=0 mid_step_time=1
.include $ROOT/benches/fixture.inc

* input steps, each held for (n + 1) * 1.3 periods at 1 MHz full scale: n whole periods are measured
* (n = 3, and n = 1 at 2.5 and 1 %), and 1.3 leaves room for code 14 running 25 % slow at a corner
* and for the reading's offset at the lowest inputs
.param unit={vdd/4}
Vin vin_source vmid_source pwl(0 0 1u {unit}
+ 56u {unit} 56.1u {0.75*unit}
+ 63u {0.75*unit} 63.1u {0.5*unit}
+ 74u {0.5*unit} 74.1u {0.25*unit}
+ 95u {0.25*unit} 95.1u {0.1*unit}
+ 147u {0.1*unit} 147.1u {0.05*unit}
+ 251u {0.05*unit} 251.1u {0.025*unit}
+ 361u {0.025*unit} 361.1u {0.01*unit})
Rin vin_source vin 1k

* done at 50 us, once the fast loop has settled at full scale
Xdrive trim0 trim1 trim2 trim3 trim4 sel en done vddl 0 vfc_drive code=14 finish=50u
Xcore vin vfs vmid ibias en done sel trim0 trim1 trim2 trim3 trim4 fout vddl vdd 0 vfc_core
Xload fout_load fout vddl 0 sg13g2_buf_1

.control
save v(xcore.fout_h) v(xcore.ve) v(vdd) v(xcore.xcompensation.vd)
tran 5n 661u 0 20n
wrdata low_input.txt v(xcore.fout_h) v(xcore.ve) v(vdd) v(xcore.xcompensation.vd)
rusage all
.endc
.end
