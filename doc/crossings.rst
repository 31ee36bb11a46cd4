Crossing corners
================

The locked corners pair slow devices with slow passives and fast devices with fast passives, and put slow and cold at 3.0 V (ss_cold). The specification's ranges (3.0 to 3.6 V, -40 to 125 C, and the kit's process, res, cap and hbt corners) also allow the crossings below. Each block's shortest bench was run once at each of them, outside CI. They are defined in ``benches/crossings.toml``, which includes the locked limits, so the five locked corners stay defined beside them and every row of the specification is judged by ``signoff sim`` where its bench prints the figure.

.. list-table::
   :header-rows: 1
   :widths: 20 12 10 10 12 12 12 12

   * - Corner
     - Devices
     - VDD
     - Temp
     - res
     - cap
     - hbt
     - VDDL
   * - ff_hot
     - ff
     - 3.0 V
     - 125 C
     - bcs
     - bcs
     - bcs
     - 1.08 V
   * - ss_bcs_hot
     - ss
     - 3.0 V
     - 125 C
     - bcs
     - bcs
     - wcs
     - 1.08 V
   * - ss_bcs_cold
     - ss
     - 3.0 V
     - -40 C
     - bcs
     - bcs
     - wcs
     - 1.08 V
   * - ff_wcs_cold
     - ff
     - 3.6 V
     - -40 C
     - wcs
     - wcs
     - bcs
     - 1.32 V

The hbt corner follows the devices, because it describes transistors. The IP contains no HBT, so it moves nothing here.

Runs
----

Every run is one ``signoff sim`` call with its own output folder:

.. code-block:: text

   signoff sim benches/crossings.toml BENCH --corner CORNER --out build/crossings/BENCH-CORNER

``make -j2 -k crossings`` reruns them all, and writes each run's output to ``build/crossings/BENCH-CORNER.log``. A drawn cell is simulated from its extracted layout (Magic, capacitance only). The op-amp is extracted on its own where a testbench instantiates it alone (opamp, ramp_check and the noise analyses of jitter), and the core from its netlist with merged fingers wherever a testbench instantiates vfc_oscillator or vfc_core (fullscale, oscillator_drawn, loop, low_input, sequencing and the code search of jitter). Every other cell is simulated from its schematic. The fullscale, jitter and oscillator_drawn benches each find the corner's calibrated code by their own search and measure at it.

Results
-------

The benches have changed since these runs: the fixed-code benches raise DONE at 40 us, search the code inside their own transient, and the fullscale and startup benches hold VD for the slow mode's balance (see the note on the slow mode's balance). The crossings were not run again on them, except the jitter bench, run again on commit 49e0b5e at every crossing after its estimate was taken over the three reversals of a period (see the note on the jitter estimate).

Every figure below comes from the run above with BENCH from the first column and CORNER from the column heading, on the circuit of commit 56f46fa (KLU, VE's trunk moved away from SW), written into the table by ``python3 -m fenrampvfc.crossings build/crossings COMMIT doc/crossings_table.rst``. The loop at ss_bcs_cold was run again on commit a64e4ed, after the mode flip-flop's fix, because it stopped there before (see the note on the mode flip-flop). The jitter rows come from runs on commit 49e0b5e, written into the table by ``python3 -m fenrampvfc.crossings --update jitter build/crossings 49e0b5e doc/crossings_table.rst``; their threshold term is the bound for noise independent from one reversal to the next. The source column gives what was simulated for the cells under test: the extracted core is the drawn ``vfc_oscillator`` from its extracted netlist, with the schematics of the cells around it.

.. include:: crossings_table.rst

Every row of the specification that these benches print holds at every crossing: opamp_stability, duty_cycle, jitter, loop_stability and, on the drawn core alone, fs_frequency_calibrated. Of the project's own rows, the VE ripple at 1% and the return from zero input hold at every crossing, but the eight-point INL from 1% misses its 0.5 %FS at ff_hot (0.69), ss_bcs_hot (0.51) and ff_wcs_cold (0.53). In each of them a single point stands out, 50% at ff_hot (508.75 kHz against 500.1 on the line through full scale) and at ss_bcs_hot, 75% at ff_wcs_cold. The cause is not found, and the miss is listed as low_input_crossing. The inl row's own figure, over 10 to 100%, was not computed from these runs.

The two ramp slopes still differ by 2.3 to 4.2% against the ramp budget of 2%, as at the locked corners (listed as slope_match). The loop delay stays within 7 ns at every crossing, down to 0.8 ns at ff_wcs_cold, where the phase lead across R5 outruns the delay of the fast devices. The triangle mean after DONE reads -30.8 mV at ff_wcs_cold in the fullscale testbench, beyond the -20.9 mV of the locked corners, with DONE raised at 20 us while the fast loop was still settling, and the thresholds' margin to the op-amp's swing after 200 us at zero input falls to 8 mV at ss_bcs_cold.

The fast passives set the calibrated code, whatever the devices: codes 25 to 28 with bcs passives, and 6 at ff_wcs_cold. ss_bcs_cold leaves three codes above its calibrated code.

Sequencing
----------

The sequencing testbench (``benches/sequencing.sp``) runs the whole circuit with the calibration logic co-simulated, as the startup testbench does, but raises EN at 2 us with only the logic supply up. VDD, VMID, VFS, VIN and IBIAS ramp from 10 to 11 us, each through the source impedance of the bench fixture. The input steps from full scale to half scale at 92 us, and the figures are measured as in the startup testbench, in the same windows. It was run once, at tt:

.. code-block:: text

   signoff sim benches/crossings.toml sequencing --corner tt --out build/crossings/sequencing-tt

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Result
     - Limit
     - Met
   * - Calibration done after EN (``done_us``)
     - 66.6 us
     - at most 80 us
     - yes
   * - Triangle mean within 20 mV of final, after EN (``mean_settle_us``)
     - 66.0 us
     - at most 80 us
     - yes
   * - Full-scale frequency (``fs_freq_mhz``)
     - 0.9957 MHz
     - 0.98 to 1.02 MHz
     - yes
   * - Mid-scale error (``mid_error_pct``)
     - 0.04 %FS
     - -2 to 2 %FS
     - yes
   * - Calibrated code (``trim_code``)
     - 15
     -
     -

These figures are from the circuit of commit 56f46fa. The same run on the circuit of commit 39a80b9 read DONE at 66.6 us and the mean settled at 66.0 us after EN as well, with 0.9986 MHz at full scale. An earlier run on the circuit of commit b3bce69 (preset only while EN is low, before the slow mode) read DONE at 67.5 us and the mean settled at 77.0 us after EN, 3 us inside the limit, because VE rose to 2.21 V when VDD arrived and the mean started 270 mV low (see the note on enable before supply).

Slow-mode balance
-----------------

The fullscale bench finds the slow mode's settled mean from VD held at two levels (see the note on the slow mode's balance). The balance check (``benches/balance_check.sp``) holds VD at the level that the fullscale bench predicts for the balance until 60 us, while the slow path settles from power-up, then lets it go and runs 200 us of the slow mode, about one time constant of the slow loop. A preset 1 mV off the balance would drift by about 0.5 mV over that time. It was run once at tt and once at ss_cold, at the code and VD level from single fullscale runs at those corners on the circuit of commit a3a650a (extracted core, outside CI):

.. code-block:: text

   signoff sim benches/crossings.toml balance_check --corner tt --at code=15 --at vd_offset=0.101481
   signoff sim benches/crossings.toml balance_check --corner ss_cold --at code=5 --at vd_offset=0.149621

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Predicted balance
     - Mean, first 10 us
     - Mean, last 10 us
     - Largest period mean off the first
   * - tt
     - 8.71 mV
     - 8.87 mV
     - 8.73 mV
     - 0.13 mV
   * - ss_cold
     - 6.66 mV
     - 6.72 mV
     - 6.63 mV
     - 0.10 mV

The mean stayed within 0.2 mV of the predicted balance over the 200 us at both corners.
