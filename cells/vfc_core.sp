* vfc_core
.subckt vfc_core vin vfs vmid ibias en done sel trim0 trim1 trim2 trim3 trim4 fout vddl vdd vss

Xbias ibias pbias vdd vss vfc_bias

* logic to 3.3 V
Xshift_sel sel sel_h sel_hb vddl vdd vss vfc_shift_up
Xshift_en en en_h preset vddl vdd vss vfc_shift_up
Xshift_done done done_h done_hb vddl vdd vss vfc_shift_up
Xshift_t0 trim0 t0 t0b vddl vdd vss vfc_shift_up
Xshift_t1 trim1 t1 t1b vddl vdd vss vfc_shift_up
Xshift_t2 trim2 t2 t2b vddl vdd vss vfc_shift_up
Xshift_t3 trim3 t3 t3b vddl vdd vss vfc_shift_up
Xshift_t4 trim4 t4 t4b vddl vdd vss vfc_shift_up

* oscillator
Xoscillator vin vfs sel_h sel_hb vmid tri ve fout_h sw t0 t0b t1 t1b t2 t2b t3 t3b t4 t4b ibias vdd vss vfc_oscillator
Xcompensation tri vmid ve sw done_h preset ibias pbias vdd vss vfc_compensation

Xshift_out fout_h fout vddl vss vfc_shift_down

Cw3 ve vss 10f
Cw4 fout_h vss 10f
Cw5 preset vss 10f

* supply decoupling
* 10 pF keeps VDD from stepping with each reversal's current behind the supply's 1 Ohm; without it
* ngspice stopped with a time step too small on VDD at some corners
XCdecap vdd vss cap_cmim w=81.6u l=81.6u
.ends vfc_core
