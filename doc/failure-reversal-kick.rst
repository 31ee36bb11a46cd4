VMID kick at the reversal with the phase lead
=============================================

With the phase-lead capacitor Cs across R5 the fullscale bench on the extracted core read a loop delay of 4.2 to 5.1 ns at the calibrated codes, but X no longer stayed clear of INV1's trip point after each reversal. A scratch testbench that saves X next to a self-biased replica of INV1 on the live VE (ss_cold, code 5) showed X 10 mV past the trip point 1 ns before the SW falling edge, then 3.2 mV back below it for 0.09 ns. N1, SW and Q still switched once per reversal, because INV1 is far too slow to follow so short a dip.

The SW edge puts M1's gate charge into VMID, which dipped by 150 mV (260 mV at tt) through the 500 Ohm reference source. The off units of the trim array hang from VMID, so the dip reaches TRI, and Cs now carries TRI to X in full at the edge. Before Cs, X received two thirds of it through R5 and its own RC, and kept 10 mV of margin. Cs also slows the rise of X after the Q step to the pole of about 7 ns, so Q could not carry X clear within the first 0.1 ns.

VMID is now decoupled inside the IP by a 2.5 pF cap_cmim (70u by 24u) to VSS in a row of its own above the ramp switch. In the same testbench the dip falls to 27 mV and X keeps at least 6.5 mV of margin on either reversal, and the loop delay drops by a further 0.2 ns because the kick had also delayed TRI's turn.
