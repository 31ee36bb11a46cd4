Mode flip-flop left unset by the preset
=======================================

The loop testbench stopped with a time step too small at 7.3 us at the crossing ss_bcs_cold (``signoff sim benches/crossings.toml loop --corner ss_bcs_cold``, extracted core), with KLU and with Sparse alike. Its waveform showed the compensation loop in the slow mode from EN until the first rising SW edge at 7.16 us, although DONE stays low in that testbench. That edge sampled DONE and switched the loop abruptly back to the fast mode, a transition that the design never makes otherwise, and the fast path's turn-on 0.14 us later stopped the simulation.

The preset was meant to clear the mode flip-flop through the NOR that gives ``slow``, which holds the slave at 1 while SW is low. At power-up SW stayed high through the whole preset, so the slave followed the master, and the master, which opens only while SW is low, kept whatever state it powered up in. A master left at 1 put the loop into the slow mode.

Fix: the master's inverter became a NAND with the inverted preset, so that the master's output is 1 during the preset whatever SW does, and the slave then holds 1 on either phase. With it the loop testbench at ss_bcs_cold reads 74.4 deg and 0.04% overshoot.
