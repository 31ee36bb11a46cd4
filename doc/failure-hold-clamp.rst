Hold clamp too weak at ss_cold
==============================

The first hold drove vd through a PMOS of W/L 0.5u/2.5u from the replica's second stage. In the zero_return bench at ss_cold (`signoff sim signoff/fenrampvfc.toml zero_return --corner ss_cold`, schematic) vd rested at 1.94 V with ve at 0.94 V, and the upper triangle threshold reached 2.80 V, 0.20 V outside the op-amp's swing at 3.0 V.

The replica had switched well before that point. The clamp, with its gate at ground, its source at vd and its well at VDD, could sink the fast OTA's 2 uA only once vd had risen far enough to give it the overdrive, which at slow and cold took some 0.3 V of vd past the limit.

Both clamps are now W/L 2u at the rated length. In the same run vd rested at 1.60 V, both thresholds stayed 0.23 V inside the swing, and the first edge came 1.0 us after the return.
