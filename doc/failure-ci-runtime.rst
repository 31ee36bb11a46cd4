CI run time
===========

The CI run of commit f1efd57 took 59 minutes against an aim of 30, and that of commit aca7c5b 51 minutes. Summed over the corners, mismatch took 5,739 CPU seconds (30 samples of 60 us), jitter 2,330, startup 2,029, linearity 1,790, zero_return 1,512, low_input 1,482, fullscale 1,338 and loop 1,022, and the signoff spec phase 2,498 s of wall time. With the changes below and the slow mode's held balance, the CI run of commit a3a650a took 60.5 minutes, and that of commit e2f481c, the same benches with nothing else on the machine, 68 minutes: mismatch 7,142 s of wall time summed over its samples, startup 4,187 (869 at ss_cold), fullscale 3,394 (734 at ff_cold), linearity 2,489, zero_return 1,900, low_input 1,571, model 1,445, jitter 1,187 and loop 1,111, and the signoff spec phase 3,398 s. The CI run of commit 52ed15b, with the same benches and figures and again nothing else on the machine, took 48.8 minutes, with every bench 26 to 36% faster (mismatch 5,141 s, startup 2,778, fullscale 2,400, spec phase 2,372 s), so the machine's own speed moves the total by more than a third. All three are above the target of 35 minutes, which stays in the list of pending figures as bench_runtime with the best figure of 48.8 minutes. Every cost below is counted in Newton iterations from ``rusage all`` on a single run at tt, because wall times on a shared machine move with its load.

Where the time goes
-------------------

A full-scale run at a fixed code costs about 2,700 Newton iterations a microsecond. Of the accepted time points in a 60 us run at tt, 27% sat at the 5 ns step limit and covered 52 us, and the rest clustered within 1 ns of each edge of the Schmitt trigger's output, about 150 points an edge, many of them 1 to 10 ps long. The kit buffer that loads FOUT accounts for 4% of the iterations (20 us copy with the buffer replaced by 5 fF). The search for the corner's code, four separate transients of 12.5 us each, simulated 50 us in every fixed-code bench, more than the 40 us of the fullscale bench's own run.

Kept
----

- The code search runs inside each deck's own transient (benches/code_search.inc): the drive's code sources are altered at a pause after each trial, so that codes 0, 31, the interpolated code and its neighbour follow one another from about 5 to 30 us, while the fast loop settles from its preset. The fullscale deck's own run at tt took 106,267 iterations for 40 us after a separate search, and the whole deck with the search inside took 164,840 for 60 us, before the balance was added. linearity, low_input, zero_return, jitter and oscillator_drawn take the same search.
- The jitter deck's search runs with KLU, and Sparse is taken only for the two noise analyses, by an option set after the deck's last reset. At ss_cold the noise analyses took 15 s.
- The jitter deck searches its code on the drawn core alone (the extracted oscillator with the bias and the down-shifter, 57 MOS devices), with VE held at 1.3 V and the trim levels of the noise circuit, and builds the held integrator for the noise analyses only after a reset. It used to power a whole core with its shifters, compensation and kit buffers beside the held integrator, 366 MOS devices in all. Over the five corners the search took 340,518 iterations against 356,817, or 19.4 million device evaluations against 130.6 million (69,879 against 71,691 at tt), and every corner kept its code and its jitter_ps (single runs of both decks on the circuit of commit 3990d73, extracted core). The interpolated code differs from the whole core's by 0.01 to 0.25 (0.07 at tt, 0.25 at ff_cold), and the whole core adds the loop and the shifters. The held integrator itself, made to oscillate, was tried first at tt. The leaves' schematics lack the drawn core's wiring capacitance, so its period grew 2% more slowly with the code and its interpolated code lay 0.78 above the whole core's (15.43 against 14.65), which would move the code by one at any corner where that shift crosses a half code.
- The loop bench steps VMID at 100 us and ends at 250 us, in place of 150 and 400 us. The fast loop has settled well before 100 us, and its response to the step within about 60 us. Phase margin 75.2 deg at tt and 74.2 deg at ss_cold, against 75.2 and 74.4 deg in the CI run of commit f1efd57.
- The model bench's whole-circuit deck runs once from power-up, at full scale until 22 us and at half scale after a step there, in place of a second power-up at half scale. The half-scale window is 26 to 34 us, two half-scale periods after the step, where the first whole period already read the window's frequency within 0.002%. The deck took 78,132 Newton iterations against 59,094 and 36,408 at tt, and 59,829 against 45,012 and 29,533 at ss_hot, with 241 MOS devices (single runs of the model bench on commits 06757df and c8aa28b, extracted core). mid_error_pct read −0.115 against −0.131 at tt and −0.391 against −0.400 at ss_hot, and the full-scale figures did not change.
- The mismatch deck runs with reltol 2e-4 and a 10 ns step limit: 123,645 iterations against 160,253 for the nominal run, and mean_offset_mv 9.81 against 9.52 mV. Its 30 samples ran through in the CI run of commit a3a650a.
- The zero-return sequence runs in the low_input deck after its 1% step, in place of the zero_return deck's two runs, so that both benches share one power-up, code search and settling (commit 486f883). The input returns to half scale at 651 us, and its frequency in the slow mode over 661 to 676 us is the reference of zero_return_frequency. DONE then falls at 676 us, which returns the loop to the fast mode at the next SW edge without a preset of C2, and the fast loop settles at half scale until 716 us. The input goes to zero where the first down ramp after 716 us passes 0.55 VDD, DONE rises again at 776 us and the input returns at 976 us, so the zero input lasts 60 us in the fast mode and 200 us after DONE, as before. At tt the two old decks took 570,371 Newton iterations (low_input 254,840, zero_return 125,105 and 190,426) and the merged deck 442,437, 22% fewer, or 152.3 and 118.1 million device evaluations over the 267 MOS devices of either netlist. The figures below are single runs of ``signoff sim signoff/fenrampvfc.toml low_input --corner CORNER`` (extracted core, the compensation schematic), the old decks at commit 3990d73 and the CI column from the run of commit e2f481c (the datasheet's rows), whose figures the run of 52ed15b repeated.

  .. list-table::
     :header-rows: 1

     * - Figure
       - tt, old decks
       - tt, merged
       - ss_cold, merged (CI)
       - ff_cold, merged (CI)
     * - ve_ripple_mv
       - 16.00
       - 16.00
       - 15.11 (15.11)
       - 17.26 (17.26)
     * - inl_pct
       - 0.1865
       - 0.1865
       - 0.1801 (0.1801)
       - 0.1785 (0.1785)
     * - first_edge_us
       - 1.038
       - 1.021
       - 0.946 (0.989)
       - 0.985 (0.979)
     * - freq_error_pct
       - 0.045
       - 0.055
       - 0.079 (0.095)
       - -0.015 (-0.026)
     * - swing_margin_v
       - 0.272
       - 0.264
       - 0.220
       - 0.347
     * - Newton iterations
       - 570,371
       - 442,437
       - 437,159
       - 480,179

  The transfer's figures are those of the old deck to the last digit, since the run is the same up to 651 us. Up to the input's return the hold's trace follows the old one within a few mV at tt (VD 3.299 V before DONE, 1.833 V at the return, against 3.300 and 1.834 V). The reference drifts by under 0.02% over its window at every corner, as the slow mode's mean still moves there, and the fast mode's mean settles within 0.1 mV by 706 us. A first cut stepped the input to zero at 716 us, a fixed time, which at tt came just after an upper reversal. The triangle then rested above VMID, VD ran to ground, where the hold does not act, and the figures read a first edge of 1.28 us and a swing margin of 0.075 V. The zero_return deck's step at 70 us had come in the middle of a down ramp at tt by chance, so the merged deck times the step on the ramp.


Tried and not kept
------------------

- trtol 7 in place of 2 cut a 20 us fixed-code copy from 52,777 to 28,758 iterations, but the fullscale deck stopped with a time step too small in its first code trial at tt (9.4 us), ss_cold (15.7 us) and sf_cold (9.5 us).
- A step limit of 10 ns or 20 ns in the fullscale deck cut 7% of its iterations (152,866 and 152,581 against 164,840), with td within 0.6% and the mean within 0.05 mV. It was left at 5 ns outside the mismatch deck, where the figures are edge times.
- An initial condition of VDD/2 on the slow path's input filter, to shorten the mismatch sample's settling, left the held current 5 nA off until 42 us, worse than the filter's own charging from 0 V. The filter's node held at VMID + 10 mV through 10 kOhm until 10 us did the same, the current 5.3 nA off until 32 us.
- reltol 2e-4 in the fixed-code decks, as the startup and mismatch decks have it, cut the fullscale deck at tt from 343,280 to 290,290 iterations, with freq_mhz within 0.004%, td within 0.4% and the slow mode's balance within 0.01 mV. With a 20 ns step limit as well, the loop deck stopped with a time step too small at 95.4 us at ss_cold, so neither went in. The 20 ns limit alone read 74.214 deg at ss_cold against 74.222 deg, with 21% fewer iterations, but was not run at the other corners.
- Holding VD from DONE on, at its fast-mode value, leaves out the mean's step at the change of mode, and the slow path then settles within 20 us of DONE instead of 45 to 50, which would end the fullscale deck near 97 us instead of 127. The full-scale window would then lie inside the hold, and was kept free of it.

Added
-----

The slow mode's balance costs run time of its own (see the note on the slow mode's balance): the fullscale deck holds VD for 65 us after its window and ends at 127 us, 343,280 iterations at tt, and the startup deck holds it for 25 us and ends at 130 us, 400,196 iterations at tt. The slow path takes 40 to 50 us to settle after DONE or a step, which sets those holds.
