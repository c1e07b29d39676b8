Charge injection, attempt 2: a PMOS dummy
=========================================

Gate: a PMOS dummy clocked in antiphase beside the sampling PMOS on TOP_P, 36/0.7 um beside a 40/0.7 um PMOS with a 53 um NMOS dummy, or 12/0.6 um beside a 24/0.6 um PMOS with a 30 um NMOS dummy (sw_hold at tt and top_cap at every corner, schematic).

Figure: with the larger dummy the injection at levels 0, 3, 4 and 7 at tt came within 0.10 LSB, but TOP_P's fixed part spread 4.95 to 10.72 u over the corners, and -0.87 to +1.31 u with the smaller one, against the window of 0.7 to 1.3 u.

Why it was dropped: the dummy's own channel appears and vanishes as TOP_P passes about 0.8 V, so its capacitance changes with the input, and a charge-conservation model of the conversion with the gate's measured C(V) gave up to 0.9 LSB of bend in the transfer curve (doc/failures.rst, PMOS dummy on TOP_P).
