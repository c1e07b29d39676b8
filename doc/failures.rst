Design failures
===============

Each entry is a design failure met while building TROVA, with its cause and the fix or the state it was left in. Figures are from the schematic (ngspice through ``signoff sim``) unless an entry says otherwise.

Sampling switch with standard-threshold devices
-----------------------------------------------

A transmission gate of standard NMOS and PMOS devices had an on-resistance of 20 to 145 kOhm near mid-supply at ss_cold (1.62 V, -20 C), depending on its widths, because the NMOS threshold (with body effect) and the PMOS threshold leave a band around 0.9 V where neither conducts. The sampling gate (trova_tgate) uses LVT devices for both, which brings the worst on-resistance at ss_cold to 1.5 to 3 kOhm.

Leakage of the LVT sampling PMOS at ff_hot
------------------------------------------

At level 7 the held TOP_P falls by about VREF/2 during the conversion while VIN stays at 0.98 VREF, so the off LVT PMOS sees about 40 mV of source-gate voltage below threshold and up to 1 V across it. At ff_hot this leakage pushes TOP_P up during the conversion. The design limit is 0.1 LSB of droop (row hold_droop). Three sizes were run (sw_hold at ff_hot, 1.62 V and 1.98 V, and at tt for injection, with a 20 fF capacitor standing in for each comparator input):

========================  ===========================  ====================  ===============================
PMOS W/L (um)             droop at level 7, ff_hot     injection, level 7    worst Ron at ss_cold
========================  ===========================  ====================  ===============================
30 / 0.5                  1.63 LSB (1.62 V)            1.24 LSB (tt)         1.5 kOhm
16 / 0.6                  0.41 LSB (1.62 V)            0.67 LSB (tt)         3.0 kOhm
20 / 0.8                  0.15 LSB (1.98 V)            1.25 LSB (tt, 1.98 V) not run
========================  ===========================  ====================  ===============================

Leakage falls with length, but injection grows with gate area and the on-resistance with L/W, so no plain gate meets both design limits. We chose 16/0.6, which gives the smallest sum of droop and injection at level 7. The droop and injection rows stay open in signoff/pending with these figures. A dummy switch or a bootstrapped gate would fix both, but the sampling switch is kept plain.

Standard PMOS tie with minimum length
-------------------------------------

A standard PMOS of L = 0.15 um tying TOP_N to VREF leaked 0.12 to 0.35 uA at ff_hot, which moves level 0 by several LSB. At L = 0.3 um the same device leaks about 10 pA (trova_tie).

Charge injection of the first sampling gate
-------------------------------------------

With a 30/0.5 LVT PMOS in the sampling gate, sw_hold at tt gave injection of -0.28, -0.13, +0.14 and +1.24 LSB at levels 0, 3, 4 and 7. The PMOS channel charge dominates near VDD, so level 7 alone would have moved by more than one code. The PMOS was cut to 16/0.6 (table above), which gives -0.29, -0.16, -0.01 and +0.67 LSB.
