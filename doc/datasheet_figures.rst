.. list-table::
   :header-rows: 1
   :widths: 36 30 34

   * - Figure
     - Value
     - Source and run
   * - Area of the drawn core (op-amp, ramp, trim, Schmitt trigger)
     - 71,404 um2 (116.7 by 611.9 um), of which the op-amp 7,695 um2
     - layout of commit 971c8c7, ``signoff run signoff/vfc_oscillator.toml`` (vfc_oscillator.area_um2)
   * - Area of the calibration logic
     - 26,486 um2 die (162.7 by 162.7 um), 15,867 um2 core, 8,299 um2 of standard cells (578 cells, 62 flip-flops)
     - routed layout of commit 2c1d0de, ``signoff sim signoff/fenrampvfc.toml flow``
   * - Calibration logic timing, 32 MHz, slow and fast corners with 5% derate
     - setup slack 4.64 ns, hold slack 0.124 ns, no violation
     - routed layout, same run
   * - VDD current at full scale, code 15, tt
     - 0.337 mA at 3.0 V, 0.369 mA at 3.3 V, 0.405 mA at 3.6 V
     - extracted core, circuit of commit 56f46fa, ``signoff sim benches/crossings.toml supply --corner tt --at vdd=3.0,3.3,3.6``
   * - Full-scale frequency against supply at a fixed code (15, tt)
     - 0.9909 MHz at 3.0 V, 0.9952 MHz at 3.3 V, 0.9984 MHz at 3.6 V (1.25%/V), mostly through the loop delay, which falls from 3.39 to 2.09 ns
     - extracted core, same run
   * - Largest gate voltage at 3.6 V (ff_cold), against the process specification's 3.3 V rating for sg13_hv VGS
     - select switches 3.66 V, level shifters 3.66 V, ramp switch and Schmitt outputs 3.63 V, supply-side gates 3.60 V, VE 1.43 V
     - extracted core, circuit of commit 56f46fa, ``signoff sim signoff/fenrampvfc.toml startup --corner ff_cold``
   * - Start-up with EN raised 8 us before VDD, VMID and IBIAS
     - DONE 66.6 us and the triangle mean within 20 mV 66.0 us after EN, code 15, 0.9957 MHz at full scale (limits 80 us, 80 us and 0.98 to 1.02 MHz)
     - extracted core, circuit of commit 56f46fa, ``signoff sim benches/crossings.toml sequencing --corner tt``
   * - Triangle mean at full scale without mismatch, in mV from VDD/2: the fast mode's balance, the mean after DONE and the slow mode's balance
     - tt +2.9, -3.3, +9.0; ss_hot -1.0, -3.8, +9.4; ss_cold +3.2, -4.5, +7.0; ff_cold +5.5, -4.4, +9.8; sf_cold +3.0, -2.7, +7.4; the VMID pin itself sits 6.7 to 10.0 mV above VDD/2 on the testbench's 500 Ohm source
     - extracted core, each corner's calibrated code, ``.ci/run`` on commit 89038a7, the same figures as on commit e2f481c (fullscale: mean_fast_mv, mean_offset_mv, mean_slow_mv, vmid_offset_mv)
   * - Frequency drift after a 25 C calibration, tt process, 3.3 V
     - -251 ppm/C on average from -40 to 125 C: +1.41% at -40 C (1.0083 MHz) and -2.74% at 125 C (0.9671 MHz) against 0.9943 MHz at 25 C, code 15 held
     - model with parameters from block simulations of the extracted core at each temperature, ``make model-temperature`` on commit 6b6d930

Every device that sees the full supply is drawn at the length that the rating assumes, so the excess of up to 0.36 V at 3.6 V is on the gate voltage alone. The process specification rates hv VGS at 3.3 V at 27 C. Use above 3.3 V is outside that rating, and its lifetime is not characterised here.
