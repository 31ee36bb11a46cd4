Kickback on the threshold control ve
====================================

Early schmitt_check runs at tt showed the full-scale ramp crossing about 8 mV of ve lower on the rising crossing than on the falling one, and a falling delay near 37 ns. Node S follows X through M3 on every ramp and moves M4's gate through its gate-drain capacitance, and with M4 starved the threshold moves by about 5 mV per mV of ve.

The fix is a 2 pF cap_cmim from ve to VSS inside vfc_schmitt, next to M4. With it, ve stays within 1 mV over a period, and the falling delay in the same bench dropped to 20 ns.
