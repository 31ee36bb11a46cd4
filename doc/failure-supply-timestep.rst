Time step too small on VDD
==========================

The CI run of commit a326959 stopped two benches with a time step too small, each naming VDD: low_input at ff_cold at 0.24 us into its main run (KLU, code 29, during the supply ramp), and jitter at ss_cold at 3.4 us into a code search run (Sparse). The CI run of commit 63038ed had stopped the loop bench at tt the same way at 8.4 us, and the crossing ss_bcs_cold at 7.3 us. Each stop followed a small change elsewhere (the solver, the mode flip-flop's reset), and single runs of the same decks before those changes had passed, so the stops came and went with the numerics rather than with the circuit's function.

VDD reaches the IP through the bench's 1 Ohm with no capacitance of its own beyond the devices', so every step of the switching current is a step of VDD. A copy of the failing low_input deck, run to 3 us, stopped at the same point as in CI. With 10 pF from VDD to VSS it ran through, as it did with Sparse, while trtol 7 in place of 2 did not help.

Fix: a 10 pF cap_cmim decouples VDD inside vfc_core, as an IP on a shared supply would have anyway.

The CI run of commit ed3ac59, with the decoupling, then stopped one of the 30 mismatch samples (tt, sample 29) the same way at 0.26 us, during the supply ramp. A 1.5 us copy of that sample failed with KLU and with Sparse alike, and without the decoupling it passed. It passed with ``rshunt=1e12`` (1 TOhm from every node to ground), with trap integration, and with a 1 ns step limit. Set in the whole configuration, ``rshunt=1e12`` carried 1.5 us copies of all 66 runs of that CI run through, but the full startup bench at sf_cold then stopped with a time step too small at 67.2 us, after DONE, where it had passed without it. The mismatch deck alone therefore sets ``rshunt=1e12``, which puts at most 3.6 pA into any node (1.6 pA into VD, a tenth of a millivolt of the slow mode's mean), and all 30 samples ran through with it (``signoff sim signoff/fenrampvfc.toml mismatch --corner tt``). Every other deck runs as in the CI run of ed3ac59. These stops are numerical, come and go with small changes anywhere in the circuit, and their root cause in the time-step control is not found.

Root cause
----------

The landing CI run of commit fc334df then stopped the model bench at sf_cold in the planted fault trim_bits_crossed, at 0.31 us into the whole circuit's half-scale run, again naming VDD, so the fault was not judged. A copy of that run's deck stopped at the same point every time in 3.6 s, which made it possible to look inside the iteration, with gdb on ngspice and a preload that traps the first invalid floating-point operation, and with a second preload that counts the Newton iterations of every time-point attempt (``tools/newton_count.c``, ``make newton-count``; a diagnostic, used by no bench):

- At the attempt after the last accepted point (VDD 0.93 V, the supplies still ramping), the Newton iteration did not converge. Its first iterates moved only the mode flip-flop's nodes (master, masterb, slave, the NOR and ``slow``), the latches half set while VDD, EN and DONE were still at intermediate levels; from the fifth iterate on they jumped by volts, then by tens and hundreds of volts.
- The kit's PSP model has no voltage limiting in its OSDI build, so nothing held those steps back. ngspice 45 allows up to 100 iterations a time point in a transient, and the iterate reached VDD at 841 V and VMID at 9,293 V before PSP took the logarithm of a negative number and the solution became NaN.
- When a time point does not converge, ngspice cuts the step but keeps the last iterate as the start of the next attempt, and the OSDI devices evaluate at that iterate rather than at a prediction from the accepted points. Every later attempt therefore started from NaN, failed, and cut the step until it fell below the minimum: "timestep too small", naming VDD, the first node in the convergence test.

Any attempt that runs out of its 100 iterations is therefore a stop waiting to happen: most recover, the one that reaches a NaN does not, and which one does moves with any small change, which is why the stops came and went. The counter found three places where attempts ran long, each on nodes that a large time step leaves without a firm diagonal in the Jacobian:

1. The mode flip-flop's latches while the supplies ramp, as above (a copy of the same deck with reltol 1.01e-4 ran through with attempts of 101 and 39 iterations there).
2. The nodes between the slow OTA's stacked 40 um units (``up1`` to ``up9``, ``down1`` to ``down9``): with a few tenths of a fF of junction each, a node floated whenever its stack carried no current, and its iterate went to -10 V (zero_return, ss_cold, code search at code 5, 85 iterations at 3.15 us, 2 ns after the preset's release).
3. The Schmitt trigger's reversal begun with a step of 8 to 20 ns, after DONE had stopped the startup bench's clock, at sf_cold: attempts of 101 iterations at 82.1 and 84.1 us, and, with the first fix alone, a stop at 70.2 us.

Fix:

1. About 40 fF (a 5 um by 5 um cap_cmim) on each of the six nodes of the flip-flop's two latches, in vfc_compensation, so that a latch regenerates over a few ns, not within one step. The flip-flop has half a period of SW, at least 0.5 us, to settle.
2. 5 fF of wire on each node between the stacked units, as the shifters carry, since the units are drawn apart and joined by wire.
3. A 5 ns step limit in the startup deck, as the fullscale, linearity, mismatch and model decks already had, in place of 20 ns.

Checks, each a single run with the counter preloaded (``signoff sim signoff/fenrampvfc.toml BENCH --corner CORNER``, schematic of vfc_compensation): the fault's model run at sf_cold ran through and caught the fault (model_fullscale +13.6 %, model_midscale +13.7 %), with no attempt of 20 or more iterations after the initial operating point in its whole-circuit deck, against 14 of 101 before; zero_return's code search at ss_cold, codes 0, 5, 6 and 31, none against one of 85; startup at sf_cold, 11 attempts of 10 or more and none of 20 with the 5 ns limit, against 383 and 6 (two of 101) at 20 ns, for 7 % more Newton iterations in all (340,408 against 316,595; the two runs' wall times, 406 and 421 s, were taken on a loaded machine and do not compare), all counted after the initial operating point; loop at ss_cold, fullscale at ff_cold, startup at ss_hot and ff_cold at 20 ns, and zero_return at ff_cold, none after the initial operating points; loop at tt and the 30 mismatch samples at tt, with the first fix alone, none. With the two circuit fixes the 30 mismatch samples also ran through without the 1 TOhm shunt, none of 20 or more (mean_offset 3 sigma 2.9 to 14.4 mV against 2.4 to 14.1 mV with it), so the mismatch deck no longer sets it. Startup at sf_cold read the same figures as on commit fc334df to the digits printed (DONE at 61.75 us, mean settled at 63.22 us, 1.0039 MHz).

Not counted after the fixes: jitter, linearity, low_input, the crossings, and zero_return at tt and ss_cold in full. The CI run of the change is the first whole judgement.

The CI run of commit f1efd57 (clean clone, empty HOME) then ran every bench at every corner and both planted faults through without a stop, and ended SIGNOFF PASS.
