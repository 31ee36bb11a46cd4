Slow OTA following the triangle's peaks
=======================================

The first slow path of vfc_compensation ran its own input pair at 10 nA, with mirrors at W/L 0.4u/400u, straight from TRI. With TRI held by a source at full-scale amplitude and 1 MHz, VD held at 1.73 V, and the slow mode selected (a test of the cell alone at tt, schematic), the period-averaged output current crossed zero with the triangle's mean 70 mV above VMID, against under 1 mV for the same test at 100 kHz.

At 10 nA the pair's tail node can fall only about 0.6 V/us, while the full-scale triangle falls at 3.3 V/us. The tail node stayed near the peak of TRI, and the pair conducted only near the peaks, so it weighed the peaks rather than the mean.

A pair run at 1 uA, with its output cut 100 times in the mirrors, slewed fast enough but still moved the balance 31 mV at 1 MHz, because the diode nodes then swung into weak inversion on every half period, where 100:1 mirrors of unlike geometry do not keep their ratio.

The fix keeps the 10 nA pair with its 1:1 mirrors of one geometry and feeds it through a filter of 1 MOhm (rppd) and 5 pF (cap_cmim). The gate draws no current, so the filter keeps the mean, and a linear filter keeps the half-wave symmetry of the triangle, so the balance stays at the mean. The filtered wave at full scale falls at about 0.16 V/us.
