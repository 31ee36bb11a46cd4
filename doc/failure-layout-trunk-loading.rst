Wire load of the first core layout
==================================

The first layout of vfc_oscillator brought every net to its own Metal3 trunk at the left edge of the cell, so that the Schmitt trigger's inner nodes each ran over 100 um of Metal2 and Metal3. The extracted netlist gave N1 to N6 between 50 and 65 fF of wiring each, ten times the 5 fF estimates that the schematic had carried, and X 41 fF. The drawn core then read 0.957 MHz at code 14 and tt, against 1.007 MHz for the schematic in the same testbench (`signoff sim signoff/vfc_oscillator.toml oscillator_drawn --corner tt`, with and without `--schematic`). The longer reversal delay alone took the 4%, and at ss_hot it would have used up the three codes of trim range that remain below the calibrated code there.

A net that stays among the transistor rows now gets its trunk over those rows, near the middle of its pins, since they use no Metal3. Only ports and nets that reach the capacitor or op-amp rows keep a trunk at the edge. The Schmitt trigger's nodes now extract at 15 to 26 fF, and the drawn core reads 0.995 MHz at code 14 and tt.
