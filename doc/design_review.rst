Design review
=============

Before design work the architecture was checked for faults that a concrete case could show: headroom, range, stability and start-up at the worst corner, the logic's sequences and the CPU time of the longest run. Each case below failed on the plan as first written. The table gives its fix and the run that covers it, with that run's result on the schematic. Results marked CI without a commit come from ``.ci/run`` on a clean clone of commit ed3ac59 (extracted core), and the others from the run named.

.. list-table::
   :header-rows: 1
   :widths: 24 8 28 20 20

   * - Failing case
     - Severity
     - Fix
     - Covered by
     - Result now
   * - Loop delay td acts as an offset after a full-scale calibration: T(x) = T0/x + 4 td puts mid-scale 2 td f_FS of its value high, 506 kHz at td = 6 ns, outside a ±2% of reading tolerance.
     - high
     - The function rows hold the mid-scale error to ±2% of full scale, in the unit of the full-scale tolerance. td is budgeted under 5 ns at tt and 7 ns at every corner.
     - startup bench at every corner (mid_error_pct); the run at ss_hot with the code forced to the worse neighbour is not built
     - CI: mid_error_pct 0.89 %FS at tt, from 0.43 (sf_cold) to 0.99 %FS (ff_cold) over the corners; td reads 1.6 (ff_cold) to 4.0 ns (ss_hot) in the fullscale bench, within the budget since the phase lead
   * - The trim runs out at ff_cold if tt lands at code 16, and a neighbour step from code 31 would wrap to code 0.
     - medium
     - C_nom = 2.5 pF puts tt near code 14. The neighbour step is clamped at codes 0 and 31 in the logic. The fixed part of C1 was later cut to 0.70 C_nom, because the loop delay is longer than budgeted.
     - startup bench at ff_cold and ss_hot printing trim_code; the logic testbench with a parameter set that puts the best code at 0 and at 31
     - CI: codes 14 (tt), 15 (sf_cold), 3 (ss_hot), 5 (ss_cold) and 28 (ff_cold), so three codes of margin at each end; the logic testbench holds the best code at 0 and at 31 with failures = 0
   * - The compensation loop cannot settle from an empty C2: the centre starts about 0.3 V low and settling ends 81 to 86 us after EN.
     - high
     - C2 is preset to VMID while EN is low, where the loop balances within 0.2 V at every corner, and the crossover is set near 13 kHz.
     - startup bench at every corner (mean_settle_us)
     - CI run of commit e2f481c: 20.1 to 25.5 us after EN at four corners, 22.7 us at tt, and 63.2 us at sf_cold, where the mean moves again after the switch to the slow mode (limit 80 us), against the slow mode's settled mean since the third round
   * - An AC loop break reads the compensation loop's crossover 4 to 12 times high, because the triangle saturates the OTA.
     - high
     - The loop bench is a transient at 10% input with a 10 mV step of VMID, the input stacked on it, and the phase margin estimated from the overshoot of the period-averaged mean.
     - loop bench at every corner
     - CI: no overshoot at any corner, 74.4 to 75.9 deg (limit 45); an earlier run with coarse time steps read a false 31.9% overshoot at ss_hot (see the note on the startup run time)
   * - The saturated OTA is a leaky integrator with a DC gain near 18, which leaves the mean about 44 mV off.
     - medium
     - Cascoded OTA output, DC gain above 400 with the effective transconductance. The same saturation turns a gain error e between the OTA's two output paths into a balance error of e·VDD/8, so the mirrors run at low gm/ID on 80 um2 each.
     - fullscale bench (mean_offset_mv) and mismatch bench
     - CI run of commit e2f481c, DONE at 40 us: the fast mode's mean -1.0 to +5.5 mV, the mean after DONE -2.7 to -4.5 mV and the slow mode's balance +7.0 to +9.8 mV over the corners; 30 mismatch samples at tt put the slow mode's balance within 4.7 to 15.0 mV at 3 sigma (limit ±20 mV). The fullscale means of -13.7 to -27.3 mV in earlier CI runs were read while the fast loop still settled (third round)
   * - With the fixed IBIAS a 50 MHz op-amp falls to about 34 MHz at ss_hot, and its lag alone is 5.2 ns.
     - medium
     - Unity-gain frequency at least 80 MHz at every corner.
     - opamp bench (ugf_mhz), fullscale bench (td_ns)
     - CI: unity-gain frequency 114 MHz (ss_hot) to 186 MHz (ss_cold), phase margin 49.9 to 66.3 deg, drawn op-amp extracted; td 1.6 to 4.0 ns
   * - The jitter estimate of a frozen ramp depends on where the noise sweep starts, 630 ps from 1 kHz and 980 ps with a 100 MOhm hold resistor.
     - medium
     - The held integrator's noise is weighted by its second difference over one period, 16 sin⁴(π f T/2), and node X's own noise is added at the period's three reversals, √6 times its rms. The estimate must move by under 10% when the sweep start moves from 100 Hz to 10 kHz.
     - jitter bench (jitter_start_shift_pct); unit tests with white current into C1 that expects √(S·T/2)/C, flat noise that expects √(6·S·B) and independent thresholds that expect √6·σ
     - ``signoff sim`` of the jitter bench on commit 49e0b5e at each corner: 301 to 427 ps (limit 500 ps); moving the sweep start from 100 Hz to 10 kHz moves the estimate by under 0.002%; the unit tests pass in make unit
   * - The estimate took one ramp between two crossings, but a period holds three reversals: 213 against 356 ps at tt.
     - medium
     - Second-difference weighting over the period; threshold noise at three reversals (√6σ).
     - unit tests with known answers
     - row above
   * - An up-shifter sized to flip at ss_cold sticks at sf_cold, where the cross-coupled PMOS is 1.5 times stronger.
     - medium
     - Pull-downs of W 2u, 2.5 times the width that flips at the worse of sf_cold and ss_cold (ss_cold here), with VDDL at 1.08 V.
     - shifters bench at every corner (up_flips); startup bench at sf_cold
     - CI: the startup bench calibrates at sf_cold (code 15, DONE at 61.8 us); the shifters bench is not run by CI, since no row uses it; it flipped at the four crossings (doc/crossings.rst) and at all five corners in single-corner runs of the first cut
   * - hv gate rating exceeded at 3.6 V.
     - medium
     - Every device that sees the full supply at the rated length. VE stays near 1.3 V in operation and under VDD - 0.7 V with VD at ground, so it needs no separate clamp. The remaining excess at 3.6 V is stated in the datasheet.
     - startup bench at ff_cold printing the largest gate voltage of each device group
     - CI at ff_cold: supply 3.60 V, switch gates 3.63 V, shifters 3.66 V, select 3.66 V, VE 1.43 V; above the 3.3 V rating of the process specification, as the datasheet states
   * - Below about 2.5% of full scale the compensation loop follows the triangle and corrupts the frequency.
     - high
     - A slow mode after DONE and a hold; see the second round below (findings 11 and 20 there).
     - low_input bench, which since the fourth round also runs the return from zero input, rows of the project's own
     - see the second round
   * - The core is never laid out, checked or extracted as one circuit, so a swapped wire between leaves or 25 fF of V- to TRI coupling passes every check.
     - high
     - The core is drawn as one cell, vfc_oscillator, by a gdstk script, with R1/R4, R2/R3 and R5/R6 in common centroid and the trim units inside a ring of dummies. Every bench that uses the core simulates its extracted netlist.
     - DRC, LVS and extraction in signoff/vfc_oscillator.toml; the planted layout fault (R6 drawn as one unit), caught by LVS
     - SIGNOFF PASS for vfc_oscillator and vfc_opamp; V- carries 93.6 fF of wiring, 4.3 fF of it to TRI (0.2% of C1)
   * - INL is measured at code 14, which understates the loop-delay INL at corners that calibrate to another code.
     - medium
     - fullscale, linearity, jitter and low_input (with zero_return until the fourth round) find the corner's calibrated code by a search in the deck (second round, finding 13).
     - the benches' trim_code figures
     - see the second round
   * - A model that reads too low passes both model agreement rows, which have only a maximum.
     - medium
     - The locked rows hold the signed difference between -1.5 and 1.5%, model less transistors in % of the transistor frequency.
     - model bench at every corner; unit tests with a model that runs fast and one that runs slow
     - model within -0.18 to +0.01% at full scale and -0.18 to -0.10% at half scale over the corners (model bench on the layout before VE's trunk moved, see the model note); the planted crossed trim bits read +13.8%; the tests pass in make unit

Second round
------------

The first cut was read again as netlists and waveforms, run by ``.ci/run`` on a clean clone on a second machine of the same kind, and run at cases that its own benches did not cover. Each case below failed on the first cut. Results are from the sign-off run of this change unless a single-corner run is named; figures say whether the core was simulated extracted.

.. list-table::
   :header-rows: 1
   :widths: 24 8 28 20 20

   * - Failing case
     - Severity
     - Fix
     - Covered by
     - Result now
   * - The startup bench ran into its 30-minute time-out at every corner on a second machine, so five rows had no figure.
     - high
     - CLK is sensed at the pin through its 50 Ohm source, the clock stops at DONE, the windows end at 105 us, the step limit is 20 ns with trtol 2 (5 ns since commit f1efd57, see the note on VDD's time step), reltol is 2e-4 in this deck, and the extracted core's fingers are merged (see the note on the startup bench's cost).
     - the CI run's own times
     - CI run of commit 7e2869a, eight simulations at once: 534 s (ss_hot), 620 s (tt), 1471 s (ff_cold), 1501 s (sf_cold) and 1616 s (ss_cold), extracted core; the 8-minute budget and half of the time-out were missed at the cold corners. Sparse 1.3 factored the matrix seven times slower at -40 C, and every deck but jitter's now uses KLU: 374 to 420 s a corner in the CI run of commit a326959 and 490 to 512 s in that of commit ed3ac59, and 461 to 511 s with a 5 ns step limit in that of commit f1efd57, eight simulations at once, within half of the 30-minute time-out and near the 8-minute budget (see the note on the cold corners' run time)
   * - The compensation loop's ripple bends the transfer below half scale: 1% of full scale read 20% high, and the eight-point INL from 1% read 0.57 %FS at tt (1.04 at ss_cold, 0.70 at ff_cold), with VE swinging 1.4 to 1.7 V at 1%.
     - high
     - A slow mode after DONE: a second OTA path whose pair and diodes run at 1 uA behind a 1 MOhm, 5 pF filter, with 100:1 output mirrors at the fast path's overdrive (10 nA into C2); the fast current fades over about 4 us from an SW edge.
     - low_input bench at tt, ss_cold and ff_cold (rows low_input_inl and low_input_ripple of the project's own)
     - eight-point INL 0.100 %FS at ss_cold and 0.035 %FS at ff_cold (signoff sim ... low_input --corner ss_cold and ff_cold, extracted core); the ripple row was missed at first (finding 19)
   * - After 300 us at zero input the first edge came 12.9 us after the input returned, and the next 30 us read 1.6% low.
     - medium
     - A hold on VD (finding 20).
     - zero-return sequence at tt, ss_cold and ff_cold, in the low_input bench since the fourth round (rows zero_return_edge and zero_return_frequency)
     - first edge 0.92 us after the return and the frequency 20 us later +0.03% from its settled value at tt, both thresholds inside the op-amp's swing by 0.35 V (signoff sim ... zero_return --corner tt, extracted core, before the VMID decoupling); ss_cold and ff_cold are judged in the CI run (README)
   * - The full-scale benches ran at code 14 at every corner, where the calibration picks 3 at ss_hot, 4 at ss_cold and 28 at ff_cold.
     - medium
     - fullscale, linearity, jitter and low_input (with zero_return until the fourth round) find the corner's code in the deck: runs at codes 0 and 31 give the period's line in the code, then the interpolated code and its nearer neighbour decide, keeping the period nearest 1 us. The mismatch bench stays at tt and code 14.
     - the benches' trim_code against the startup bench's
     - fullscale and startup agree within one code: 15 and 14 at tt, 3 and 3 at ss_hot, 5 and 5 at ss_cold, 29 and 28 at ff_cold, 15 and 15 at sf_cold (CI run of commit e2f481c)
   * - Each reversal kicks VMID by 270 mV for 0.3 ns through M1's gate into the 500 Ohm reference, and td read 6.2 to 10.3 ns against 7 ns.
     - medium
     - A phase lead, 0.51 pF cap_cmim across R5 (3.4 ns at tt, 2.6 to 4.3 ns over the corners), and 2.5 pF of VMID decoupling beside M1, which cuts the dip to 27 mV and keeps X clear of the first inverter's threshold after each reversal (9.4 and 8.0 mV at ss_hot).
     - fullscale bench (td_ns) at every corner's code
     - td 3.91 ns at tt, 4.37 (ss_hot), 4.91 (ss_cold), 3.86 (ff_cold) and 4.28 ns (sf_cold), against 7.56, 8.91, 9.25, 6.82 and 7.85 ns before (signoff sim ... fullscale at each corner, extracted core); INL then reads 0.071 %FS at tt and 0.140 %FS at ss_hot (CI run)
   * - The frequency drifts 191 ppm/°C after a 25 °C calibration, mostly from rppd's temperature coefficient.
     - medium
     - To be stated in the datasheet, with when to calibrate again.
     - the datasheet's drift curve
     - the datasheet states the drift, from the model's temperature record: 1.0124 MHz at -40 C and 0.9743 MHz at 125 C with the 25 C code held (make model-temperature, parameters from the extracted core)
   * - The full-scale frequency moves 1.1%/V with the supply at a fixed code, through td.
     - low
     - To be stated in the datasheet; the phase lead halves td.
     - the datasheet's supply figure
     - at code 15 and tt, 0.9909 MHz at 3.0 V, 0.9952 MHz at 3.3 V and 0.9984 MHz at 3.6 V, 1.25%/V (signoff sim benches/crossings.toml supply --corner tt --at vdd=3.0,3.3,3.6, extracted core), stated in the datasheet
   * - A slow mode on weak-inversion mirrors would move the settled mean by 30 to 40 mV at 3 sigma unseen.
     - high
     - Every slow-path device keeps the fast path's overdrive (W/L cut with the current at the same area). The mismatch bench first judged both modes, the slow one from the net OTA current after the switch; since the third round it judges the slow mode's settled balance, from VD held near it.
     - mismatch bench, 30 samples at tt (mean_offset_mv); fullscale bench (mean_fast_mv and mean_slow_mv at every corner)
     - CI run of commit e2f481c: the slow mode's balance within 4.7 to 15.0 mV at 3 sigma (limit ±20 mV), the samples' mean +9.8 mV; without mismatch the two modes balance 3.8 to 10.5 mV apart over the corners (fullscale bench)
   * - The phase lead of a capacitor across R5 was planned twice too large.
     - medium
     - Sized from Cs·R5/3: 0.51 pF for 3.4 ns at tt.
     - fullscale bench (td_ns)
     - measured lead 3.39 ns at tt, 4.2 to 4.3 ns at the ss corners, 2.6 ns at ff_cold (single-corner runs, extracted)
   * - The VD ripple was planned half its size: ±I·T/(4·C2) is ±25 mV at 1% after a hundredfold cut.
     - medium
     - The slow path delivers 10 nA (VD ripples 20 to 26 mV peak to peak at 1%).
     - low_input_ripple row
     - VE's ripple at 1% read 36.8 mV at ss_cold and 48.6 mV at ff_cold against 30 mV. VE followed VD at 0.69 times its swing as planned, and the rest was a kick from SW through 10.9 fF of parallel trunks in the layout. With VE's trunk moved between quiet nets the ripple reads 16.5 mV at tt, 15.4 mV at ss_cold and 17.5 mV at ff_cold (signoff sim ... low_input, extracted core; see the note on VE and SW)
   * - A hold on a fixed VD window fails some corner, and without one a part parked at zero restarts late.
     - high
     - A replica of the first inverter at an eighth of its width, biased from the live VE at VDD/2, drives a clamp that stops VD where the threshold reaches the op-amp's swing. The hold acts once DONE is high, since the fast loop's ripple at 10% input reaches its limit. The lower limit is left out, because the first inverter's threshold flattens out there as M4 saturates, and a lower clamp conducted at the balance at ff_cold.
     - zero-return sequence (low_input bench since the fourth round), which parks the input at zero until DONE rises and for 200 us after
     - at tt the part restarts within 0.92 us after 200 us at zero; the loop bench in the fast mode reads 75.5 deg at tt with the hold gated by DONE, where it read 0 deg with the hold always on
   * - The startup fixes of the plan still missed the 8-minute budget, and a bisection for the code would cost some 70 CPU-minutes.
     - high
     - The step limit and reltol above, and a four-run code search, which since the third round runs inside each deck's own transient.
     - the CI run's own times
     - four runs of 12.5 us a bench and corner at first; the search inside the run ends by about 30 us, while the fast loop settles (see the note on the CI run time)
   * - With EN raised before the analog supply, the preset does nothing.
     - medium
     - The README states that EN rises after VDD, VMID and IBIAS have settled, with the figure of the run below.
     - the sequencing deck, once at tt, outside CI
     - DONE at 66.6 us and the mean within 20 mV at 66.0 us after EN, with EN 8 us ahead of the supplies (signoff sim benches/crossings.toml sequencing --corner tt, extracted core, commit 39a80b9)

Third round
-----------

The slow mode's settled mean was read again on the built circuit, with runs made outside the benches, and the CI run time against its aim. Findings 23 to 29 of that round concern the second full-scale range and the whole macro drawn, which are not built yet, and are taken up with them. Figures are from the extracted core, with the compensation, bias and shifters from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 24 8 28 20 20

   * - Failing case
     - Severity
     - Fix
     - Covered by
     - Result now
   * - The mean's final value was taken before the slow mode had settled. The startup bench read it 25 us after DONE, within a settling of about a millisecond, and the fixed-code benches raised DONE at 20 us, while the fast loop was still 17 to 43 mV from its balance (single runs with DONE held low). A gap above about 20 mV between the two modes' balances would miss mean_settling unseen.
     - high
     - DONE at 40 us in every fixed-code bench. The slow mode's balance is measured with VD held by a bench source and a meter: at two levels in the fullscale bench, where the held current vanishes on the line through them, and at one level in the startup and mismatch benches, over the slow path's 88 nS. mean_settling is judged against that balance, and the mismatch row at it (see the note on the slow mode's balance).
     - fullscale bench at every corner (mean_fast_mv, mean_offset_mv after DONE, mean_slow_mv, gm_slow_ns); startup bench (mean_final_mv, mean_settle_us); mismatch bench; a preset at the predicted balance at tt and ss_cold, outside CI
     - CI run of commit e2f481c: the fast mode's mean -1.0 to +5.5 mV, the mean after DONE -2.7 to -4.5 mV, the slow mode's balance +7.0 to +9.8 mV, 69 to 101 nS; mean_settle_us 20.1 to 25.5 us, 63.2 us at sf_cold; the mismatch row 4.7 to 15.0 mV. Preset at the predicted balance, the mean drifted under 0.2 mV in 200 us at tt and ss_cold (see the crossings note). The modes balance together within 10.5 mV (ss_hot), half of the 20 mV that would miss mean_settling, so the circuit was left as it is
   * - CI took 59 minutes against an aim of 30, and the second range would add its runs on top.
     - high
     - The code search inside each deck's own transient, the loop bench's step at 100 us and end at 250 us, the jitter deck's search on KLU, the mismatch deck at reltol 2e-4 and a 10 ns step limit. The held balance adds 65 us to every fullscale corner and 25 us to every startup corner.
     - the CI run's own times; the note on the CI run time records each attempt
     - CI run of commit a3a650a: 60.5 minutes, with more of the session's own simulations on the machine at times; CI runs of commits e2f481c and 52ed15b, the same benches with nothing else on the machine: 68 and 48.8 minutes. The 35-minute target is missed and listed as bench_runtime


Fourth round
------------

The sign-off's cost and the analog pins' loads were read against the folders of the CI run of commit 3990d73 (run times, ``rusage all``, netlists) and the cells, and runs of the built circuit were made outside the benches' corners and seeds. Results are from ``.ci/run`` on a clean clone of commit 89038a7 unless a single run is named, extracted core, the compensation, bias and shifters from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 24 8 28 20 20

   * - Failing case
     - Severity
     - Fix
     - Covered by
     - Result now
   * - A bench sum of 11,000 s would not land on 2 cores of a slower machine: with about 750 s for the rest of ``.ci/run`` it comes to about 104 minutes there, and to about 150 minutes on a machine 1.45 times slower.
     - high
     - 11,000 s stays the target, with an aim of 8,000 s, and where cuts that keep coverage cannot reach them the residual risk is stated.
     - the README's run-time table from the CI run, with the 2-core figure
     - not met: the bench runs summed 13,202 s (12,641 s on commit d420fde) against 17,020 s before, and ``.ci/run`` took 42.0 minutes; on 2 cores of the same machine it would take about 122 minutes, past CI's 120, and about 178 on a machine 1.45 times slower. Listed as bench_runtime
   * - Newton iterations do not follow the cost when the circuit grows (0.25 ms an iteration for the oscillator alone, 1.13 ms for the whole circuit), the jitter deck printed no ``rusage``, and the model's decks counted only their last transient.
     - medium
     - The budget is kept in device evaluations, with ``rusage all`` after every transient and before any ``reset`` in every deck, and a ledger per deck.
     - the ledger in the note on the CI run time
     - every deck prints ``rusage all`` after each transient (jitter, the model bench's three decks and the block decks added); the ledger gives each deck at tt before and after, and the CI run's sums
   * - The named cuts cannot close the budget once the second range lands: the sum needed 6,020 s off, and shared starts save at most about 2,350 s.
     - high
     - The cuts land before the second range, each in the ledger.
     - the ledger; the CI run's sum
     - the cuts landed before the second range: 10.34 million iterations and about 2,360 million device evaluations over every transient, against about 2,860 million for the decks that printed them in the run of commit 3990d73; the ledger gives each deck before and after
   * - The startup deck's 8 minutes a corner is missed with no cut named: 519 to 567 s a corner, 760 to 869 s on a slower machine.
     - medium
     - Its real cost stands in the sum and in its time-out, since its start cannot be shared and the clock stays a square wave.
     - startup's worst corner in the CI run
     - 548 to 655 s a corner (ff_cold), unchanged by this change, against 480 s; listed as startup_runtime, and its time-out is back to the default 30 minutes, of which its slowest corner used 36%
   * - The fullscale bench cannot give VFS's load, since it holds SEL low, and VMID's mean current hides the steps at each reversal.
     - medium
     - VFS's current from the startup bench over the last eight periods before DONE, with SEL high; VMID's peak-to-peak current printed beside its mean.
     - fullscale and startup printing the pins' currents at every corner; the datasheet's pin loads
     - VIN 13.0 to 19.5 uA (44.7 to 56.3 kOhm to VMID), VMID the same back with 88 to 192 uA peak to peak, VFS 13.0 to 19.5 uA during the search, IBIAS 0.89 to 0.99 V over the corners; the datasheet's pin table and the VIN source resistance for 0.1% (44 Ohm)
   * - The mismatch deck held VD 95 mV above VMID, where tt balances, so away from tt a sample's estimate extrapolated the held current over a hundred millivolts or more.
     - medium
     - The hold is shifted twice on the sample's own mean, at 7 and 11 us, to where the slow mode balances without mismatch, so that only the sample's own offset is read over the slow path's transconductance; each sample prints its hold distance. At another corner the deck takes that corner's levels from the fullscale bench.
     - mismatch bench printing hold_distance_mv; 16 samples at ss_cold and at ff_cold outside CI
     - at tt in CI all 30 samples were held at means of 10.5 to 10.8 mV against the target of 10.5 mV, with hold distances of -4.4 to +2.9 mV. Outside CI with 16 samples each and the corners' levels from the fullscale bench: at ff_cold the hold distances were -2.6 to +8.6 mV (without the shift -22 to +36 mV) and the estimates 7.9 to 16.0 mV, sigma 2.0 mV; at ss_cold the first shift read the mean while the oscillator was still starting, the hold ended 11 to 18 mV from the balance (without the shift -19 to +27 mV), and the estimates read 2.8 to 9.9 mV, sigma 1.8 mV. The shift's slope and times are tt's, which ss_cold does not fit; the estimate there carries about a tenth of that distance
   * - The mismatch deck drove VD to VMID + 95 mV at t = 0 while the supplies ramped from zero, and 2 of 16 samples at a slow cold corner stopped before their first time point.
     - medium
     - The hold's level rises with the supplies.
     - mismatch samples converging at tt in CI and at ss_cold and ff_cold outside CI
     - every start converged: 30 of 30 samples at tt in CI, 16 of 16 at ss_cold and 16 of 16 at ff_cold outside CI
