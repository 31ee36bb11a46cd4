Reference frequency of the zero-return bench
============================================

The first zero_return deck took its settled half-scale frequency from the periods just before the zero input, while the loop was still in the fast mode. After the return the part runs in the slow mode, and the bench read +2.05% at tt (`signoff sim signoff/fenrampvfc.toml zero_return --corner tt`, schematic), +3.06% at ss_cold and +2.45% at ff_cold 20 us after the return, whichever hold vd had rested on.

The fast mode is not the state the part settles in. At half scale its ±50 mV ripple on vd moves the thresholds within each period, and the low_input bench read 507.7 kHz at half scale in the slow mode at tt against 497.8 kHz in the fast mode.

The deck now runs twice. The first run raises DONE at 20 us and takes the settled frequency in the slow mode from 47 to 62 us. The second run holds the input at zero and returns it. With that reference the frequency 20 us after the return read +0.06% at tt.

The zero-return sequence has since moved into the low_input deck, after its 1% step. The reference is half scale in the slow mode over 661 to 676 us, and DONE is lowered after it, which returns the loop to the fast mode ahead of the zero input, so the reference is still taken in the mode that the part settles in (see the note on the CI run time).
