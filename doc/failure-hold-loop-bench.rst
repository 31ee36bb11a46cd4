Hold in the way of the loop bench
=================================

With 0.2 pF on the clamp gates the loop bench at tt (`signoff sim signoff/fenrampvfc.toml loop --corner tt`, schematic) ran to its end but read an overshoot of 652%, a phase margin of 0 deg and a mean 31.8 mV below mid-rail before the step. The bench runs the fast mode at 10% input, where vd ripples by about ±0.25 V, and the limits of the hold (the first inverter near 0.53 VDD and 0.475 VDD) lie inside that ripple, so the clamps act on every period.

A cell with only the upper hold, its limit raised to 0.53 VDD (the inverter near 0.56 VDD), stopped near 8.2 us with a time-step failure in the same bench, and was not kept.

Fix: the hold now acts only once DONE is high, and the lower clamp is gone (see the note on the hold's gating).
