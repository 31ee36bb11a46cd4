Integrator op-amp offset above 1 mV
===================================

The input offset sigma of vfc_opamp is budgeted at 1 mV. An input pair of 100 um2 a device gives 0.7 mV a device, but the difference of two devices is 1 mV before the PMOS mirror adds its own share. A fixed-seed mismatch run of 300 samples on the first cut, with the op-amp as a follower at 1.9 V and tt, read 1.56 mV.

The input pair grew to 160 um2 a device and the mirror to W 32u L 0.6u, and the first stage took 100 uA of the 250 uA so that the mirror's transconductance is a smaller share of the pair's. A 100-sample run then read 1.12 mV. Longer mirror devices lower the offset further but move the mirror pole toward the crossover, and at L 1u the phase margin fell to 43 degrees at tt. The remaining 0.12 mV is open. At three sigma the offset is 3.4 mV, still under the 5 mV that the timing and error budgets price at 0.14% INL.
