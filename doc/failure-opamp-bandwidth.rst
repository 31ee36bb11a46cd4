Integrator op-amp crossover too low
===================================

The first cut of vfc_opamp ran a 60 uA tail and a 190 uA second stage with a 0.6 pF Miller capacitor and a 1 kOhm nulling resistor. The opamp bench at tt read a loop crossover of 60 MHz and a phase margin of 59 degrees, against at least 80 MHz at every corner.

The Miller capacitor was too large for the input pair's transconductance, and the output pole sat too close to the crossover to allow a smaller one. The fix moved current into the first stage (100 uA tail, 150 uA second stage, still 250 uA in all), cut the Miller capacitor to 0.44 pF and raised the nulling resistor to 4.2 kOhm, so that its left-half-plane zero sits near the crossover above the output pole. The opamp bench then read 117 MHz and 63 degrees at tt and at least 100 MHz and 52 degrees at every corner.
