Hold droop, attempt 4: the gate with a leakage replica on TOP_N
===============================================================

Gate: LVT NMOS 28/0.25 um in four fingers with a 7/0.25 um dummy, LVT PMOS 21/0.5 um in two fingers, and an always-off LVT PMOS of 4/0.42 um in two fingers from the pin to TOP_N, with the tie in two fingers (sw_hold at ff_hot, schematic with the extracted comparator).

Figure: -0.347 LSB at level 0, ff_hot, 1.98 V, and -0.338 LSB at 1.62 V, against the design limit of 0.1 LSB. Levels 3, 4 and 7 stay within 0.29 LSB.

Why it stops there: the replica matches the sampling PMOS's leakage with the pin at VREF (822 against 818 nA into a plate at 0.04 V, DC at ff_hot), which sets the converter's rows. With the pin at 0.98 VREF, where this row holds the pin, its shorter channel turns off more slowly and it leaks 406 nA against 330 nA, so TOP_N gains more than TOP_P. A replica of the PMOS's own length would follow it at every pin voltage, but at 21/0.5 um it takes TOP_N's fixed part to 1.42 u at ff_hot, against 1.3 u (doc/failures.rst, sampling gate's leakage toward a pin at a rail).
