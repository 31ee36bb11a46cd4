* calibration logic as a Verilator build inside d_cosim; a kit buffer drives every output pin, and the input bridges sense the pins
.subckt vfc_logic clk en fout trim0 trim1 trim2 trim3 trim4 sel done vddl vss

* analog to digital
* the bridges only sense: a kit buffer drives each sensed pin (the bench's for CLK and EN, the IP's output stage for FOUT)
Aadc [clk en fout] [clk_d en_d fout_d] logic_adc
.model logic_adc adc_bridge in_low={0.5*vddl} in_high={0.5*vddl} rise_delay=20p fall_delay=20p

* calibration logic
Acal [clk_d en_d fout_d] [trim4_d trim3_d trim2_d trim1_d trim0_d sel_d done_d] logic_cosim
.model logic_cosim d_cosim simulation="$ROOT/build/cosim/vfc_calibration_cosim.so" delay=100p

* digital to analog
Adac [trim4_d trim3_d trim2_d trim1_d trim0_d sel_d done_d]
+ [trim4_a trim3_a trim2_a trim1_a trim0_a sel_a done_a] logic_dac
.model logic_dac dac_bridge out_low=0 out_high={vddl} out_undef={0.5*vddl} t_rise=200p t_fall=200p

* output buffers
Xbuf_trim0 trim0 trim0_a vddl vss sg13g2_buf_1
Xbuf_trim1 trim1 trim1_a vddl vss sg13g2_buf_1
Xbuf_trim2 trim2 trim2_a vddl vss sg13g2_buf_1
Xbuf_trim3 trim3 trim3_a vddl vss sg13g2_buf_1
Xbuf_trim4 trim4 trim4_a vddl vss sg13g2_buf_1
Xbuf_sel sel sel_a vddl vss sg13g2_buf_1
Xbuf_done done done_a vddl vss sg13g2_buf_1
.ends vfc_logic
