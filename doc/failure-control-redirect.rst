Comparisons in a control block read as redirections
===================================================

The first run of the cosim_check bench at tt printed an empty done_us and a sel of 7e-08. In an ngspice control block, ``>`` and ``<`` inside a ``let`` expression redirect output and input, so ``v(done) < 0.5`` read a file named 0.5 and ``v(sel)[last] > 0.5`` wrote one.

The benches now compare with ``lt`` and ``gt``, and take no measurement with ``meas``, which would print lines that read as figures.
