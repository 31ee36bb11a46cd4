Frequency after a return from zero input
========================================

With the hold in place the oscillator restarts within one ramp after 200 us at zero input, but the frequency 20 us after the return to half scale misses its settled value by far more than 0.5%. The zero_return bench (`signoff sim signoff/fenrampvfc.toml zero_return --corner tt`, schematic) read +2.05% at tt, with the first edge 0.83 us after the return. At ss_cold and ff_cold it read +3.06% and +2.45% with the hold's first sizing.

During the zero input the loop drives vd onto one of the two holds. The first SW edge after the return selects the slow mode, and the fading fast current brings vd only about 0.1 V back, to 1.65 V at tt against a balance near 1.74 V. The slow loop then needs milliseconds for the rest. The frequency does not follow the triangle's mean so much as the loop delay, which changes with ve through M4: the runs give about 20% of frequency per volt of vd, so 0.5% needs vd within about 25 mV of its balance.

This is not fixed yet. A hold event could bring back the fast mode for a fixed number of SW edges after the return, so that the fast loop settles vd before the slow mode resumes; the fast loop's time constant near 12 us still asks for a hold within about 0.1 V of the balance for 0.5% at 20 us. A first inverter whose delay depends less on ve would ease both.
