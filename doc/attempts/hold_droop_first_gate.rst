Hold droop, attempt 2: the first gate with the pin moving
=========================================================

Gate: LVT NMOS 60/0.15 um with a 45 um NMOS dummy, LVT PMOS 32/0.6 um. The pin is stepped to 0.98 or 0.02 VREF, whichever is farther from the level, 5 ns after the sampling instant, as a multiplexed monitor moves it (sw_hold on commit 29e868c, ff_hot, schematic with the extracted comparator).

Figure: 1.38 LSB of drift at level 0, ff_hot, 1.62 V, against the design limit of 0.1 LSB. The short NMOS leaks from the pin into a held plate near ground at 110 C.

Next step taken: the NMOS went to L = 0.25 um, which cuts its leakage about tenfold (doc/failures.rst, sampling network with a moving input: starting point).
