Startup bench too slow, and time-step failures at Schmitt reversals
====================================================================

The startup bench as first written ran the 32 MHz clock for all 140 us of the deck. A 12 us copy of it at tt took 150 s, about 12.5 s of CPU a simulated microsecond, so the whole deck would take about 30 minutes a corner where the architecture budgets 8. ngspice's statistics (``rusage all``) on 6 us copies showed where the time goes:

- With the clock source held at 0 the deck needed 2 879 accepted time points; with the clock running, 12 709. Each clock period costs about 55 time points: about 15 inside each 0.5 ns edge and the kit buffer's fast output edge, and about 10 after each edge, where ngspice restarts the step near 4 ps after the pulse source's breakpoint and doubles it back to the 5 ns limit.
- Each Newton iteration takes about 0.9 ms, almost all of it evaluating the PSP models of about 180 transistors; KLU in place of Sparse 1.3 saved nothing.
- A smooth clock source without breakpoints (tanh of a sine) traded the restarts for rejected steps and ran slower.

Looser tolerances would have helped (reltol 1e-3 halves the time points), but every setting tried other than ``method=gear reltol=1e-4`` stopped at a reversal of the triangle with "Timestep too small ... trouble with node vdd": reltol 1e-3, 5e-4 and 2e-4, chgtol 3e-14 and 1e-13, trap at 1e-4 and 1e-3, abstol 1e-10, rshunt, itl4 50 and newtrunc at 1e-3 (fullscale deck, tt). Feeding the Schmitt trigger, the integrator or the ramp from an ideal supply of its own, or cutting the 1 Ohm supply impedance to 1 mOhm, let single 40 us runs finish, but so did other small changes, and 10 pF of ideal decoupling on VDD did not; those runs do not single out a cause.

The first whole sign-off run at reltol 1e-4 then stopped the same way at three places: the startup deck at ss_cold (125 us), the fullscale deck at ff_cold (18.4 us) and the loop deck at four corners. In each stopped run the last accepted steps were at the deck's step limit (5 ns, or 20 ns in the loop deck) while the first inverter of the Schmitt trigger was entering its high-gain region; no smaller step was accepted after that. A shorter step there cured every case tried: reltol 1e-3 at tt with a 1 ns limit, fullscale at ff_cold with a 2 ns limit or trtol 2 (141 s against 71 s for a whole deck at tt), the loop deck at ff_cold with a 5 ns limit, trtol 2 or trtol 1. The project sets trtol 2 for every deck. The startup deck's XSPICE devices set trtol from xtrtol (7), so that deck limits its step to 2 ns instead; on a 3 us copy this added 10% to the time points.

The coarse steps had also distorted a figure that did finish: the loop deck at ss_hot read 31.9% overshoot (phase margin 37.5 deg) at trtol 7 and a 20 ns limit, and no overshoot (75.3 deg) at trtol 2 with the same circuit (signoff sim loop at ss_hot and tt, schematic). An OTA tail of 4, 5, 6 and 7 um instead of 8 um, tried against the false overshoot, read no overshoot too and settled the fullscale mean more slowly (-18.8 mV and -1.8 mV over 30 to 40 us at 4 and 7 um, against -0.3 mV at 8 um), so the tail stays at 8 um.

Fix: the bench's clock now stops at 90 us, 10 us after the calibration-time limit (the logic needs CLK only until DONE), and the logic's bridges sense the CLK, EN and FOUT pins directly, each pin being driven by a kit buffer. The remaining cost is stated in the pending item startup_runtime. Not done: a separate supply branch for the Schmitt trigger's output stages, which would also cut the supply bounce that the integrator sees.

Result: the whole startup deck at tt took 1010 s (``signoff sim signoff/fenrampvfc.toml startup --corner tt``, schematic), and met fs_frequency (0.9993 MHz), calibration_time (62.5 us), mean_settling (20.3 us) and function_typical (-0.23 %FS).
