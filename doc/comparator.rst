Comparator
==========

trova_comparator is a double-tail latch with two preamplifiers in parallel. When CLK rises, the NMOS main pair (M01, M02) discharges P1 and Q1 from VDD, and the LVT PMOS sub pair (M11, M12) charges P2 and Q2 from ground. P2 and Q2 drive the parallel devices (M31, M41), which discharge P1 and Q1 beside the main pair, crossed so that both preamplifiers push the same way. The latch inputs (M21, M22) let go of OUTP or OUTN as P1 or Q1 falls, and the latch (M23 to M26) regenerates. From mid-supply up, the main pair discharges P1 and Q1 and the latch tips before P2 and Q2 reach the parallel devices' threshold, so the sub pair adds nothing there. Near ground the main pair is cut off and the decision passes through the sub pair and the parallel devices alone. The crossover lies between 0.45 V and VDD/2 at tt.

=====================  ================  ============  ======================================================
Device                 Type              W / L (um)    Reason
=====================  ================  ============  ======================================================
M01, M02               nfet_01v8         4 / 1         offset at mid-supply (2.4 mV pair sigma)
M11, M12               pfet_01v8_lvt     8 / 1         offset below 0.45 V, where it decides alone; bounded
                                                       by the input capacitance that TOP_N can spare
M31, M41               nfet_01v8         2 / 1         their own offset near ground (3.4 mV pair sigma,
                                                       0.86 of it at the input)
M10                    pfet_01v8         0.84 / 1      sub tail: decision time at ss_cold with the larger
                                                       sub pair; a stronger tail lowers the sub path's gain
M00                    nfet_01v8         1 / 0.5       main tail
M21, M22               nfet_01v8         2 / 0.5       latch inputs
M23, M24               pfet_01v8         2 / 0.5       latch
M25, M26               nfet_01v8         1 / 0.3       latch
M03, M04, M13, M14     nfet, pfet        0.42 / 0.15   precharge of P1 and Q1, reset of P2 and Q2
M20                    pfet_01v8         2 / 0.15      latch tail
=====================  ================  ============  ======================================================

Where the conversion decides
----------------------------

In monotonic switching TOP_N sits at VREF/2 or below from the first decision on, so every decision taken with a small residue, which is the one that sets a code threshold, happens at a common mode between about 20 mV and VDD/2. In the eight-level run at tt every decision within 2 LSB of its threshold had its common mode between 21.9 mV (level 0, b0) and 0.898 V (level 7, b2), and the decisions above VDD/2 had residues of 3.4 LSB or more, so an offset there would have to exceed 24 mV to change a code (``make decisions`` on commit 5447949: adc_levels at tt, schematic with the extracted comparator, plates read 0.2 ns before each comparator clock).

Offset against common mode
--------------------------

Every threshold-setting decision is taken between about 20 mV and VDD/2, so that is where the comparator must hold its offset under mismatch. cmp_trip_cm finds the trip point of one mismatch sample at six common modes, and sign-off runs it at tt over 30 fixed-seed samples. The rows hold the sigma to 7 mV (one LSB at 1.8 V) at 30 mV and 0.2 V, and to 4 mV, the specification's mid-supply figure, at 0.45 V and VDD/2. The two points above VDD/2 are printed against 4 mV and gate nothing.

============  =======  ==============  ==============
Common mode   Limit    Before (mV)     Now (mV)
============  =======  ==============  ==============
30 mV         7        13.24           6.61
0.2 V         7        7.09            6.09
0.45 V        4        5.71            6.06, open
0.9 V         4        3.21            2.82
1.4 V         printed  7.79            5.17
1.77 V        printed  11.01           7.08
============  =======  ==============  ==============

Both columns are the sigma of 30 samples at tt on the extracted comparator (``signoff sim signoff/trova.toml cmp_trip_cm --corner tt --samples 30``), before on the comparator of commit 284869a and now on that of commit 5447949. The same run is recorded by ``make mismatch`` in doc/crossings.rst, whose trip tables the model's linearity sweep reads. The locked offset row at VDD/2 stays on cmp_offset.

Where the offset comes from
---------------------------

We find each pair's share at nominal matching by putting 1 mV in series with the gate of one side of the pair and reading how far the trip point moves (``make shares``, bisection to 10 uV). That gain times the pair's threshold sigma for its area is its share of the input-referred offset. The pair sigma is A sqrt(2/WL), with A of 3.4 mV um for nfet_01v8, 5.9 for pfet_01v8 and 10.9 for pfet_01v8_lvt. The gains are read on the extracted netlist, with the devices found by type, gate and drain.

Before the resize (comparator of commit 284869a):

====================  ========  ==========  ===============  ===============  ===============
Pair                  Area um2  Sigma (mV)  Gain, share at   Gain, share at   Gain, share at
                                            30 mV            0.45 V           0.9 V
====================  ========  ==========  ===============  ===============  ===============
main pair             6.0       1.96        0.00, 0.00       0.01, 0.01       1.00, 1.96
sub pair              5.0       6.89        0.99, 6.85       1.00, 6.89       0.00, 0.00
parallel devices      0.5       6.80        1.19, 8.08       0.17, 1.15       0.00, 0.00
latch inputs          1.0       4.81        0.18, 0.87       0.04, 0.21       0.13, 0.63
latch PMOS            1.0       8.34        0.21, 1.77       0.07, 0.57       0.16, 1.36
latch NMOS            0.3       8.78        0.01, 0.05       0.01, 0.05       0.01, 0.05
precharge             0.063     33.2        0.01, 0.21       0.00, 0.00       0.00, 0.00
reset                 0.063     19.2        0.01, 0.24       0.01, 0.24       0.00, 0.00
root sum of squares                         10.78            7.02             2.47
30 samples                                  13.24            5.71             3.21
====================  ========  ==========  ===============  ===============  ===============

Now (commit 5447949):

====================  ========  ==========  ===============  ===============  ===============
Pair                  Area um2  Sigma (mV)  Gain, share at   Gain, share at   Gain, share at
                                            30 mV            0.45 V           0.9 V
====================  ========  ==========  ===============  ===============  ===============
main pair             4.0       2.40        0.01, 0.02       0.00, 0.00       1.00, 2.40
sub pair              8.0       5.45        1.01, 5.48       1.00, 5.45       0.01, 0.03
parallel devices      2.0       3.40        0.86, 2.91       0.15, 0.51       0.00, 0.00
latch inputs          1.0       4.81        0.14, 0.66       0.04, 0.18       0.14, 0.66
latch PMOS            1.0       8.34        0.16, 1.36       0.06, 0.52       0.18, 1.51
latch NMOS            0.3       8.78        0.00, 0.00       0.00, 0.00       0.01, 0.05
precharge             0.063     33.2        0.00, 0.00       0.00, 0.00       0.01, 0.21
reset                 0.063     19.2        0.00, 0.00       0.01, 0.12       0.00, 0.00
root sum of squares                         6.39             5.50             2.92
30 samples                                  6.61             6.06             2.82
====================  ========  ==========  ===============  ===============  ===============

Shares are in mV. On the present comparator the shares add up to within 10 % of the 30 samples at all three common modes. On the earlier one they came 19 % low at 30 mV, 23 % high at 0.45 V and 23 % low at 0.9 V. The threshold coefficients leave out current-factor mismatch, which matters where a pair has overdrive (the main pair at 0.9 V) and in the small parallel devices, and a sigma from 30 samples is itself uncertain by about 13 %.

The first table shows where the offset near ground came from. The parallel devices, at 0.5 um2, had as much pair sigma as the sub pair, and they sat behind a sub-path gain of only 0.84. Doubling or quadrupling the sub tail was expected to raise that gain, but it lowered it: with the tail at 1/1 and 2/0.5 um the parallel devices' gain rose to 1.53 and 1.81 on the schematic, which we read as the sub pair leaving weak inversion, so that P2 and Q2 split less before they reach the parallel devices' threshold. Larger parallel devices cost no input capacitance, and at 2/1 um their share fell from 8.1 to 2.9 mV. What is left near ground is the sub pair's own mismatch.

Input capacitance
-----------------

Each input's capacitance in reset is part of TOP_N's fixed part, which row top_plate_n holds to 0.7 to 1.3 u at every corner. TOP_N can only be trimmed upward, so the comparator's inputs may grow only by the room left under 1.3 u at the worst corner. cmp_cin steps each input from VDD to VDD/2 with the comparator in reset, as the N array's first step moves TOP_N, and divides the charge by that of one array unit on the same step.

Before the resize, top_cap gave 1.170 u at ff_hot with 0.644 u of it from the comparator, so each input may take 1.300 - 1.170 + 0.644 = 0.774 u there. tt and ss_cold leave 0.870 and 0.927 u. The rows hold each input to 0.77 u at every corner. The wiring estimates on the top plates (10 fF in each array and 5 fF in the core for each plate) stay as they are, as the reservation for the drawn top-plate nets.

=========  =========  ===================  ===================  ======================
Corner     Unit (fF)  INN before, fF (u)   INN now, fF (u)      top_plate_n before, now
=========  =========  ===================  ===================  ======================
tt         39.6       22.73 (0.574)        24.37 (0.615)        1.004, 1.047 u
ss_cold    46.1       23.84 (0.518)        25.81 (0.560)        0.891, 0.935 u
ff_hot     33.8       21.75 (0.644)        22.99 (0.681)        1.170, 1.209 u
=========  =========  ===================  ===================  ======================

Extracted comparator, cmp_cin and top_cap through ``signoff sim signoff/trova.toml`` at each corner, before on the comparator of commit 284869a and now on that of commit 5447949. INP reads within 0.03 fF of INN. On the schematic the present sizes give 0.604 u at ff_hot, so the drawn wiring adds 0.078 u (2.6 fF) to each input, where the earlier layout added about 4 fF with smaller devices.

On the schematic at ff_hot, one um2 of the LVT sub pair costs 1.73 fF at each input and one um2 of the main pair 1.5 fF. The sub pair went from 5 to 8 um2 and the main pair from 6 to 4 um2, which with the lighter drawn wiring leaves 0.09 u of room at ff_hot.

The sigma at 0.45 V
-------------------

At 0.45 V the sub pair decides alone (gain 1.00, against 0.00 for the main pair), so the sigma there is the sub pair's own mismatch. The main pair runs in weak inversion there, so P2 and Q2 reach the parallel devices' threshold and empty P1 and Q1 long before the main pair has moved them. On the schematic the sigma at 0.45 V followed the sub pair's area as about 16 mV um / sqrt(WL): 5.70 mV at 8 um2, 5.33 at 9 and 5.13 at 10. The 4 mV line needs about 16 um2 per side, which at 1.73 fF/um2 adds about 14 fF to each input at ff_hot, against 3 fF of room left. Moving area from the main pair does not close the gap either, because the main pair sets VDD/2: a 3 um2 main pair with a 10 um2 sub pair gave 3.66 mV there and 8.0 ns of decision time at ss_cold on the schematic.

Making the main pair take over at 0.45 V would need it to discharge P1 and Q1 within about a nanosecond at 0.45 V. An LVT main pair of 4/1.5 and 8/0.75 um, and parallel devices with a tail of their own, so that their current could not lift the main pair's source, left the main pair's gain at 0.45 V at 0.03 to 0.08 (``make shares`` on the schematic), so none of these was kept. The row stays in signoff/pending with its figure and its attempts in doc/failures.rst. Levels 3 and 4 take their last decisions at 0.39 and 0.52 V, so their thresholds carry this sigma of about 0.9 LSB.
