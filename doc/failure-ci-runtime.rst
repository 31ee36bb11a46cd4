CI run time
===========

CI must land within its 120 minutes on any machine of this kind, and such a machine may have only 2 cores, where the bench runs share 2 cores instead of 8. The cost that counts is therefore the sum of every bench run's time, targeted at 11,000 s in a CI run on 8 cores (aim 8,000 s), with ``.ci/run`` itself within 35 minutes (aim 30). Wall times move with the machine and its load, so the cost is kept in device evaluations: the transient Newton iterations that every deck prints with ``rusage all`` after each transient, times the MOS devices of the deck's netlist, counted from the run's netlist with its hierarchy expanded.

The CI run of commit 89038a7 (clean clone, empty HOME, nothing else on the 8-core machine) summed 13,202 s of bench runs and took 42.0 minutes, against 17,020 s and 47.6 minutes for commit 3990d73, and read every row within its limit. Its decks took 10.34 million transient Newton iterations and about 2,360 million device evaluations, every transient of every deck counted. The run of commit d420fde, the same decks but for a mismatch run 3 us longer and an earlier second shift of its hold, summed 12,641 s and took 40.0 minutes. Both miss the target, which stays in the list of pending figures as bench_runtime, and on 2 cores of the same machine ``.ci/run`` would take about 122 minutes (the README's run-time table).

Ledger
------

Single runs at tt, extracted core, each with up to seven other simulations on the machine. Before: the decks of commit 3990d73. After: the decks of commit 89038a7, whose CI run printed the same iteration counts at tt. A mismatch run is one sample, and the bench runs 30.

.. list-table::
   :header-rows: 1

   * - Deck
     - MOS devices, before / after
     - Newton iterations, before / after
     - Device evaluations (millions), before / after
     - Change
   * - startup
     - 265
     - 400,196
     - 106.1
     - none
   * - fullscale
     - 265 / 241
     - 343,280 / 343,925
     - 91.0 / 82.9
     - no kit buffers on the static code and select inputs
   * - linearity
     - 265 / 241
     - 228,304 / 203,797
     - 60.5 / 49.1
     - the same, and 1.5 periods of settling at each lower input
   * - low_input and zero_return
     - 265 / 241
     - 570,371 / 442,920
     - 151.1 / 106.7
     - one deck, one power-up, one code search
   * - mismatch, one sample
     - 265 / 241
     - 123,645 / 82,492
     - 32.8 / 19.9
     - the slow path started near its state, read at 36 to 40 us in place of 56 to 60
   * - loop
     - 265 / 241
     - 108,724 / 79,094
     - 28.8 / 19.1
     - end at 220 us in place of 250, a 20 ns step limit
   * - jitter, code search
     - 366 / 61
     - 71,691 / 71,089
     - 26.2 / 4.3
     - the search on the drawn core alone
   * - model, whole circuit
     - 265 / 241
     - 95,502 / 78,132
     - 25.3 / 18.8
     - one run with a step to half scale; the compensation deck (45,006 iterations over 96 devices) and the oscillator deck (90,484 over 58) are unchanged

Over the CI run of commit 89038a7 the benches took: mismatch 2,478,218 iterations (597 million device evaluations), startup 1,986,816 (527), fullscale 1,706,865 (411), low_input 1,360,495 (328), model 1,056,023 (140), linearity 1,009,632 (243), loop 391,378 (94) and jitter 351,340 (21).

Where the time goes
-------------------

A full-scale run at a fixed code costs about 2,700 Newton iterations a microsecond. Of the accepted time points in a 60 us run at tt, 27% sat at the 5 ns step limit and covered 52 us, and the rest clustered within 1 ns of each edge of the Schmitt trigger's output, about 150 points an edge, many of them 1 to 10 ps long. The kit buffer that loads FOUT accounts for 4% of the iterations (20 us copy with the buffer replaced by 5 fF). The search for the corner's code, four separate transients of 12.5 us each, simulated 50 us in every fixed-code bench, more than the 40 us of the fullscale bench's own run.

The startup deck is the largest single cost after the mismatch samples. Its calibration phase takes about 1,210 accepted time points a microsecond against 535 after DONE (tt, commit 3990d73), because the 32 MHz clock's 0.5 ns edges put four breakpoints into every clock period until DONE, and the clock stays a square wave with real edges. Its start cannot be shared with another bench, and its held balance is what mean_settling is judged against.

Kept
----

- The trim code and the select of the fixed-code decks are static levels, which change only between the code search's trials, and are driven through 50 Ohm without kit buffers. EN and DONE keep their kit buffers. Every fixed-code deck loses 24 of its 265 MOS devices, and the fullscale figures moved only in the fifth digit (commit c8aa28b at tt: duty 49.382%, supply 0.363497 against 0.363499 mA, td 2.7096 against 2.7095 ns, the slow mode's balance 9.0122 against 9.0123 mV).
- The linearity deck gives each lower input 1.5 periods to settle before the 3.25 periods that it measures, and ends at 129 us in place of 153. In the old deck the first whole period after each step already lay within 0.01% of the later ones at 25 and 10%, and within 0.008% at 75%. At tt the INL read 0.13434 against 0.1342 %FS, and the CI run read 0.110 to 0.163 %FS over the corners, as before.
- The loop deck ends at 220 us in place of 250, with a 20 ns step limit as the low-input deck has. After the step the period-averaged mean settles within 0.01 mV in about 70 us at tt, and the figure is a mean over whole periods, not an edge's time. The phase margin read 75.04, 76.35, 74.21, 75.26 and 75.29 deg at tt, ss_hot, ss_cold, ff_cold and sf_cold, against 75.18 deg at tt in the old deck and 74.2 deg at ss_cold in the CI run of commit e2f481c.
- The mismatch deck starts the slow path's filter and stacks at their settled levels without mismatch, cuts the fast mirrors' fade short, shifts the hold on each sample's own mean and reads the held current at 36 to 40 us in place of 56 to 60 (see the note on the mismatch sample's start). The CI run read 4.0 to 15.3 mV for the mean and 3 sigma, against 4.7 to 15.0 mV in the CI run of commit e2f481c.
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

- Holding VD from DONE on at its own period mean, with the fullscale window inside the hold and the second level from 62 us, would have ended the deck at 95 us in place of 127. At tt the window's figures moved little (duty 49.3821 against 49.382%, td 2.734 against 2.710 ns), but the first level's held current was still falling at 62 us (697 pA at 54 us, 551 pA at 61 us), since the fast loop was still moving the mean when DONE came, and the slow mode's balance read 9.45 against 9.01 mV, its transconductance 92 against 87 nS (single runs at tt, commit 3990d73). Read once settled, near 80 us, it would save under a sixth of the deck.
- Cutting the fast mirrors' fade short at 41.5 us in the fullscale deck, as the mismatch deck does, let the first held level settle 12 us after 62 us and would have ended the deck at 109 us. It changed the window, which shows the part 12 to 22 us after DONE while the fade is still under way there: the supply current read 0.3462 against 0.3635 mA at tt and 0.4034 against 0.4506 mA at ff_cold, and the mean in the window +5.3 against -3.3 mV at tt (single runs at tt, ss_cold and ff_cold). Not kept, since supply_current is a row.
- The mismatch deck read at 26 to 30 or 30 to 34 us: the estimates of the nominal run and of samples 1 and 2 still fell by 0.10 to 0.14 mV from 34 to 40 us and by 0.23 to 0.33 mV from 30 to 40 us once the hold had been shifted (single runs at tt), so the read stays at 36 to 40 us.
- The mismatch sample's hold taken from its own fast loop, and the slow path's nodes let go at an arbitrary phase or referred to the mid-rail source, are in the note on the mismatch sample's start.
- The project's own rows moved into an include ahead of the locked ones did not start the low_input bench earlier: signoff still started startup and linearity first.
- trtol 7 in place of 2 cut a 20 us fixed-code copy from 52,777 to 28,758 iterations, but the fullscale deck stopped with a time step too small in its first code trial at tt (9.4 us), ss_cold (15.7 us) and sf_cold (9.5 us).
- A step limit of 10 ns or 20 ns in the fullscale deck cut 7% of its iterations (152,866 and 152,581 against 164,840), with td within 0.6% and the mean within 0.05 mV. It was left at 5 ns outside the mismatch deck, where the figures are edge times.
- An initial condition of VDD/2 on the slow path's input filter, to shorten the mismatch sample's settling, left the held current 5 nA off until 42 us, worse than the filter's own charging from 0 V. The filter's node held at VMID + 10 mV through 10 kOhm until 10 us did the same, the current 5.3 nA off until 32 us.
- reltol 2e-4 in the fixed-code decks, as the startup and mismatch decks have it, cut the fullscale deck at tt from 343,280 to 290,290 iterations, with freq_mhz within 0.004%, td within 0.4% and the slow mode's balance within 0.01 mV. With a 20 ns step limit as well, the loop deck stopped with a time step too small at 95.4 us at ss_cold, so neither went in. The 20 ns limit alone read 74.214 deg at ss_cold against 74.222 deg, with 21% fewer iterations, but was not run at the other corners.
- Holding VD from DONE on, at its fast-mode value, leaves out the mean's step at the change of mode, and the slow path then settles within 20 us of DONE instead of 45 to 50, which would end the fullscale deck near 97 us instead of 127. The full-scale window would then lie inside the hold, and was kept free of it.

Added
-----

The slow mode's balance costs run time of its own (see the note on the slow mode's balance): the fullscale deck holds VD for 65 us after its window and ends at 127 us, 343,280 iterations at tt, and the startup deck holds it for 25 us and ends at 130 us, 400,196 iterations at tt. The slow path takes 40 to 50 us to settle after DONE or a step, which sets those holds.

Earlier runs
------------

The CI run of commit f1efd57 took 59 minutes against an aim of 30, and that of commit aca7c5b 51 minutes. Summed over the corners, mismatch took 5,739 CPU seconds (30 samples of 60 us), jitter 2,330, startup 2,029, linearity 1,790, zero_return 1,512, low_input 1,482, fullscale 1,338 and loop 1,022, and the signoff spec phase 2,498 s of wall time. With the changes below and the slow mode's held balance, the CI run of commit a3a650a took 60.5 minutes, and that of commit e2f481c, the same benches with nothing else on the machine, 68 minutes: mismatch 7,142 s of wall time summed over its samples, startup 4,187 (869 at ss_cold), fullscale 3,394 (734 at ff_cold), linearity 2,489, zero_return 1,900, low_input 1,571, model 1,445, jitter 1,187 and loop 1,111, and the signoff spec phase 3,398 s. The CI run of commit 52ed15b, with the same benches and figures and again nothing else on the machine, took 48.8 minutes, with every bench 26 to 36% faster (mismatch 5,141 s, startup 2,778, fullscale 2,400, spec phase 2,372 s), so the machine's own speed moves the total by more than a third. All three are above the target of 35 minutes, which stays in the list of pending figures as bench_runtime with the best figure of 48.8 minutes. Every cost below is counted in Newton iterations from ``rusage all`` on a single run at tt, because wall times on a shared machine move with its load.
