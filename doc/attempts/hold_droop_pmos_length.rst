Hold droop, attempt 1: a longer LVT PMOS
========================================

Gate: the first LVT NMOS (10/0.15 um) with an LVT PMOS of 30/0.5, 16/0.6 or 20/0.8 um, the pin still during the conversion, and a 20 fF capacitor standing in for each comparator input (sw_hold at ff_hot, schematic).

Figure: held-plate drift at level 7 of 1.63 LSB (30/0.5 um, 1.62 V), 0.41 LSB (16/0.6 um, 1.62 V) and 0.15 LSB (20/0.8 um, 1.98 V), against the design limit of 0.1 LSB.

Why it stops there: the PMOS's off leakage falls with its length, but its on-resistance grows with L/W. 16/0.6 um left TOP_P 2.85 LSB short of the source at ss_cold, against 0.25 LSB, and 20/0.8 um has the larger L/W; the gate that tracks took a 32/0.6 um PMOS, which drifted 0.70 LSB at 1.62 V. The runs and their arithmetic are in doc/failures.rst (slow tracking near 1 V at ss_cold; sampling gate for a moving input and a constant trim).
