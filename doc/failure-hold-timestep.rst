Time-step failures around the hold
==================================

With the hold's clamps in place the loop bench at tt (`signoff sim signoff/fenrampvfc.toml loop --corner tt`, schematic) stopped near 8 us with "Timestep too small" at node vdd, and an early zero_return run stopped the same way at 3.0 us. The cause was not isolated further than the runs below.

Copies of the cell without the clamps, or with 0.1 pF on the replica outputs, still stopped near 8 us. A copy without the whole hold, and one with 0.2 pF from each clamp gate to VSS, ran past that point. The cell now carries 0.2 pF (cap_cmim) on both clamp gates. A 50 fF cap passed a 10 us copy of the deck but not the full one, so any change here is judged on the full deck.
