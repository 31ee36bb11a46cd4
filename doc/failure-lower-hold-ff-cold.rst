Lower hold engaged at the operating point at ff_cold
====================================================

In the low_input bench at ff_cold (`signoff sim signoff/fenrampvfc.toml low_input --corner ff_cold`, schematic) the best-fit INL read 3.18 %FS. The 100% point read 1134.9 kHz against 1155 kHz just before DONE, because vd ran from 1.815 V up to 2.26 V within 5 us of the change to the slow mode, until the upper hold caught it.

The compensation cell alone at ff_cold, with the slow tail off and vd held at 1.815 V (its level before DONE), took 251 uA from the source: the lower replica's output sat at 0.66 V, so its second stage had turned the lower clamp fully on. The lower limit (7/15 VDD, and the replica about 0.07 V below the first inverter) lies too close to the balance at this corner, and in the fast mode the clamp, not the OTA, set vd. When the fast current faded, the clamp's regulation was lost and vd ran.

Fix: the hold now acts only once DONE is high, and the lower clamp is gone (see the note on the hold's gating).
