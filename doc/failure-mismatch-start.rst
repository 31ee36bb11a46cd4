Mismatch sample's start
=======================

The mismatch bench ran each sample for 60 us and read the held current over 56 to 60 us, because the slow path needs that long from power-up. Its 10 nA stacks of 40 um units come up about 20 us after the supplies, the fast mirrors fade over about 14 us after the change of mode, and the held current then settles with a time constant near 8 us. The 30 samples were a third of the sign-off's bench time. The deck also held VD 95 mV above VMID from t = 0, above supplies that were still at zero, and a sample whose thresholds moved its mean far from the slow mode's balance had its held current extrapolated over tens of millivolts (findings 36 and 37 of the design review).

All runs below are single runs at tt of the mismatch deck's variants, code 14, extracted core, no mismatch unless samples are named, with the estimate printed as mean_offset_mv. A 150 us run of the old deck reads 9.64 mV (held mean 10.52 mV, 77 pA), which is taken as the nominal's settled value. The old 60 us deck read 9.81 mV.

Failures on the way
-------------------

- The slow path's nodes (the filter and both stacks) driven to their settled levels through 10 kOhm and let go at 3 us: the oscillator's start leaves the mean 420 mV high for the first 3 us, and the filter, let go then, carried that kick for several of its 5 us time constants. The estimate read 7.4 mV at 23 us and 9.6 mV only at 58 us.
- Let go at 6 us, after the start, the same nodes still gave a dip of about 500 pA that took 30 us to recover. The filter carries the triangle's ripple, about 20 mV peak through 1 MOhm into 5 pF, so a node held through 10 kOhm ripples by several millivolts, and a release at an arbitrary phase leaves the filter off its mean by that much. Holding the filter through 100 Ohm alone did not help, since the release still fell at an arbitrary phase.
- Released at a reversal of the triangle, where the filter's ripple passes its mean, with the hold referred to the mid-rail source instead of the VMID pin, the held current settled within 0.1 mV by 35 us, but at 8.64 mV, a millivolt below the nominal value. The pin steps by about 10 mV at each reversal, and a hold referred to it carries those steps onto VD and the thresholds. The deck refers the hold to the pin, as before.
- The hold taken from the sample's own fast loop (VD started near the fast mode's balance, the fast loop run for 7 us, VD held at its period mean plus the nominal gap between the modes) sat 6 mV from the balance, since the fast loop's time constant is about 12 us, and the extrapolation over 88 nS read 8.72 mV. The held current does not fall linearly over several millivolts (about 80 nS over 9 mV against 88 nS over 1 mV at tt), so a hold far from the balance costs the estimate about a tenth of the distance.

Fix
---

The deck drives the slow path's filter (100 Ohm) and both stacks (10 kOhm each) to their settled levels without mismatch, with the supplies, from ``benches/slow_start.inc``. That file is written by ``make slow-start`` from a 150 us run of ``benches/slow_start.sp`` at tt. The mode switches at the first SW edge after DONE at 3 us, and the fast mirrors' fade node and tail gate are pulled to ground over 4.5 to 5 us, which the part does by itself over about 14 us. The hold starts 95 mV above the VMID pin and rises with the supplies. At 7 us and again at 11 us it is shifted by 1.05 times the distance from the sample's own mean over the last period to the nominal held mean (10.5 mV), so that every sample is held near the slow mode's balance. The mean takes about three periods to follow a shift, and a second shift at 9 us, read halfway through that, overshot: samples 1 and 2 were held 2.0 and 4.5 mV above the target, and the filter's start, taken at the target, then relaxed until after 43 us. The slow path's nodes are let go at the next reversal, and the held current is read over 36 to 40 us.

The nominal reads 9.73 mV against 9.64 mV from the 150 us hold, with a hold distance of -0.85 mV and 82,492 Newton iterations against 123,645 for the 60 us deck. Samples 1 and 2 read 9.99 and 10.23 mV with hold distances of -0.66 and -0.51 mV. Held without the shift (hold distances +7.0 and +14.6 mV) they read 9.62 and 9.72 mV, and held 2.5 and 4.6 mV above their balance (the shift at 9 us) 10.06 and 10.44 mV, so a line through each sample's readings puts its value at zero distance near 9.94 and 10.27 mV. The old 60 us deck read these samples at 10.07 and 10.26 mV. Without the shift a run of 16 samples at ss_cold spread the hold distance from -19 to +27 mV, and one at ff_cold from -22 to +36 mV (vd_offset 0.143 and 0.243 V, the old hold, outside CI).

At another corner the deck takes that corner's vd_offset and mean_target (``--at``), from the fullscale bench there. The filter and stacks still start at tt's levels, and the shift's slope and times are tt's. Run once outside CI with 16 samples at each corner (``signoff sim signoff/fenrampvfc.toml mismatch --corner CORNER --samples 16 --at vd_offset=V --at mean_target=M``, commit 89038a7): every start converged; at ff_cold (0.2434 V, 9.82 mV) the samples were held from 2.6 mV above to 8.6 mV below their estimates, which read 7.9 to 16.0 mV (sigma 2.0 mV); at ss_cold (0.143 V, 6.98 mV) the first shift read the mean while the oscillator was still starting, the holds ended 11 to 18 mV above the estimates, which read 2.8 to 9.9 mV (sigma 1.8 mV). In CI at tt the 30 samples were held within -4.4 to +2.9 mV of their estimates.
