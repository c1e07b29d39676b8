Charge injection, attempt 1: PMOS sizes without a dummy
=======================================================

Gate: an LVT PMOS of 30/0.5 or 16/0.6 um beside the first LVT NMOS (10/0.15 um), with a 20 fF capacitor standing in for each comparator input, and 32/0.6 um beside the NMOS 60/0.15 um with a 45 um NMOS dummy and the extracted comparator; no PMOS dummy (sw_hold at tt, schematic).

Figure: 1.24, 0.67 and 1.70 LSB at level 7, tt, against the design limit of 0.1 LSB. The PMOS's channel charge near VDD grows with its W x L, and the smaller devices do not track at ss_cold (doc/failures.rst, slow tracking near 1 V at ss_cold).
