Model hung below the least input that drives a ramp
===================================================

The logic testbench ran without end at 0.1% of full scale with the tt parameter set (``tb/vfc_logic_tb.sv`` with ``+input=0.001``). The fitted rising-ramp offset at tt is -0.80 mV, so below about 0.2% of full scale the rising drive is zero or negative and the model's ramp slope is zero. The model then waited for the input to rise above zero, which it already was, and its loop spun without simulated time moving on.

Fix: the model computes the least input fraction that drives the ramp in hand and waits for the input to rise above that. The same case now ends at 81 us, with the oscillator held still as the transistors would hold it.
