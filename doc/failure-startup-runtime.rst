Startup bench too slow, and a time-step failure at loose tolerance
==================================================================

The startup bench as first written ran the 32 MHz clock for all 140 us of the deck. A 12 us copy of it at tt took 150 s, about 12.5 s of CPU a simulated microsecond, so the whole deck would take about 30 minutes a corner where the architecture budgets 8. ngspice's statistics (``rusage all``) on 6 us copies showed where the time goes:

- With the clock source held at 0 the deck needed 2 879 accepted time points; with the clock running, 12 709. Each clock period costs about 55 time points: about 15 inside each 0.5 ns edge and the kit buffer's fast output edge, and about 10 after each edge, where ngspice restarts the step near 4 ps after the pulse source's breakpoint and doubles it back to the 5 ns limit.
- Each Newton iteration takes about 0.9 ms, almost all of it evaluating the PSP models of about 180 transistors; KLU in place of Sparse 1.3 saved nothing.
- A smooth clock source without breakpoints (tanh of a sine) traded the restarts for rejected steps and ran slower.

Looser tolerances would have helped (reltol 1e-3 halves the time points), but every setting tried other than ``method=gear reltol=1e-4`` stopped at a reversal of the triangle with "Timestep too small ... trouble with node vdd": reltol 1e-3, 5e-4 and 2e-4, chgtol 3e-14 and 1e-13, trap at 1e-4 and 1e-3, abstol 1e-10, rshunt, itl4 50 and newtrunc at 1e-3 (fullscale deck, tt). The failure goes away when either the Schmitt trigger or the integrator is fed from its own ideal supply, or when the 1 Ohm supply impedance is cut to 1 mOhm, but not with 10 pF of ideal decoupling on VDD. So it comes from the Schmitt trigger's switching current through the 1 Ohm supply reaching the integrator within one step; the Newton iteration on VDD then converges to a wrong point at loose tolerance. The project keeps reltol 1e-4.

Fix: the bench's clock now stops at 90 us, 10 us after the calibration-time limit (the logic needs CLK only until DONE), and the logic's bridges sense the CLK, EN and FOUT pins directly, each pin being driven by a kit buffer. The remaining cost is stated in the pending item startup_runtime. Not done: a separate supply branch for the Schmitt trigger's output stages, which would also cut the supply bounce that the integrator sees.

Result: the whole startup deck at tt took 1010 s (``signoff sim signoff/fenrampvfc.toml startup --corner tt``, schematic), and met fs_frequency (0.9993 MHz), calibration_time (62.5 us), mean_settling (20.3 us) and function_typical (-0.23 %FS).
