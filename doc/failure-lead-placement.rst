Placement of the phase-lead capacitor
=====================================

The phase-lead capacitor Cs (cap_cmim 18.4u square, from X to TRI) was first drawn in the capacitor row beside the fixed part of C1 and the VE bypass. That row then became the widest in the core, which grew from 79.0 to 102.6 um wide (area 66204 to 80741 um2). Since the capacitor's Metal3 stubs make its row one that a local trunk cannot cross, X also lost its trunk over the Schmitt trigger and got one at the left edge, next to the VE trunk, with its channel track running beside the VE track. Magic's extraction (``make extracted``) gave X 60 fF of wiring, 23.5 fF of it to VE. Each reversal moves X by about a third of VDD, and that coupling would step VE by about 13 mV against its 2 pF bypass, in step with the reversals.

Cs now stands in the resistor row, to the right of R5/R6, where the row had room. Its plate connections come down to Metal1 and run to the channels on Metal1 stubs, so the row stays open to Metal3 trunks and X keeps its local trunk. The core is 79.0 um wide again (66731 um2), X extracts at 33 fF (25 fF before Cs), and its coupling to VE is below 1 fF. DRC and LVS pass (``signoff run signoff/vfc_oscillator.toml --only drc,lvs``).
