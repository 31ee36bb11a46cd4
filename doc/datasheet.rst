fenrampvfc ratiometric voltage-to-frequency converter
=====================================================

fenrampvfc converts the voltage of a bridge sensor to a square wave whose frequency is proportional to the input, 1.000 MHz at full scale after a start-up calibration. It is built on IHP SG13G2 with sg13_hv devices for a 3.0 to 3.6 V analog supply and -40 to 125 C, with its calibration logic on a 1.2 V rail.

A Miller integrator ramps a triangle up and down at Vin/(2·R1·C1), and a Schmitt trigger of CMOS inverters reverses the ramp at thresholds VDD·R5/R6 apart. The output frequency is

    f = R6·Vin / (4·R5·R1·C1·VDD)

so an input taken from a bridge on the same supply gives the same frequency at any supply. A slow loop moves the switching threshold of the trigger's first inverter so that the triangle stays centred on VMID over process and temperature (threshold automatic compensation, after Harada et al., "Design of a Threshold Automatic Compensation Circuit for a Voltage Controlled Oscillator Using a Schmitt-Trigger Circuit with CMOS Inverters", section 3.3). A 5-bit trim of C1 spans ±25% of R1·C1, and the calibration block sets it so that eight output periods last 256 cycles of the 32 MHz clock.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 18 58

   * - Pin
     - Direction
     - Level
     - Function
   * - VDD, VSS
     - supply
     - 3.0 to 3.6 V
     - analog supply and common ground
   * - VDDL
     - supply
     - 1.08 to 1.32 V
     - logic supply
   * - VIN
     - input
     - VMID to VMID + VDD/4
     - signal
   * - VFS
     - input
     - VMID + VDD/4
     - full-scale input, used during calibration
   * - VMID
     - input
     - VDD/2
     - mid-rail reference
   * - IBIAS
     - input
     - 10 uA into the pin
     - bias current
   * - CLK
     - input
     - VDDL logic
     - 32 MHz reference clock, needed until DONE is asserted
   * - EN
     - input
     - VDDL logic
     - low holds the calibration in reset and presets C2, rising starts the calibration
   * - FOUT
     - output
     - VDDL logic
     - output square wave
   * - DONE
     - output
     - VDDL logic
     - calibration done, trim held
   * - TRIM[4:0]
     - output
     - VDDL logic
     - calibrated code, for test

Operation
---------

Power-up
   VDD, VDDL, VMID and IBIAS must be up and settled before EN rises. C2, the compensation loop's capacitor, is preset to VMID only while EN is low, and a preset while VDD is still down leaves C2 empty. A run with EN raised 8 us ahead of the analog supply is given under the figures below. It was made at tt alone, so the order above is required.

Calibration
   While EN is low the logic is held in reset, SEL selects VFS and C2 is preset. After EN rises the logic waits 4 us, then counts CLK cycles over eight FOUT periods at each trial code: a binary search over the five bits, starting at code 16, followed by one step to the neighbouring code. The code whose count lies nearest 256 is held, SEL switches the integrator to VIN and DONE is asserted. DONE is asserted well inside the 80 us limit at every corner (calibration_time below). A stopped oscillator reads as the slowest count, so its code is treated as too high.

After DONE
   CLK may stop once DONE is high. At the first rising edge of the oscillator's switch signal after DONE the compensation loop changes to its slow mode, whose OTA current is two hundred times smaller, so that the loop follows supply and temperature without bending the transfer at low input. At the change the triangle's mean steps down by 3 to 10 mV, then settles to the slow mode's balance over a few hundred microseconds, always within 14 mV of it. A hold keeps the thresholds within the op-amp's swing while the input stays at zero, so that the oscillator restarts within about 1 us of the input's return.

Recalibration
   The trim is not run again after DONE. The frequency then drifts with temperature, mainly through the resistors' temperature coefficient (see below), so the application should pulse EN low when the temperature has moved by more than its error budget allows.

Analog pins
-----------

VIN and VFS each see R1 to the integrator's virtual ground beside R2 + R3 to VMID, and SEL connects one of them at a time. VMID takes the input's current back. The table gives the load of each analog pin at full scale, with the testbenches' sources (1 kOhm on VIN and on VFS, both stacked on a 500 Ohm VMID source, and 10 uA into IBIAS). Currents are positive into the pin and are averaged over whole output periods. VFS carries current only while SEL is high, so its figure is taken over the last eight output periods before DONE, during the calibration search. The figures come from the CI run of commit 89038a7 (extracted core).

.. include:: datasheet_pins.rst

VMID's peak-to-peak current is set by spikes of 1 to 5 ns at the reversals of the triangle, which reached -70 uA and +67 uA at tt. Between the spikes the current steps by 20 uA at each reversal (fullscale testbench at tt, a single run on the circuit of commit 3990d73, read from its waveforms).

A source resistance Rs on VIN that VFS does not share reads as a gain error of Rs/Rin, where Rin is VIN's resistance to VMID in the table. The calibration runs on VFS and cannot remove it. Rs must therefore stay under 0.1 % of the smallest Rin over the corners to keep the gain error under 0.1 %, that is under 44 Ohm (Rin 44.7 kOhm at ff_cold, 50.1 kOhm at tt), and this must hold at the largest value that the source's own temperature coefficient gives over -40 to 125 C. Rin follows rppd (+170 ppm/K, about 2.8 % over the temperature range), which the calibration does not see between calibrations, so it is smallest cold and with the fast passives. A source resistance shared by VIN and VFS, such as the testbenches' 1 kOhm, is taken out by the calibration at the temperature where it runs.

Characteristics
---------------

The table gives every row of the specification and of the project's own configuration, with its limit and its figure at each corner. Corners: tt (3.3 V, 27 C), ss_hot (3.0 V, 125 C), ss_cold (3.0 V, -40 C), ff_cold (3.6 V, -40 C, fast passives) and sf_cold (3.0 V, -40 C, typical passives); the ss corners take the slow passives. The drawn core (op-amp, ramp resistors and switch, trim array, Schmitt trigger with M4) is simulated from its extracted layout. The compensation loop, bias and level shifters are not drawn and are simulated from their schematics with estimated wire loads. An empty cell is a corner that the row is not judged at. The figures come from ``.ci/run`` on a clean clone of commit 89038a7, which met every row and ended SIGNOFF PASS, except the jitter row, which comes from ``signoff sim signoff/fenrampvfc.toml jitter --corner CORNER`` on commit 49e0b5e at each corner. Its noise analyses take the extracted op-amp with the ramp, trim array and Schmitt trigger from their schematics. A full-scale period holds three reversals, so the held integrator's noise is weighted by its second difference over the period, 16 sin⁴(π f T/2), and the threshold noise of node X enters as √6 times its rms: the bound for noise independent from one reversal to the next, within 0.03 % of the stationary second difference at every corner, since under 0.6 % of that noise's power lies below 1 MHz. The triangle's mean is judged where the slow mode settles: mean_settling against the slow mode's balance at the corner, and the mismatch row at each sample's balance, both found with VD held by the testbench.

.. include:: datasheet_rows.rst

Figures beyond the rows
-----------------------

.. include:: datasheet_figures.rst

Curves
------

.. figure:: calibration_search.png

   Trim code during calibration, tt, from the startup testbench on the circuit of commit 56f46fa (extracted core, logic co-simulated, ``make plots``). Codes 14 and 15 lie about equally far from 256 counts here, and the logic keeps the lower one on a tie.

.. figure:: transfer.png

   Frequency and its deviation from the best-fit line over 64 inputs from 5 to 100% of full scale, tt, at the model's calibrated code (15), from the real-number model with parameters from block simulations of the extracted core (``make model-transfer`` on commit 6b6d930). The bow, both ends low and the middle high, is the shape that a delay at each reversal gives.

.. figure:: temperature.png

   Full-scale frequency against temperature with the code found at 25 C held, tt process at 3.3 V, from the real-number model with parameters from block simulations of the extracted core at each temperature (``make model-temperature`` on commit 6b6d930).

Not simulated
-------------

- Mismatch is simulated at tt alone, 30 samples.
- The compensation loop, bias, level shifters and the routed calibration logic are not placed with the core, so the IP's total area and the wiring between these blocks are not known.
- Noise is an estimate from ``.noise`` of the held integrator and node X, since ngspice's devices are silent in transient.
- The crossings of the specification's ranges that the corners above leave out were run once each outside CI; their results are in the crossings note.
- The second full-scale range selected by a pin is not built.
- The startup testbench finds the slow mode's balance from one held level over the slow path's transconductance of 88 nS, which the fullscale testbench measures at 69 to 101 nS over the corners, so its balance is an estimate within about 2 mV. The mismatch testbench shifts each sample's hold onto the sample's own mean until it sits within about a millivolt of the balance, so the same error there is about a tenth of a millivolt. The fullscale testbench measures the balance from two held levels.
