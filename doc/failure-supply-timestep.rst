Time step too small on VDD
==========================

The CI run of commit a326959 stopped two benches with a time step too small, each naming VDD: low_input at ff_cold at 0.24 us into its main run (KLU, code 29, during the supply ramp), and jitter at ss_cold at 3.4 us into a code search run (Sparse). The CI run of commit 63038ed had stopped the loop bench at tt the same way at 8.4 us, and the crossing ss_bcs_cold at 7.3 us. Each stop followed a small change elsewhere (the solver, the mode flip-flop's reset), and single runs of the same decks before those changes had passed, so the stops came and went with the numerics rather than with the circuit's function.

VDD reaches the IP through the bench's 1 Ohm with no capacitance of its own beyond the devices', so every step of the switching current is a step of VDD. A copy of the failing low_input deck, run to 3 us, stopped at the same point as in CI. With 10 pF from VDD to VSS it ran through, as it did with Sparse, while trtol 7 in place of 2 did not help.

Fix: a 10 pF cap_cmim decouples VDD inside vfc_core, as an IP on a shared supply would have anyway.

The CI run of commit ed3ac59, with the decoupling, then stopped one of the 30 mismatch samples (tt, sample 29) the same way at 0.26 us, during the supply ramp. A 1.5 us copy of that sample failed with KLU and with Sparse alike, and without the decoupling it passed. It passed with ``rshunt=1e12`` (1 TOhm from every node to ground), with trap integration, and with a 1 ns step limit. Set in the whole configuration, ``rshunt=1e12`` carried 1.5 us copies of all 66 runs of that CI run through, but the full startup bench at sf_cold then stopped with a time step too small at 67.2 us, after DONE, where it had passed without it. The mismatch deck alone therefore sets ``rshunt=1e12``, which puts at most 3.6 pA into any node (1.6 pA into VD, a tenth of a millivolt of the slow mode's mean), and all 30 samples ran through with it (``signoff sim signoff/fenrampvfc.toml mismatch --corner tt``). Every other deck runs as in the CI run of ed3ac59. These stops are numerical, come and go with small changes anywhere in the circuit, and their root cause in the time-step control is not found.
