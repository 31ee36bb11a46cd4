Hold gated by the mode flip-flop
================================

The hold as first merged had two clamps acting in both modes, which stopped the loop bench's fast loop at 10% input and turned the lower clamp on at the balance at ff_cold (see the notes on the hold in the loop bench and on the lower hold). The lower clamp was removed, since the first inverter's threshold flattens out near 0.47 VDD as M4 saturates, which keeps the lower threshold 0.06 to 0.13 V inside the op-amp's swing. The upper clamp was first gated by the mode flip-flop's output, so that it acts in the slow mode alone.

The zero_return bench then read a first edge 12.86 us after the input's return at tt, as the first cut had, with VD at 3.30 V (``signoff sim signoff/fenrampvfc.toml zero_return --corner tt``, extracted core). The flip-flop samples DONE at an SW edge, and with the input at zero the oscillator has stopped, so no edge came and the hold never acted. The clamp is now gated by DONE itself: the same run reads a first edge 0.92 us after the return, 0.03% from the settled frequency 20 us later, with both thresholds 0.35 V inside the op-amp's swing.

The loop bench, which stays in the fast mode, still stopped at 8.2 us with "Timestep too small" at node vdd at a 20 ns step limit, with the hold gated off there. At a 10 ns limit it runs to its end and reads 75.5 deg (``signoff sim signoff/fenrampvfc.toml loop --corner tt``, extracted core, before the VMID decoupling). The cause of the failure at 20 ns was not isolated.
