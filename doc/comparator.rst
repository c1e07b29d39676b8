Comparator
==========

trova_comparator is a double-tail latch with two preamplifiers in parallel. When CLK rises, the NMOS main pair (M01, M02) discharges P1 and Q1 from VDD, and the LVT PMOS sub pair (M11, M12) charges P2 and Q2 from ground. P2 and Q2 drive the parallel devices (M31, M41), which discharge P1 and Q1 beside the main pair, crossed so that both preamplifiers push the same way. The latch inputs (M21, M22) let go of OUTP or OUTN as P1 or Q1 falls, and the latch (M23 to M26) regenerates. From mid-supply up, the main pair discharges P1 and Q1 and the latch tips before P2 and Q2 reach the parallel devices' threshold, so the sub pair adds nothing there. Near ground the main pair is cut off and the decision passes through the sub pair and the parallel devices alone. The crossover lies between 0.45 V and VDD/2 at tt.

=====================  ================  ==========  =======================================================
Device                 Type              W / L (um)  Reason
=====================  ================  ==========  =======================================================
M01, M02               nfet_01v8         4 / 1       offset at mid-supply (2.4 mV pair sigma)
M11, M12               pfet_01v8_lvt     8 / 1       offset below 0.45 V, where it decides alone; bounded
                                                     by the input capacitance that TOP_N can spare
M31, M41               nfet_01v8         2 / 1       their own offset near ground (3.4 mV pair sigma,
                                                     0.6 of it at the input)
M10                    pfet_01v8         0.84 / 1    sub tail: decision time at ss_cold with the larger sub
                                                     pair; a stronger tail lowers the sub path's gain
M00                    nfet_01v8         1 / 0.5     main tail
M21, M22               nfet_01v8         2 / 0.5     latch inputs
M23, M24 / M25, M26    pfet / nfet       2 / 0.5,    latch
                                         1 / 0.3
M03, M04 / M13, M14    pfet / nfet       0.42 / 0.15 precharge of P1, Q1 and reset of P2, Q2
M20                    pfet_01v8         2 / 0.15    latch tail
=====================  ================  ==========  =======================================================

Where the conversion decides
----------------------------

DECISIONS

Offset against common mode
--------------------------

TRIPS

Where the offset comes from
---------------------------

SHARES

Input capacitance
-----------------

BUDGET

The sigma at 0.45 V
-------------------

ANALYSIS
