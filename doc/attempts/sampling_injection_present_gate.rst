Charge injection, attempt 3: the present gate
=============================================

Gate: LVT NMOS 28/0.25 um in four fingers with a 7/0.25 um dummy, LVT PMOS 21/0.5 um in two fingers, the never-switched P capacitor at 127 units on VSS, so that the P array no longer takes the injection up by code (sw_hold on commit 271c982, tt, schematic with the extracted comparator).

Figure: 0.82 LSB at level 0, tt, the NMOS's charge that a 1 kOhm source leaves on the plate, and 0.78 LSB at the top of the range from the PMOS, against the design limit of 0.1 LSB.

Why it is out of reach: 0.1 LSB needs a PMOS with W x L under about 2 um2, which leaves a tracking lag near 0.5 LSB at ss_cold and about 5 LSB of drift at ff_hot. The candidates and the arithmetic are in doc/failures.rst (sampling gate for a moving input and a constant trim).
