Schmitt trigger reversal delay
==============================

The first cut of vfc_schmitt used M4 as a current source, forty units of W 0.5u L 1u mirrored from the inverting stage's diode. The schmitt_check bench read a reversal delay of 7 to 11 ns on the rising crossing and 12 to 19 ns on the falling crossing, on the full-scale ramp of 3.3 V/us. In the whole oscillator (fullscale bench, tt, code 14) the frequency was 0.919 MHz and the period carried about 14 ns of delay at each reversal, against 5 ns for the whole loop.

Node S, between M3 and M4, caused it. Away from a reversal no current flows through M3, so the current source pulls S to 0 V. Near the threshold S must rise by about 0.6 V before INV1's output can follow X, and only the small difference between M2's current and M4's set current is there to charge it. Making the devices wider did not help, because the capacitance grew with the current.

M4 now works in triode as the architecture intends, W 4u L 0.6u with ve near 1.3 V, a resistor of 1 to 5 kOhm. S then sits at I·R and recovers with a time constant near 0.1 ns. M2 and M3 are W 4u, which puts the threshold at VMID with ve between 1.24 and 1.33 V at every corner, where the triangle centre moves about 0.9 V per volt of ve. The inverting stage in vfc_compensation was resized to match (PMOS W 0.5u L 5u into an NMOS diode W 0.5u L 8u, gain 0.69), and the OTA tail was doubled to keep the loop crossover. After the change schmitt_check reads a 4.9 ns delay at tt. The fullscale bench at tt reads 0.946 MHz at code 14 and a td of 8.6 ns, which includes the op-amp's lag and about 2 ns from the hysteresis sitting 0.5% above VDD/2. That is still above the 5 ns budget, so the delay is not closed.
