Startup bench past half of its time-out
=======================================

The startup bench of the first cut took 1026 to 1506 s a corner where it was built and ran into its 30-minute time-out on a second machine of the same kind, so five rows had no figure. ngspice's statistics (``rusage all``) on 6 to 25 us copies of the deck, at tt, showed where the time went:

- The kit buffer on CLK doubled the Newton iterations (61,715 against 30,259 on a 6 us copy).
- The pulse source's breakpoints, four a clock period, cost about 22 time points a period even with the clock gated off, because ngspice restarts its step after each breakpoint. A copy with the clock gated by DONE but the source still running read 1,159 time points a microsecond after DONE, against 442 once the source stopped.
- A 5 fF capacitor on the CLK pin behind its 50 Ohm source cost a quarter of the clock's time points in truncation-error control (35,306 against 28,268 iterations on an 8 us copy) for a 0.25 ps time constant.
- Each reversal of the triangle costs about 170 time points, most of them within 10 ns of the SW edge; the deck's 2 ns step limit added about 240 points a microsecond between reversals.
- Magic's netlist of the drawn core has every finger as a transistor of its own, three times the schematic's MOS count, which slowed the fullscale deck from 106 s to 219 s of main run.

Tried and dropped: a smooth clock from a behavioural source with no breakpoints (73,235 against 41,628 iterations on an 8 us copy, from rejected steps at its corners), and a digital oscillator through a DAC bridge (46,382 against 35,306), which sets breakpoints of its own. With the clock held, a time step left free read more iterations than a 10 ns limit (97,567 against 78,441 on a 25 us copy), because long steps ran into the reversals and were rejected.

Fix: CLK is sensed at the pin through its 50 Ohm source, with no kit buffer and no capacitor. DONE gates the pulse at its own edge, and the deck then stops the pulse source with ``stop when``, ``alter`` and ``resume``. The windows move up to DONE (full scale 82 to 92 us, half scale from 92 us, mid-scale 95 to 105 us). The step limit is 20 ns, with trtol 2 for the deck's XSPICE devices (``set xtrtol=2``) as for every other deck, and reltol 2e-4 in this deck alone, which moved fs_freq_mhz by 0.003% and td_ns by 0.08% against 1e-4 on a copy of this deck at tt with the schematic core. The drawn core is simulated from Magic's netlist with its parallel fingers merged into one device with a multiplier (``layout/merge_fingers.py``), which the kit's models scale exactly, mismatch included.

Result: 493 s at tt and 711 s at ff_cold with eight simulations sharing the machine, before the CLK capacitor was dropped, and 475 s at tt after it with the slow-mode compensation cell, some 70 MOSFETs larger (``signoff sim signoff/fenrampvfc.toml startup --corner tt`` and ``--corner ff_cold``, extracted core). The 8-minute budget is still missed at the slower corners, and the remaining cost is listed as startup_runtime; the README gives the times of the CI run.
