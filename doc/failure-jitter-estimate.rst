Jitter estimate over one ramp
=============================

The cycle-jitter row is estimated from ``.noise`` through the ramp slope (the jitter bench). The estimate treated a full-scale period as one ramp between two crossings: it weighted the held integrator's output noise by its change over one period, 4 sin²(π f T), 2 on average, and added node X's threshold noise at two crossings, √2 times its rms. The plan gives the same method (fenrampvfc architecture, Timing and error budgets, on jitter).

Cause: a period between like edges holds two ramps and three reversals, and each ramp starts where the last reversal left it. With v(t) the held integrator's output noise, n0, n1 and n2 the threshold noise referred to the triangle at the three reversals, ΔV the hysteresis and s the slope,

.. code-block:: text

   P = [2 ΔV + v(t0) - 2 v(t0 + T/2) + v(t0 + T) + 2 n1 - n0 - n2] / s

so v's density takes the weight of a second difference at T/2, 16 sin⁴(π f T/2), 6 on average, and independent threshold noise enters as √6 times its rms. The two ramp weightings agree for white current into C1, a random walk, which was the only case that the unit test of ``held_ramp_rms`` checked; the test of ``cycle_jitter`` checked the formula against itself. They differ threefold in variance for the flat part of the triangle's noise, the op-amp's voltage noise through the noise gain.

The fault was found by analysis of the formula and filed as an issue, with its own estimate of 294 ps at tt and 342 ps at ss_hot from other spectra (the integrator held by a resistor, the first inverter alone at its threshold). Those spectra were not run here.

Tests first: known answers that the old code got wrong, run against it with ``python3 -m pytest tests/test_measure.py tests/test_post.py``. Flat held-ramp noise of density S up to B far above 1/T expects √(6·S·B) and read 4.48 against 7.75 mV; flat noise up to 2.5/T expects the closed-form integral of the weight, 6 B − 8 sin(π B T)/(π T) + sin(2π B T)/(π T) times S, and read 0.224 against 0.353 mV; independent threshold noise σ expects √6·σ/s and read 171 against 297 ps, and 20,000 periods built from independent thresholds gave a spread of 296 ps; the post's known jitter case read 83.9 against 123.7 ps. Six tests failed, and the random-walk case passed.

Fix: ``held_ramp_rms`` weights by 16 sin⁴(π f T/2), exact up to f T = 4, a zero of the weight, and 6 above it, and ``cycle_jitter`` takes √6 times node X's noise (commit 49e0b5e). ``charge_window_rms``, the same measurement from a current into a capacitor, which no bench calls, kept the one-period weight until it was made to go through ``held_ramp_rms``, so that the weight is written once. No circuit or deck changed. The threshold term is the bound for noise independent from one reversal to the next and alike at both thresholds. Weighting node X's own noise, taken as stationary, by the same second difference gives within 0.03 % of the bound at every corner, since under 0.6 % of its power lies below 1 MHz (computed from the spectra of the runs below).

Runs after the fix, ``signoff sim signoff/fenrampvfc.toml jitter --corner CORNER`` on commit 49e0b5e (extracted op-amp with the ramp, trim array and Schmitt trigger from their schematics in the noise analyses, the extracted core in the code search):

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Held ramp, mV
     - Node X at TRI, mV
     - jitter_ps
     - Before the fix (CI run of commit 89038a7)
   * - tt
     - 15
     - 0.848
     - 0.332
     - 355.9
     - 213.2
   * - ss_hot
     - 3
     - 0.923
     - 0.363
     - 427.3
     - 258.8
   * - ss_cold
     - 5
     - 0.737
     - 0.294
     - 343.3
     - 206.5
   * - ff_cold
     - 29
     - 0.788
     - 0.304
     - 301.2
     - 179.3
   * - sf_cold
     - 15
     - 0.791
     - 0.312
     - 366.5
     - 218.7

At the crossings (``make -j4 -k`` of the four jitter logs of ``make crossings``, benches/crossings.toml, same commit) the estimate reads 426.1 ps at ff_hot, 425.5 at ss_bcs_hot, 356.8 at ss_bcs_cold and 273.4 at ff_wcs_cold. The worst, 427 ps at ss_hot, leaves 15 % to the limit of 500 ps. Moving the sweep start from 100 Hz to 10 kHz now moves the estimate by under 0.002 % (0.31 to 0.49 % over the corners before), since the second difference falls as f⁴ at low frequency.
