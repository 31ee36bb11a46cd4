Slow OTA following the triangle's peaks
=======================================

The first slow path of vfc_compensation ran its own input pair at 10 nA, with mirrors at W/L 0.4u/400u, straight from TRI. In a test of the cell alone at tt (schematic), with TRI driven by a source at full-scale amplitude and 1 MHz, vd held at 1.73 V and the slow mode selected, the period-averaged output current crossed zero with the triangle's mean 70 mV above VMID.

At 10 nA the pair's tail node can fall only about 0.6 V/us, while the full-scale triangle falls at 3.3 V/us. The tail node stayed near the peaks of TRI, and the pair weighed the peaks rather than the mean.

A pair at 1 uA with 100:1 mirrors of unlike geometry (4u by 40u diodes, 0.4u by 400u outputs) slewed fast enough but moved the balance 31 mV at 1 MHz and 0.4 mV at 100 kHz: on the bare triangle its diode nodes swung into weak inversion every half period, where such mirrors do not keep their ratio. A 10 nA path behind a filter settled too slowly, since its gates, at the same overdrive and area as the fast path's and 200 times less current, take some 50 us.

The slow path now runs its pair and diodes at 1 uA, so that no node in the path is slower than about 0.5 us, and feeds the pair through 1 MOhm (rppd) and 5 pF (cap_cmim). The full-scale triangle then reaches the pair at about 20 mV, where the pair is linear and the 100:1 mirrors stay in strong inversion. The gate draws no current, so the filter keeps the mean, and a linear filter keeps the triangle's half-wave symmetry. The mirrors are built from one 0.4u by 40u unit, ten in parallel for a diode and ten in series for an output. Ten in series gave 1.7% (PMOS) and 4.5% (NMOS) more than a hundredth of ten in parallel, so the NMOS output units are 41.2u long. The same test then read -1.4 mV at 1 MHz before that trim, with the two saturated output currents 0.3% apart after it.
