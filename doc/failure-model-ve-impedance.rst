Model blocks fed VE from a stiff source
=======================================

The first block deck of the model bench held VE at a fixed voltage through 10 kOhm. The model built from it read 0.84% low at full scale and 0.49% low at half scale against the whole circuit at tt, and 0.87% and 0.53% low at ss_cold (``signoff sim signoff/fenrampvfc.toml model --corner tt``, extracted core).

In the whole circuit VE comes from the compensation's inverting stage, whose output resistance is about 200 kOhm at tt. With the 2 pF bypass inside vfc_schmitt that gives a time constant near 0.4 us. M4 steps VE by about 14 mV at each reversal, so VE sits higher on the rising ramp and lower on the falling one, and both thresholds move inward by some 8 mV for the whole ramp. Through 10 kOhm the same step decayed in 20 ns. The reversal delays fitted from the turning points then came out at 5.3 ns (up) and 2.7 ns (down), against about 4.2 ns and 0.3 ns on the whole circuit's triangle.

The compensation deck now measures the stage's output resistance with a 1 uA step into VE, and the oscillator deck feeds VE through that resistance from a source that is not ramped, so that the node starts at its value. Loading the oscillator with the whole compensation cell, tried first, moved the full-scale frequency by under 0.01% and tripled the deck's run time. With the stage's resistance the model reads within 0.1% of the whole circuit at tt on the same transistor runs.
