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

Every figure below comes from the run above with BENCH from the first column and CORNER from the column heading. The loop rows were run on the circuit of commit 39a80b9, which holds the compensation loop's slow mode and hold and the phase lead across R5. Every other row was run earlier, on the circuit of commit b3bce69, which has neither, and was not run again after the merge. The source column gives what was simulated for the cells under test: the extracted core is the drawn ``vfc_oscillator`` from its extracted netlist, with the schematics of the cells around it.

.. list-table::
   :header-rows: 1
   :widths: 26 18 9 9 9 9 20

   * - Bench, figure
     - Source
     - ff_hot
     - ss_bcs_hot
     - ss_bcs_cold
     - ff_wcs_cold
     - Row or budget

   * - opamp, ``phase_margin_deg``
     - extracted op-amp
     - 63.4
     - 61.8
     - 61.9
     - 53.8
     - at least 45 deg (opamp_stability), met

   * - opamp, ``ugf_mhz``
     - extracted op-amp
     - 101.4
     - 100.7
     - 146.7
     - 173.4
     - at least 80 MHz (op-amp budget), met

   * - ramp_check, ``slope_mismatch_pct``
     - extracted op-amp, schematic ramp
     - -3.70
     - -4.22
     - -3.44
     - -2.26
     - within 2 % (ramp budget, slope_match), not met

   * - schmitt_check, ``hysteresis_ratio``
     - schematic
     - 0.4999
     - 0.4997
     - 0.5000
     - 0.5004
     - 

   * - schmitt_check, ``full_on_threshold_v``
     - schematic
     - 1.354
     - 1.360
     - 1.303
     - 1.521
     - below VDD/2 (Schmitt trigger budget), met

   * - schmitt_check, ``delay_ns``
     - schematic
     - 4.7
     - 5.4
     - 4.3
     - 3.5
     - 

   * - shifters, ``up_flips``
     - schematic
     - 1
     - 1
     - 1
     - 1
     - 1 (up-shifter follows the logic), met

   * - shifters, ``up_delay_ns``
     - schematic
     - 3.93
     - 5.23
     - 3.37
     - 1.74
     - 

   * - shifters, ``up_static_ua``
     - schematic
     - 0.0006
     - 0.0002
     - 0.0000
     - 0.0000
     - no static current (up-shifter budget), met

   * - shifters, ``down_delay_ns``
     - schematic
     - 0.52
     - 0.72
     - 0.90
     - 0.40
     - under 5 ns (down-shifter budget), met

   * - fullscale, ``trim_code``
     - extracted core
     - 25
     - 25
     - 27
     - 5
     - 

   * - fullscale, ``freq_mhz``
     - extracted core
     - 1.0002
     - 0.9922
     - 0.9959
     - 0.9946
     - 

   * - fullscale, ``duty_pct``
     - extracted core
     - 49.30
     - 49.19
     - 49.49
     - 49.53
     - 48 to 52 % (duty_cycle), met

   * - fullscale, ``td_ns``
     - extracted core
     - 6.97
     - 8.06
     - 8.79
     - 6.98
     - under 7 ns (td_budget), not met at ss_bcs_hot and ss_bcs_cold

   * - fullscale, ``slope_mismatch_pct``
     - extracted core
     - -3.55
     - -4.09
     - -3.17
     - -2.72
     - within 2 % (slope_match), not met

   * - fullscale, ``mean_offset_mv``
     - extracted core
     - 4.56
     - 1.94
     - 3.10
     - -4.75
     - 

   * - fullscale, ``supply_ma``
     - extracted core
     - 0.333
     - 0.315
     - 0.313
     - 0.391
     - at most 1 mA (supply_current holds tt only)

   * - jitter, ``jitter_ps``
     - extracted op-amp, schematic leaves
     - 368
     - 377
     - 295
     - 227
     - at most 500 ps (jitter), met

   * - jitter, ``jitter_start_shift_pct``
     - extracted op-amp, schematic leaves
     - 0.20
     - 0.21
     - 0.20
     - 0.22
     - under 10 %, met

   * - oscillator_drawn, ``trim_code``
     - extracted core
     - 25
     - 25
     - 27
     - 5
     - 

   * - oscillator_drawn, ``fs_freq_mhz``
     - extracted core
     - 1.0016
     - 0.9933
     - 1.0052
     - 0.9985
     - 0.98 to 1.02 MHz (fs_frequency_calibrated), met

   * - loop, ``phase_margin_deg``
     - extracted core
     - 75.9
     - 75.9
     - 74.5
     - 0 (172 % overshoot)
     - at least 45 deg (loop_stability), not met at ff_wcs_cold

   * - loop, ``mean_before_step_mv``
     - extracted core
     - -3.39
     - -3.53
     - -6.63
     - 489.7
     - 




Every row of the specification that these benches print holds at every crossing, opamp_stability, duty_cycle, jitter and, on the drawn core alone, fs_frequency_calibrated, except loop_stability at ff_wcs_cold. On the merged circuit the loop testbench there reads a 172 % overshoot and 0 deg: the triangle's period mean sits about 985 mV above VDD/2 from 50 to 140 us with VE near 1.12 V, returns to within 2 mV of VDD/2 from 160 to 300 us, and is 999 mV high again at 400 us, so the oscillator sticks with TRI high for long stretches. The same testbench read 75.9 deg there on the circuit of commit b3bce69, before the slow mode, hold and phase lead. The cause lies in vfc_compensation or vfc_schmitt, which were not changed here, and was not found in the time given.

Two budgets of the architecture are missed, as they are at the locked corners. The two ramp slopes differ by 2.3 to 4.2 % against 2 %, worst at ss_bcs_hot, where ramp_check reads 3.61 V/us up and 3.77 V/us down. The loop delay td exceeds 7 ns with slow devices against fast passives: at ss_bcs_cold the fullscale triangle turns at 2.2801 V and 0.7258 V, 1.554 V peak to peak against a hysteresis of 1.500 V, on ramps of 3.05 and 3.15 V/us, which gives 8.79 ns. At ss_bcs_hot it is 1.549 V and 8.06 ns. Both lie in vfc_opamp, vfc_ramp and vfc_schmitt, which were not changed for this page.

The reworked loop's own testbenches (low_input, over eight points down to 1 % of full scale, and zero_return) were not run at the crossings, for lack of time after the merge. On the circuit of commit b3bce69 the earlier low_input testbench (code 14, 1 % of full scale) read 13.43, 13.10, 14.27 and 10.39 kHz at ff_hot, ss_bcs_hot, ss_bcs_cold and ff_wcs_cold, with VE swinging between 0.41 and 2.30 V. That is the loop following the triangle within each period, which the slow mode was added to stop.

The fast passives set the calibrated code, whatever the devices: codes 25 and 27 with bcs passives, and 5 at ff_wcs_cold. ss_bcs_cold leaves four codes above its calibrated code, one more than ff_cold among the locked corners.

Sequencing
----------

The sequencing testbench (``benches/sequencing.sp``) runs the whole circuit with the calibration logic co-simulated, as the startup testbench does, but raises EN at 2 us with only the logic supply up. VDD, VMID, VFS, VIN and IBIAS ramp from 10 to 11 us, each through the source impedance of the bench fixture. The input steps from full scale to half scale at 92 us, and the figures are measured as in the startup testbench, in the same windows. It was run once, at tt:

.. code-block:: text

   signoff sim benches/crossings.toml sequencing --corner tt --out build/crossings/sequencing-tt-direct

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
     - 0.9986 MHz
     - 0.98 to 1.02 MHz
     - yes
   * - Mid-scale error (``mid_error_pct``)
     - 0.08 %FS
     - -2 to 2 %FS
     - yes
   * - Calibrated code (``trim_code``)
     - 15
     -
     -

These figures are from the circuit of commit 39a80b9, with the reworked compensation loop: the mean settles 14 us before the limit. An earlier run on the circuit of commit b3bce69 (preset only while EN is low) read DONE at 67.5 us and the mean settled at 77.0 us after EN, 3 us inside the limit, because VE rose to 2.21 V when VDD arrived and the mean started 270 mV low (see the note on enable before the analog supply).
