Hold droop, attempt 3: the plain gate and seven others
======================================================

Gate: LVT NMOS 28/0.25 um in four fingers with a 7/0.25 um dummy, LVT PMOS 21/0.5 um in two fingers, without the leakage replica that attempt 4 adds (sw_hold on commit 271c982, ff_hot, schematic with the extracted comparator), and seven more gates in copies of the netlists.

Figure: 1.88 LSB at level 0, ff_hot, 1.62 V, and 1.52 LSB at 1.98 V, against the design limit of 0.1 LSB. The seven other gates drifted 0.47 to 3.35 LSB at 1.98 V.

Why it is out of reach: with tracking held at ss_cold, 0.1 LSB of drift needs an LVT PMOS near L = 1.7 um, whose channel charge is about 13 LSB of injection. The per-um figures of the devices (make gate_devices) and the arithmetic are in doc/failures.rst (sampling gate for a moving input and a constant trim).
