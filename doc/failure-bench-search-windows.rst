Code search and settling windows
================================

Three bench faults were met while moving the fixed-code benches to each corner's calibrated code.

- The code search first ran 11 us a code and read the fourth rising edge after 5 us. On the extracted core at ss_hot the period at code 31 exceeds 1.5 us, so no fourth edge came and the search stopped ("search_period_31 equals what?"). The runs were made 12.5 us long, and the search has since moved inside each deck's own transient, where code 31 gets a window of 4.4 times 1.75 times code 0's period (see the note on the CI run time).
- zero_return holds half scale, so its search first ran at half scale, where the periods double, and stopped the same way at ss_cold. The deck now runs the search at full scale and returns to half scale after it.
- The startup post took the triangle's final mean from every period centred before the window's end, which took in the period across the step to half scale at 92 us (97.6 mV off) and failed the settling measurement. Only periods that end inside the window now count.
