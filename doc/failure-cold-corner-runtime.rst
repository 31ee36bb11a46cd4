Cold corners two to three times slower
======================================

After the slow-mode compensation cell went in, every bench ran two to three times longer at ss_cold, ff_cold and sf_cold than at tt (startup 1471 to 1616 s against 620 s, fullscale 1033 to 1200 s against 538 s in one CI run). The Newton iterations and time points were not the cause: on a 12 us copy of the fullscale deck at code 14 (DONE at 20 us, so the fast mode throughout, extracted core), ss_cold took fewer of both than tt (26,848 against 31,083 iterations), but ngspice's statistics put 56.4 s of its 101.8 s into the matrix factorisation, against 7.8 s of 52.7 s at tt. The load time was the same at both corners. With the compensation cell of the first cut in place of the new one, the same copy factored in 16.8 s, so the new cell's devices, many of them held off or at nA, left the matrix in a state that Sparse 1.3 factors slowly at -40 C. The reorder time stayed near 0.05 s, so the cost lies in the factorisation itself rather than in repivoting.

Fix: every deck runs with KLU (``klu`` in the configuration's options). On the same copy at ss_cold the factorisation took 2.8 s and the run 34.2 s against 92.9 s, with the same 26,848 iterations, and at tt 38.9 s against 52.7 s. The jitter deck takes Sparse for its noise analyses alone (``option sparse`` after its last reset), because KLU breaks ``.noise``, while its code search runs with KLU. The model bench's compensation deck keeps Sparse too, since it stopped with a time step too small under KLU at tt and ss_cold where DONE and the SW pulses start together. The figures did not move: the startup bench at ss_cold read fs_freq_mhz 1.0124 and trim_code 5 with KLU, as in the CI run of commit 7e2869a, and done_us 65.84, and took 7 min 51 s with three other simulations on the machine (``signoff sim signoff/fenrampvfc.toml startup --corner ss_cold``, extracted core); opamp at tt read 64.018 deg as before.
