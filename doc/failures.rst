Design failures
===============

Each entry is a design failure met while building TROVA, with its cause and the fix or the state it was left in. Figures are from the schematic (ngspice through ``signoff sim``) unless an entry says otherwise.

Sampling switch with standard-threshold devices
-----------------------------------------------

A transmission gate of standard NMOS and PMOS devices had an on-resistance of 20 to 145 kOhm near mid-supply at ss_cold (1.62 V, -20 C), depending on its widths, because the NMOS threshold (with body effect) and the PMOS threshold leave a band around 0.9 V where neither conducts. The sampling gate (trova_tgate) uses LVT devices for both, which brings the worst on-resistance at ss_cold to 1.5 to 3 kOhm.

Leakage of the LVT sampling PMOS at ff_hot
------------------------------------------

At level 7 the held TOP_P falls by about VREF/2 during the conversion while VIN stays at 0.98 VREF, so the off LVT PMOS sees about 40 mV of source-gate voltage below threshold and up to 1 V across it. At ff_hot this leakage pushes TOP_P up during the conversion. The design limit is 0.1 LSB of droop (row hold_droop). Four sizes were run (sw_hold at ff_hot, 1.62 V and 1.98 V, and at tt for injection; the first three with a 20 fF capacitor standing in for each comparator input, the fourth with the extracted comparator and the frame of the design, where the gate opens at c3 falling):

========================  ===========================  ======================  ===============================
PMOS W/L (um)             droop at level 7, ff_hot     injection, level 7      worst Ron at ss_cold
========================  ===========================  ======================  ===============================
30 / 0.5                  1.63 LSB (1.62 V)            1.24 LSB (tt)           1.5 kOhm
16 / 0.6                  0.41 LSB (1.62 V)            0.67 LSB (tt)           3.0 kOhm
20 / 0.8                  0.15 LSB (1.98 V)            1.25 LSB (tt, 1.98 V)   not run
32 / 0.6                  0.70 LSB (1.62 V)            1.70 LSB (tt)           tracking 0.155 LSB (1 kOhm)
========================  ===========================  ======================  ===============================

Leakage falls with length, but injection grows with gate area and the on-resistance with L/W, so no plain gate meets both design limits. We first chose 16/0.6, which gives the smallest sum of droop and injection at level 7. It tracks too slowly (next entries), so the design now has 32/0.6 with an NMOS dummy, and the droop and injection rows stay open in signoff/pending with its figures (the fourth row, run with the gate of the design, 60/0.15 NMOS and 45 um NMOS dummy). A bootstrapped gate would fix both, but the sampling switch is kept plain.

Standard PMOS tie with minimum length
-------------------------------------

A standard PMOS of L = 0.15 um tying TOP_N to VREF leaked 0.12 to 0.35 uA at ff_hot, which moves level 0 by several LSB. At L = 0.3 um the same device leaks about 10 pA (trova_tie).

Charge injection of the first sampling gate
-------------------------------------------

With a 30/0.5 LVT PMOS in the sampling gate, sw_hold at tt gave injection of -0.28, -0.13, +0.14 and +1.24 LSB at levels 0, 3, 4 and 7. The PMOS channel charge dominates near VDD, so level 7 alone would have moved by more than one code. The PMOS was cut to 16/0.6 (table above), which gives -0.29, -0.16, -0.01 and +0.67 LSB.

TOP_P fixed capacitance at ff_hot
---------------------------------

With single-finger sampling devices the fixed part of TOP_P measured 1.34 u at ff_hot (top_cap), over the 1.3 u design limit, because the MIM unit is smallest at that corner while the junctions of the switch are not. Both sampling devices now have two fingers with the shared drain on TOP_P, which halves that junction and gives 0.95 to 1.23 u over the three corners.

Comparator latch PMOS mismatch
------------------------------

With latch PMOS devices of 1/0.3 um the latch's own mismatch added about 3.1 mV at the input (30 fixed-seed samples of a SPICE prototype), because the preamplifier gain is low by the time the latch tips. At 2/0.5 um it adds about 1.2 mV. A weaker latch of 1/1 um took 14 to 21 ns to resolve 1 mV at ss_cold and made wrong decisions at 0.9 to 1.59 V of common mode, and 2.8/0.7 um took 10.6 to 11.7 ns. We kept 2/0.5 um, which resolves 1 mV in 6.5 ns at ss_cold.

Comparator offset
-----------------

The offset sigma at mid-supply (cmp_offset, 30 samples at tt) was 3.7 mV with a 4/1 um main pair and the 1/0.3 um latch (prototype), and 3.20 mV with the same pair and the 2/0.5 um latch. A 4/1.5 um main pair, with the LVT sub pair cut to 5/1 um to keep each input under 22 fF in reset, gives 2.74 mV against the 3 mV design target.

Comparator current
------------------

A larger latch (PMOS 4/0.5, inputs 3/0.5 um) drew 452 fC a decision, 7.2 uA at 2 MS/s, and a weaker main tail (0.5/1 um) drew 448 fC through crowbar current in the latch. The chosen sizes draw 334 fC a decision at tt (5.3 uA with CMP toggling on every decision).

Set-reset latch loading the comparator
--------------------------------------

Without input buffers the NOR latch's held state loaded OUTP and OUTN unequally, which moved the trip point by up to 0.4 mV at ss_cold and spread it by 0.7 mV over common mode. A pair of inverters on each input removed this.

Glitches on the DAC controls of the synthesized logic
-----------------------------------------------------

With a 4-bit Gray-coded frame counter and decoded windows, the kit-gate netlist put runt pulses of 0.55 V on P_DN[4] and 0.18 V on N_DN[4] at edges that were not that bit's decision edge. The Gray code is free of function hazards, but the multi-level mapping of Yosys and ABC is not, and two internal nets switched in opposite directions. A 6-bit Johnson counter makes each window one two-input gate of flop outputs and each control one gate of at most three flop outputs. After the change no output moved by more than 45 mV away from its own edges (tt, ss_cold and ff_hot). The bit b0 now passes from CMP to DATA[0] at c0, which keeps the count at 24 flip-flops. This relies on the set-reset latch holding CMP from the falling edge of c11 to c0.

Unused buffers in the logic netlist
-----------------------------------

Yosys ``insbuf`` without a selection put five buffers on counter wires whose outputs went nowhere. It is now limited to output ports.

Slow tracking near 1 V at ss_cold
---------------------------------

The first sampling gate (LVT NMOS 10/0.15 um, LVT PMOS 16/0.6 um) left TOP_P 2.85 LSB short of the source after a step from VDD to 0.55 VDD at ss_cold with the 1 kOhm source (tracking bench, 146 ns window), against the 0.25 LSB design limit of row tracking. In adc_levels at ss_cold levels 4 and 5 read one code low. Near 1 V at ss_cold the NMOS is cut off by body effect and the PMOS has little overdrive, so the gate is at its worst there. The tracking window, the gate and the P array were changed together. Every figure below is from the schematic, tracking at ss_cold unless noted, with the comparator as extracted from its layout from the fourth row on.

=====================================================  ==============  ================================================
Change                                                 tracking        other effect
=====================================================  ==============  ================================================
first gate, SAMPLE falling at c3 rising (146 ns)       2.85 LSB
first gate, SAMPLE falling at c3 falling (167 ns)      1.88 LSB        the tie gets its own control, opening at c3 rising
NMOS 40/0.15 with a 30 um dummy, PMOS 24/0.6           0.355 LSB       injection at level 7, tt: 1.23 LSB
NMOS 60/0.15 with a 45 um dummy, PMOS 24/0.6           0.296 LSB       0.19 LSB with an 800 Ohm source
the same with a 12/0.6 PMOS dummy                      0.301 LSB       see the PMOS dummy entry below
NMOS 60/0.15 with a 45 um dummy, PMOS 32/0.6           0.155 LSB       level 7 at ff_hot reads 253 with the P array at
                                                                       125 u, 252 with it at 123 u (adc_levels)
=====================================================  ==============  ================================================

The last row is the design. Its P array's never-switched capacitor is 123 units, which takes up the PMOS injection near the top of the range (next entries), and adc_levels then reads 0.62, 1.05 and 1.62 LSB at tt, ss_cold and ff_hot.

Tracking bench started from a floating top plate
------------------------------------------------

The first version of the tracking bench settled TOP_P on the start rail for 20 ns only, while the logic's reset still held SAMPLE low for the first 15 ns, so TOP_P began its step from its floating operating point (0.15 V instead of 0 V and 0.69 V instead of VDD at ss_cold). It read the lag low. The bench now settles for 150 ns, and no figure of the earlier version is kept here.

PMOS dummy on TOP_P
-------------------

A PMOS dummy clocked in antiphase cancels most of the PMOS channel charge, but in hold its channel comes and goes as TOP_P passes about 0.8 V, where the threshold of a device with its body at VDD sits, and that voltage moves with the corner. The fixed part of TOP_P (top_cap, a 64-unit step from VDD/2) then spread with the corner: 4.95 to 10.72 u with a 36/0.7 dummy beside a 40/0.7 PMOS and a 53 um NMOS dummy, and -0.87 to +1.31 u with a 12/0.6 dummy beside a 24/0.6 PMOS and 30 um NMOS dummy (the first beside the full 128-unit capacitor, the second with it cut to 125 u). With the larger dummy the injection at levels 0, 3, 4 and 7 at tt came within 0.10 LSB (sw_hold, SAMPLE falling at c3 rising), but a charge-conservation model of the conversion with the gate's measured C(V) gave up to 0.9 LSB of bend in the transfer curve. The NMOS dummy is kept, since its channel is steady from 0 to about 1 V, and the PMOS has no dummy.

Injection taken up by the P array
---------------------------------

Without a PMOS dummy the sampling gate injects charge that grows with the input, up to 1.70 LSB at level 7 at tt and 2.45 LSB at ff_hot (sw_hold, PMOS 32/0.6). Near the top of the range, where the injection is large, the conversion takes the largest P-side steps, so a P array short of 256 units offsets it. With the never-switched capacitor at 123 units the P side carries 253.8 to 254.8 u (with the comparator as drawn), and the eight levels read within 1.62 LSB at every corner. Row top_plate_p (0.7 to 1.3 u, read by top_cap as the P side's capacitance less 255 units) stays open. Its four records, over ss_cold, tt and ff_hot:

=========================================================  =====================
P array and gate                                           top_cap, top_plate_p
=========================================================  =====================
128 u, PMOS 40/0.7 with a 36/0.7 dummy                     4.95 to 10.72 u
125 u, PMOS 24/0.6 with a 12/0.6 dummy                     -0.87 to 1.31 u
125 u, PMOS 24/0.6, no PMOS dummy                          -0.09 to 0.73 u
123 u, PMOS 32/0.6, no PMOS dummy (the design)             -1.24 to -0.21 u
=========================================================  =====================

The trim cannot follow the injection's spread over the corners, which is why level 7 reads 252 (1.62 LSB) at ff_hot.

First conversion at ff_hot
--------------------------

In the first cut, adc_powerdown (kit-gate logic) read level 7 as 252 in the first conversion after EN at ff_hot, while adc_levels (Icarus logic) read 251. Both views were run at ff_hot with the same level and TOP_P, TOP_N, SAMPLE, CMPCLK and the DAC controls saved, and TOP_P - TOP_N was read just before each comparator clock:

===================================  =======  ======  ======  ======  ======  ======  ======  ======
frame (first cut, ff_hot, level 7)   b7       b6      b5      b4      b3      b2      b1      b0
===================================  =======  ======  ======  ======  ======  ======  ======  ======
first after EN, kit gates (LSB)      +123.73  +59.78  +27.85  +11.92  +3.98   +0.03   -1.92   -0.88
eight-level sequence, Icarus         +123.74  +59.77  +27.81  +11.84  +3.85   -0.14   +1.86   +0.86
eight-level sequence, kit gates      +123.74  +59.77  +27.81  +11.84  +3.85   -0.14   +1.86   +0.86
===================================  =======  ======  ======  ======  ======  ======  ======  ======

The two logic views give the same residues, so the logic was not the cause. The first frame after EN drifts by about 0.04 LSB a cycle against a steady frame (its source was not traced further), and level 7's b2 decision lay within 0.14 LSB of its threshold, so the drift flipped b2 and the code moved from 251 to 252. The design's gate and P array trim put b2 0.26 LSB from its threshold (+0.26 LSB in adc_levels at ff_hot), and the first conversion and the eight-level sequence now both read 252. `make levels_gates` runs the eight levels with the kit-gate logic at ff_hot; its codes are in the README beside those of adc_levels.

Logic supply droop behind the header
------------------------------------

With the first header (HVT PMOS, W = 20 um) and 16 decap_12 cells, VSW fell 43 mV below VDD at ss_cold on a bench of trova_aon with the kit-gate logic, and 60 mV at tt in the whole converter. The drop comes at the logic's falling clock edges, where 13 flip-flops switch, and about half of it was the header's resistance and half the decap charge. Widths of 40 and 60 um with 16 and 32 decaps were run. W = 60 um with 32 decap_12 (1.65 pF) gives 20.1 mV at ss_cold and 23.9 mV at tt in adc_power, at a cost of about 20 nA of power-down leakage at ff_hot. The ss_cold corner was taken to be the worst, but the crossing runs (vsw_droop, kit-gate logic, two frames) gave 52.1 mV at ff_hot with 1.98 V, where the logic's edges are sharpest. At ff_hot: W = 120 um with 32 decaps gave 31.8 mV, 60 um with 64 decaps 30.7 mV, 120 um with 64 decaps 27.3 mV, 160 um with 96 decaps 20.1 mV and 200 um with 64 decaps 12.6 mV. The header is now 200 um with 64 decap_12 (3.3 pF), and row header_droop is held at ff_hot as well as ss_cold.

Time step of the current benches
--------------------------------

With a largest time step of 0.5 ns, adc_power read the average current 6 % high against a 0.02 ns reference. At 0.1 ns it is within 0.5 %, so the converter benches keep 0.1 ns.

Model with fixed plate capacitance and a transient leakage rate
---------------------------------------------------------------

The first cut of the behavioural model took each top plate's fixed part from top_cap (one step at mid-supply) and a leakage rate from a transient of the held plate with the pin at the held level and the code's bottom plates switched. On the eight levels it agreed with the transistors at tt, but was one code off at ss_cold (levels 4 and 7) and at ff_hot (levels 6 and 7). Reading TOP_P - TOP_N at each comparator clock in both showed two causes. TOP_P's capacitance is not constant: at tt it falls from 255.0 u at 0 V to 254.0 u at mid-supply and 253.0 u at VDD (AC at the held plate), so near the top of the range the first P step is about 0.3 LSB larger than a mid-supply figure gives. And in the converter the pin moves to the next level while the plate is held, so at ff_hot the gate's leakage follows the next input, up to 0.76 uA with the pin near VDD and the plate near VSS. The transient's rate also read about 3 mV/us at ss_cold, where leakage at -20 C is far smaller, so it held some slow settling as well. The model now keeps each plate's charge, solves its voltage from a capacitance table against voltage (AC, 19 points), and adds the DC leakage of the off gate against pin and plate voltage and of the tie against plate voltage. On the same runs it then agreed at tt and ss_cold and was one code off at ff_hot, at level 0, whose b1 decision lies 0.1 LSB from its threshold there. The plates still differ by 0.1 to 0.2 LSB during the conversion at ff_hot, which we put down to the comparator's kickback on the floating plates; the model leaves it out.

Model testbench reading its first input twice
---------------------------------------------

The model's testbench counted SAMPLE going from x to 0 at time zero as a sampling instant, so the first conversion took the second input and the codes came out one level late. RST_N also started at 0 without an edge, so the counter stayed x until the first clock edge and CMPCLK made one spurious decision. RST_N now starts from x, so the asynchronous reset acts at time zero, and only a SAMPLE falling edge with RST_N high counts.

Nested DC sweep under HSPICE compatibility
------------------------------------------

The model bench's leakage table was first a nested DC sweep of the plate and the pin on a 25 mV grid (5,300 points). Under the kit's start-up setting (ngbehavior=hsa) this took 4 minutes against 25 s without it. The bench now runs one sweep of the plate for each of 21 pin voltages, closer together near the rails, which takes about 70 s.

Model SNDR at ff_hot below its stretch line
-------------------------------------------

The model's SNDR (row model_sndr, a stretch line of 46 dB; model bench, model parameterised by the transistor runs of its corner) is 46.97 dB at tt and 48.08 dB at ss_cold but 45.27 dB at ff_hot, in the CI run of commit 4f0f67c and in ``make linearity`` on the same build. At ff_hot the model's end-point INL from a fine ramp bows to +0.82 LSB near mid-range (codes 110 to 130), against +0.40 LSB at tt and +0.35 LSB at ss_cold, and the tt spectrum's largest spur is the second harmonic (aliased to 0.1 MHz), which such a one-sided bow gives. The comparator's noise estimate is also larger at 110 C. The model takes both from the transistor runs of its corner (plate capacitance against voltage, the gate's leakage, the trip table and the noise), and which of them sets the bow, and how the SNDR splits between the bow and the noise, has not been separated by a run. No fix has been tried; the row is a stretch line, which sign-off prints as a note. With the comparator resized for its offset near ground (commit 5447949) the model's SNDR at ff_hot is 46.13 dB in ``make linearity`` and 46.1 dB in CI, over the line, and its INL bow at ff_hot is +0.74 LSB. Which of the comparator's changes moved it has not been separated either. With the same comparator the model is one code off the transistors at tt, at level 6 (216 against 215, in the model bench of that CI run and in ``make linearity``), whose input lies 0.23 LSB below the threshold of code 216; the agreement rows allow 1 LSB, and the cause has not been traced.

Model without input bandwidth
-----------------------------

Up to commit dce2618 the model sampled the ideal source plus a static error table measured at DC, and its testbench held each value of the sine for a whole frame. Its SNDR for the 0.95 MHz sine at -0.5 dBFS was 47.66 dB at tt (model bench on commit dce2618). Run by hand on the tables of ``make linearity`` on commit a996da4, with the tracking rows left out and the sine held for each frame, it reads 48.63 dB at ss_cold and 45.89 dB at ff_hot. With the tracking state (design review finding 28) the same runs give 40.94, 33.60 and 43.67 dB at tt, ss_cold and ff_hot, below the 46 dB stretch line of row model_sndr at every corner, while the eight levels still agree with the transistors to the code. TOP_P's time constant peaks where neither device of the gate has much overdrive, at 15.4 ns near 1.2 V at tt and 26.9 ns near 0.94 V at ss_cold, against 11.5 and 13.5 ns near ground. TOP_P therefore lags a fast sine by an amount that depends on where the sine is, and the largest spur of the 0.95 MHz spectrum is the second harmonic at every corner (-43.6, -38.1 and -47.6 dBFS at tt, ss_cold and ff_hot), since each peak sits to one side of mid-supply. The 46 dB line holds up to 306, 128 and 433 kHz of input at tt, ss_cold and ff_hot (doc/linearity.rst). The converter on transistors lags in the same way (on the 0.95 MHz sine its held TOP_P trails the source by up to 10.7 LSB at tt and 17.0 LSB at ss_cold, and the model's is within 0.23 and 0.52 LSB of it, ``make dynamic`` on commit 493dbf4). The row is a stretch line, which sign-off prints as a note. The sampling gate has not been changed for it.

Tracking time constant without the array's series resistance
------------------------------------------------------------

The first tracking state took its time constant from the gate's on-resistance and the plate's capacitance alone, (1 kOhm + R_gate) C. On the 0.95 MHz sine at tt (``signoff sim sweeps/dynamic.toml adc_sine`` on commit d3c304d, against the model bench of the same commit) the model's TOP_P came within 0.1 LSB of the transistors' half a nanosecond before SAMPLE fell, at the three conversions read that way (12 to 14). The held TOP_P differed by up to 0.95 LSB, always towards less lag in the model, and seven codes differed by one. After the gate opened, the transistors' TOP_P moved by 4.6 and 5.4 mV over the next 15 ns at conversions 12 and 14, where the source was falling, and by -0.7 mV at conversion 13, where it was rising. The same AC points give TOP_P's own impedance a real part of about 105 Ohm at tt, which we put down to the bottom plates' path to VREF through their drivers, since the kit's MIM model is a pure capacitance. While the tracking current flows, the top plate node sits that drop away from the voltage that its charge gives, and once the gate opens the bottom plates settle back to VREF and TOP_P goes to its charge. The model now tracks the charge, with a time constant of (1 kOhm + R_gate + R_plate) C, and on the same transistor run its held TOP_P agrees within 0.23 LSB.

Time-outs of the converter benches in CI
----------------------------------------

With ``signoff run`` of the converter and of the comparator one after the other, CI took 34 minutes (commit 3f31658). Run side by side they took 25 minutes (commit 4f0f67c), but in the next run (commit dfe8e88) adc_power at tt passed its 15-minute time-out and two rows gave no value. The bench's time had been 8.5 minutes with less beside it, and 12.2 and 13.7 minutes in the two CI runs before, because the model bench ran up to four ngspice processes at a time in the one core that sign-off counts for it, so that more processes ran than the machine has cores. The model bench now runs the eight levels beside its block runs taken one after another (two processes), and each converter bench's time-out is about twice its longest run seen in CI: adc_levels 20, adc_power 30, adc_powerdown 40 and model 20 minutes.

Comparator offset against common mode under mismatch
----------------------------------------------------

The rows on the comparator's trip-point sigma (cmp_trip_cm, 30 fixed-seed samples at tt) were first run on the comparator as it was drawn before (main pair 4/1.5, LVT sub pair 5/1, parallel devices 1/0.5, sub tail 0.42/1 um): 13.24 mV at 30 mV of common mode, 7.09 mV at 0.2 V, 5.71 mV at 0.45 V and 3.21 mV at VDD/2, with 7.79 and 11.01 mV at VDD - 0.4 V and VDD - 0.03 V (``signoff sim signoff/trova.toml cmp_trip_cm --corner tt --samples 30``, extracted). Its inputs measured 0.574, 0.518 and 0.644 u in reset at tt, ss_cold and ff_hot (cmp_cin, extracted).

The offset shares of that comparator (``make shares``, doc/comparator.rst) put 8.1 mV at 30 mV on the parallel devices, whose small area gives them 6.8 mV of pair sigma behind a sub-path gain of only 0.84, and 6.9 mV on the sub pair. A stronger sub tail was expected to raise the sub path's gain, but it lowers it: with the tail at 1/1 and 2/0.5 um the parallel devices' gain to the input rose from 1.30 to 1.53 and 1.81 (schematic), which we read as the sub pair leaving weak inversion, so that P2 and Q2 split less before they reach the parallel devices' threshold. Larger parallel devices cut their share at no input capacitance: at 2/1 um their gain fell to 0.58 and their share to 2.0 mV.

Each attempt below was run with ``signoff sim --schematic`` on a copy of the comparator's schematic netlist with the sizes of its first column, through a configuration like sweeps/mismatch.toml that pointed at that copy (trip-point sigma from cmp_trip_cm, 30 samples at tt; input capacitance from cmp_cin at ff_hot; decision time from cmp_cm at ss_cold; a blank was not run):

==============================================================  =====  =====  ======  =====  =========  ========
Sizes (um) that differ from the first comparator                30 mV  0.2 V  0.45 V  VDD/2  cin, ff    decide
==============================================================  =====  =====  ======  =====  =========  ========
none (the first comparator, for reference)                      13.79  7.84   7.00    2.71   0.526 u    5.89 ns
parallel 2/1, sub pair 8/1                                      6.04   5.73   5.70    2.71   0.681 u
parallel 2/1, sub pair 10/1, main pair 3/1                      5.51   5.16   5.13    3.66   0.648 u    8.01 ns
parallel 2/1, sub pair 9/1, main pair 4/1, sub tail 0.84/1      5.98   5.40   5.33    3.19              6.01 ns
parallel 2/1, sub pair 8/1, main pair 4/1, sub tail 0.84/1      6.22   5.69   5.62    3.19   0.604 u    5.93 ns
==============================================================  =====  =====  ======  =====  =========  ========

Figures are sigma in mV. The last row is the design. Its sub pair is the largest that leaves room for the drawn wiring within the 0.77 u input-capacitance row, and the stronger sub tail takes back the decision time that the larger sub pair and parallel devices cost (7.80 ns at ss_cold with a 9/1 sub pair and the 0.42/1 tail). The row at 0.45 V stays open: the sub pair decides alone there, and its own mismatch would need about twice the area that the input capacitance allows (doc/comparator.rst). An LVT main pair (4/1.5 and 8/0.75 um) and parallel devices with a tail of their own were tried for it and left the main pair's gain at 0.45 V at 0.03 to 0.08 (shares on the schematic), so neither was kept.

Drawn at these sizes (commit 5447949), the comparator gives 6.61, 6.09, 6.06 and 2.82 mV at 30 mV, 0.2 V, 0.45 V and VDD/2, and 5.17 and 7.08 mV at VDD - 0.4 V and VDD - 0.03 V (cmp_trip_cm, 30 samples at tt, extracted). Each input measures 0.615, 0.560 and 0.681 u at tt, ss_cold and ff_hot (cmp_cin, extracted). The first draw read trip points of 5.0 to 6.1 mV at tt and a spread of 8.4 mV over common mode (cmp_cm, extracted), because CLK, CLKB and TAIL_MAIN coupled unequally into P2 and Q2 along the parallel devices' gate tracks. Each of those gate nets now runs half on a low track and half on a high one, crossing at the centre, and trims on P1, P2 and INN even out the rest, which brings every nominal trip point within 0.2 mV at tt. The decision time at ss_cold is 8.2 ns, against 8.7 ns for the earlier layout.

CI time with the comparator's sigma rows
----------------------------------------

The 30 samples of cmp_trip_cm took about 18 core-minutes in CI, and with them the converter's sign-off took 28.8 minutes and the whole CI run 30 minutes (commit 5a031ee), against an aim of 30. The converter's long single runs set that time: adc_powerdown at ff_hot took 22.7 minutes and adc_power at ss_cold and ff_hot, which start only after the locked rows' runs, 12 minutes from minute 10, and both sign-offs together ran eleven or more processes on the eight cores for most of the run. Three changes took the time back. adc_power simulates one whole frame after the first instead of two (1.25 us instead of 1.73 us, 40.77 uA at tt either way on the earlier comparator). adc_powerdown leaves 0.36 us of power-down before EN first rises instead of 0.6 us, eight CLK edges after the 0.4 us of start-up (2.51 us instead of 2.76 us, the same 0.501 uA and 1.62 LSB at ff_hot). CI gives the converter's sign-off six cores and the comparator's two. In the CI run of commit 6381709 the converter's sign-off took 26 minutes, its longest run adc_powerdown at ff_hot 15.3 minutes, and the whole CI run 27 minutes.

Sampling network with a moving input: starting point
-----------------------------------------------------

A monitor's input can move to another source as soon as the gate has let TOP_P go, so the converter benches now move the pin 5 ns after the sampling instant and keep it moving while the plates are held. SAMPLE falls at c3 falling, which is clock edge 6.5 of the benches (281.6 ns at tt in adc_levels). adc_levels placed its steps one edge later, 25 ns after that instant, and now places them 4.6 to 4.9 ns after it at tt (read from its waveform, and checked in every run by levels.py). Three benches were added or changed to show what the sampling network does then:

- adc_ends converts inputs a quarter LSB inside codes 0, 1, 2, 253, 254 and 255, on the side away from the error each guards against. The pin steps 5 ns after each sampling instant to the rail opposite its input (0.98 VREF for the low inputs, 0.02 VREF for the high ones) and comes back when the next window opens. Low and high inputs alternate, so the top plate tracks each input from the other end of the range. One code off reads 1.25 LSB and two codes off 2.25 LSB.
- sw_hold steps the pin of levels 0 and 3 to 0.98 VREF and of levels 4 and 7 to 0.02 VREF, 5 ns after the sampling instant, and measures the held difference TOP_P - TOP_N from the sampling instant to the last decision (c11 rising). The DAC needs about 10 ns to settle at ff_hot after its final state is applied, longer than the pin waits, so the held value is read from a twin run with a still pin at 30 ns and carried back to the sampling instant along the twin's own drift. The still-pin run is kept for the injection, and its droop is printed as droop_still_lsb.
- vref_step converts levels 0 and 7 with VREF steady and with VREF's own source 5 mV lower from 5 ns after the sampling instant to the next window. A code is a whole number, so the bench also prints the largest change of TOP_P - TOP_N at the decisions up to the first bit that differs, where both conversions still hold the same DAC state.

The figures below are the starting point, from ``signoff sim signoff/trova.toml BENCH --corner C -j 1`` on commit 29e868c (schematic, with the comparator extracted), at the corners given.

=====================================  ==============================  ==============================  ==============================
adc_levels, level k                    tt                              ss_cold                         ff_hot
=====================================  ==============================  ==============================  ==============================
codes of levels 0 to 7                 5 40 75 110 145 180 215 251     5 40 75 110 145 180 215 250     5 39 75 110 145 181 216 252
worst error (err_lsb)                  0.62 LSB (level 7)              0.38 LSB (levels 0 and 7)       1.62 LSB (level 7)
=====================================  ==============================  ==============================  ==============================

Every code is the one recorded with the steps 25 ns after the sampling instant. adc_levels_gates, the same levels with the logic as kit gates, places its steps in the same way (deck of commit 1a103c7). At ff_hot it read 5 39 75 110 145 181 216 252 (1.62 LSB), with SAMPLE falling at 282.0 ns and the pin moving 4.2 to 4.5 ns later (``signoff sim signoff/trova.toml adc_levels_gates --corner ff_hot``, 39 minutes on the shared machine against its 45-minute time-out).

=====================================  ==============================  ==============================  ==============================
adc_ends, input (LSB)                  tt                              ss_cold                         ff_hot
=====================================  ==============================  ==============================  ==============================
0.25, 1.25, 2.25                       0, 1, 2                         0, 1, 2                         1, 1, 3
253.75, 254.75, 255.75                 254, 255, 255                   253, 254, 255                   254, 255, 255
worst error (err_lsb)                  0.75 LSB                        0.25 LSB                        1.25 LSB
=====================================  ==============================  ==============================  ==============================

At ff_hot the gate leaks from the pin at 0.98 VREF into the held low plate, and codes 0 and 2 read one high. At the top of the range codes 253 and 254 read one high at tt and ff_hot, as level 7 does, which is the P array's cut correcting the injection by code (review finding 17). Both rows hold (ends_typical at most 1 LSB at tt, ends_corners at most 2 LSB at tt and ff_hot). The lowest common mode at a decision in these runs was 4.8, 4.0 and 10.5 mV at tt, ss_cold and ff_hot, below the 15 mV of cmp_cm's lowest trip-point row.

===========  ======================================  ======================================  ======================================
sw_hold      ff_hot, 1.62 V                          ff_hot, 1.98 V                          tt
===========  ======================================  ======================================  ======================================
level 0      droop +1.377, still +0.003, inj +0.000  droop +1.135, still +0.003, inj -0.085  droop +0.003, still -0.000, inj -0.037
level 3      droop +1.073, still -0.001, inj +0.364  droop +0.840, still -0.001, inj +0.376  droop +0.000, still +0.000, inj +0.163
level 4      droop -0.018, still -0.001, inj +0.759  droop -0.014, still -0.001, inj +0.841  droop +0.001, still +0.000, inj +0.368
level 7      droop -0.017, still +0.696, inj +2.262  droop -0.016, still +0.532, inj +2.464  droop +0.002, still +0.001, inj +1.712
worst        droop_lsb 1.377                         droop_lsb 1.135                         droop_lsb 0.003, inj_lsb 1.712
===========  ======================================  ======================================  ======================================

Figures are in LSB: droop with the pin stepped to 0.98 or 0.02 VREF, droop with the pin still, and injection. The ff_hot runs were ``--at vdd=1.62,1.98``, and the tt run ``--at vdd=1.8`` on commit 2058f3b, whose sw_hold deck is that of 29e868c. With the pin stepped toward VDD the off LVT gate charges a held low TOP_P by 1.1 to 1.4 LSB at ff_hot, while a pin stepped toward ground leaves a held high TOP_P within 0.02 LSB. With the pin still, level 7 drifts up by 0.53 to 0.70 LSB through the sampling PMOS, as recorded before. Row hold_droop now reads the stepped pin and stays open at 1.38 LSB (level 0, 1.62 V).

The source runs of the crossings (1 Ohm and 300 Ohm in adc_levels and adc_ends, 1 Ohm in sw_hold) and adc_carries, with inputs either side of the centres of codes 127 and 251, are recorded by ``make crossings`` in doc/crossings.rst. Three of them were run here on their own (``signoff sim sweeps/crossings.toml BENCH --corner C``, with the decks and post scripts of commit 29e868c):

- sw_hold_source at tt (1 Ohm): injection +0.99, +0.40, +0.58 and +1.26 LSB at levels 0, 3, 4 and 7, against -0.04, +0.16, +0.37 and +1.71 LSB from 1 kOhm, because the NMOS dummy is sized for the charge split with 1 kOhm. The droop stays within 0.003 LSB.
- adc_levels_source at ff_hot: codes 7 40 75 110 146 181 216 251 from 1 Ohm (2.38 LSB at level 0, over the 2 LSB line) and 6 40 75 110 145 181 216 251 from 300 Ohm (1.38 LSB).
- adc_carries at tt read 127, 127, 251 and 252 for 127.25, 127.75, 251.25 and 251.75 LSB, and at ff_hot 127, 128, 252 and 252. Code 127 ends early at ff_hot and code 251 ends early at both corners, the narrowing that the P array's cut gives by code (review finding 17).

vref_step at tt read level 0 as 5 with VREF steady and 4 with VREF 5 mV lower, with a change of 0.69 LSB in TOP_P - TOP_N at the decisions up to the first bit that differs, and level 7 as 251 both times with a change of 0.35 LSB, at b7, where T = 128. That is the 0.7 LSB that d (256 - T)/256 gives at level 0 for a never-switched P capacitor on VREF, so row vref_step (at most 0.5 LSB) stays open until that capacitor's bottom plate moves to VSS, where the same step should give d (T - 128)/256, about 0.34 LSB at the last decisions of levels 0 and 7 and nothing at b7.

The converter benches' figures do not depend on the simulator's tolerance. Rerun at reltol = 1e-4 (a copy of each deck, not kept), adc_ends at ff_hot gave the same codes with every decision's TOP_P - TOP_N within 0.002 LSB, vref_step gave the same 0.689 LSB, and sw_hold at ff_hot gave the same droop within 0.0001 LSB. Those two converter runs also printed ngspice's time-reversal error from the Icarus link, so the converter benches stay at the default tolerance.

Sampling gate for a moving input and a constant trim
----------------------------------------------------

With the never-switched P capacitor on VSS and trimmed for constant capacitance only, the gate's own injection reaches the codes, and with the pin moved after the sampling instant its hold leakage does too. The devices' figures per um (``make gate_devices`` on commit 0b733e4: one 10 um finger, the off device with its gate on the rail, the pin at 0.98 VREF and the plate at 0.02 VREF, and the channel charge with both ends at the input where it is largest) set what a plain gate can do:

=============  =============================  ==============================  ======================
LVT PMOS L     on at 0.95 V, ss_cold (uS/um)  off, ff_hot 1.98 V (nA/um)      charge at tt (fC/um)
=============  =============================  ==============================  ======================
0.35 um        59.6                           200                             3.61
0.45 um        36.7                           31.7                            4.33
0.5 um         30.5                           15.9                            4.70
0.6 um         22.9                           6.8                             5.49
0.8 um         15.7                           2.4                             7.11
1.0 um         12.2                           1.2                             8.77
=============  =============================  ==============================  ======================

Near 0.95 V at ss_cold the LVT NMOS has only 2 to 7 uS/um left, so the PMOS carries the gate there, and the tracking lag follows the gate's weakest on-conductance: 0.113, 0.199, 0.224 and 0.25 LSB for 859, 713, 673 and 645 uS (tracking bench at ss_cold on copies of the cell netlists with each candidate gate, scratch configuration, not kept). About 700 uS is needed for 0.2 LSB, 600 uS of it from the PMOS, so W = 600 uS / g(L). Both errors then grow with that width. The top-end injection is the PMOS's channel charge, fitted over three PMOS lengths as 0.094 LSB/um2 x W L - 0.09 LSB at tt (1 kOhm, 0.998 VREF), and the drift is its leakage, 0.0046 LSB/nA over the 310 ns hold at ff_hot and 1.98 V. Held at 0.2 LSB of tracking, 0.1 LSB of injection needs W L under about 2 um2, which even at L = 0.35 um leaves 320 uS (a lag near 0.5 LSB) and 1.2 uA of leakage (5 LSB of drift at ff_hot). 0.1 LSB of drift needs a leakage under 0.036 nA for each uS of conductance, which takes L near 1.7 um, where the same 600 uS needs W L of about 140 um2 and gives 13 LSB of injection. The two design limits of 0.1 LSB (rows sampling_injection and hold_droop) are therefore out of reach for a plain gate with tracking held, and the gate is sized for the converter's rows. The least sum of top-end injection and still-pin drift at ff_hot, about 2.5 LSB, lies near L = 0.5 um. The PMOS's leakage per um also grows with its finger count at the same width (21/0.5 um leaks 330, 407 and 660 nA into a plate at 0.02 VREF at ff_hot in two, four and eight fingers), so it has two.

The LVT NMOS at L = 0.15 um leaked 3.2 nA/um in the same hold, and 0.036 nA/um at L = 0.25 um, with the same conductance per um2 near 0.9 V at ss_cold (its threshold falls with length). A stiff source takes back most of the NMOS's channel charge and a 1 kOhm source almost none, and the dummy is sized for one of them, so the spread of the bottom-end error over the source range grows with the NMOS's W L: 0.98 LSB at tt for 60/0.15 um against 0.52 LSB for 28/0.25 um. The NMOS is therefore longer and narrower (28/0.25 um, 7 um2 of gate against 9). The dummy sets where the error band sits: each um of it adds about 0.045 LSB at the bottom and 0.012 LSB at the top. Its channel is on in hold below VDD - Vt, so it also puts about 0.08 u a um on TOP_P, which moves with the corner. Without a dummy TOP_P's fixed part spread 0.35 u over ss_cold, tt and ff_hot, with 13 um 0.62 u, against the 0.6 u window of row top_plate_p.

Candidates, each as trova_tgate in copies of the cell netlists (schematic, comparator extracted, scratch configuration on commit ecc2a4c, not kept). The error band is TOP_P - TOP_N just after each plate is let go, less the source, at twelve inputs from 0.002 to 0.998 VREF, from 1 Ohm and 1 kOhm sources, after tracking from the opposite rail. The drift is the held TOP_P's change over 310 ns with the pin stepped 5 ns after the sampling instant, at ff_hot and 1.98 V:

========================================  =========  ===============  ===============  ==================  ======================
NMOS / dummy / PMOS (um, fingers)         tracking   band at tt       band at ff_hot   drift, plate 0.02   fixed_p at 125 u
                                          ss_cold    (LSB)            (LSB)            / 0.98 VREF (LSB)   tt / ss_cold / ff_hot
========================================  =========  ===============  ===============  ==================  ======================
60/0.15 (12) / 45 / 32/0.6 (4), before    0.113      -0.28 to +1.85   -0.32 to +2.63   +1.09 / -1.52       +1.24 / +0.77 / +1.79
40/0.15 (8) / 24 / 17/0.45 (4)            0.213      -0.39 to +0.63   -0.52 to +0.91   +3.35 / -3.05       -0.18 / -0.49 / +0.20
40/0.15 (8) / 24 / 26/0.6 (4)             0.224      -0.39 to +1.41   -0.51 to +2.02   +0.92 / -1.19       -0.13 / -0.44 / +0.25
40/0.15 (8) / 24 / 36/0.8 (4)             0.250      -0.38 to +2.66   -0.50 to +3.77   +0.47 / -0.83       -0.06 / -0.38 / +0.32
28/0.25 (4) / 13 / 21/0.5 (4)             0.199      -0.56 to +0.91   -0.73 to +1.31   +1.88 / -2.00       -0.57 / -0.85 / -0.23
28/0.25 (4) / 13 / 21/0.5 (2)             0.187      -0.56 to +0.90   -0.73 to +1.31   +1.53 / -1.67       -0.57 / -0.85 / -0.23
28/0.25 (4) / none / 21/0.5 (4)           0.198      -1.16 to +0.75   -1.48 to +1.12                       -1.57 / -1.72 / -1.37
========================================  =========  ===============  ===============  ==================  ======================

A larger TOP_N tie (10/0.6 um) would centre the band with its own constant charge on TOP_N (-0.71 to +0.70 LSB at tt with a 14 um dummy), but it takes TOP_N's fixed part to 1.25 u at ff_hot, against 1.3 u, which leaves the drawn top-plate nets less room than they have now, so the tie is kept.

The design is the sixth row with a 7 um dummy: NMOS 28/0.25 um in four fingers, dummy 7/0.25 um, PMOS 21/0.5 um in two fingers, and the never-switched P capacitor at 127 units. On commit 271c982 (``signoff sim signoff/trova.toml BENCH --corner C``, schematic, comparator extracted) it gives:

=====================================  ==============================  ==============================  ==============================
Figure                                 tt                              ss_cold                         ff_hot
=====================================  ==============================  ==============================  ==============================
adc_levels, codes of levels 0 to 7     4 39 74 110 145 180 216 251     4 39 75 110 145 180 215 251     5 39 74 109 145 180 216 251
adc_levels, worst error                0.837 LSB (level 2)             0.729 LSB (level 1)             0.946 LSB (level 3)
adc_ends, codes                        0 0 1, 254 255 255              0 0 1, 254 255 255              0 1 2, 254 255 255
adc_ends, worst error                  0.75 LSB                        0.75 LSB                        0.75 LSB
tracking (lag_lsb)                     0.005 LSB                       0.194 LSB                       0.0004 LSB
top_cap, fixed_p / fixed_n             0.963 / 1.048 u                 0.746 / 0.934 u                 1.238 / 1.210 u
=====================================  ==============================  ==============================  ==============================

vref_step at tt gives 0.344 LSB for both levels, with level 0 reading 4 steady and 3 with VREF 5 mV low, against 0.69 LSB with the capacitor on VREF. sw_hold at ff_hot gives a droop with the stepped pin of 1.88 LSB at 1.62 V and 1.52 LSB at 1.98 V (level 0), and injection of -1.05 to +1.16 LSB at 1.98 V. Every converter row holds at every corner, with the error band now set by the gate alone: low codes read low at tt by up to 0.84 LSB (the NMOS charge with the 1 kOhm source) and the top by up to 0.9 LSB (the PMOS charge), while at ff_hot the leakage toward a pin moved to 0.98 or 0.02 VREF pulls both ends back toward the middle.

The smaller gate costs input bandwidth. TOP_P's time constant through 1 kOhm peaks at 16.7 ns near 1.15 V at tt and 29.3 ns near 0.94 V at ss_cold, against 15.4 and 26.9 ns with the gate before, so the model's SNDR for the 0.95 MHz sine fell from 40.94, 33.60 and 43.67 dB to 39.53, 32.37 and 42.60 dB at tt, ss_cold and ff_hot (``make linearity`` on commits a996da4 and 271c982). Row model_sndr is a stretch line and stays under 46 dB, which holds up to 293, 114 and 408 kHz of input.

At the crossings where the passives and the transistors part, TOP_P's fixed part leaves its window: 0.65 u at ff_hot_rc_high and 1.38 u at ss_cold_rc_low (``make crossings`` on commit 271c982), because the MIM unit follows the passives' corner and the gate's and the comparator's capacitance on TOP_P the transistors'. Every levels and ends row holds there. The trim is set for the sign-off corners and is redone from the extracted arrays.

CI time with the sampling network's benches
-------------------------------------------

With adc_ends at two corners, vref_step, the model bench's tracking runs and sw_hold's moving pin, the CI run of commit 271c982 took 46 minutes, against an aim of 30: the converter's sign-off spent 37 minutes on its rows (2211 s), with adc_powerdown at ff_hot 19.7 minutes, the model bench at tt 14.7, adc_power at ss_cold 14.2 and adc_levels at ff_hot 11.3. Cutting the transients further would have cut what the rows need (adc_powerdown had already gone from 2.51 to 2.135 us, with 9 CLK cycles before EN first rises and EN back at the middle of cycle 33, for the same 0.50 uA and 1.62 LSB at ff_hot).

The time went into the largest time step. Every converter deck ran at 0.1 ns, kept since a 0.5 ns step read adc_power's current 6 % high on the first circuit (time step of the current benches, above), and ngspice takes the deck's step as its largest. The same runs at 0.1, 0.25 and 0.5 ns (``signoff sim signoff/trova.toml BENCH --corner C`` on commit 3420f16, schematic, comparator extracted, six runs at a time on the eight cores):

======================================  ==============================  ==============================  ==============================
Bench, corner                           0.1 ns                          0.25 ns                         0.5 ns
======================================  ==============================  ==============================  ==============================
adc_levels, tt                          codes 4 39 74 110 145 180       the same codes; residues at     the same codes; residues
                                        216 251, 578 s                  the 64 decisions within         within 0.003 LSB, 253 s
                                                                        0.0016 LSB of 0.1 ns, 347 s
adc_levels, ff_hot                      codes 5 39 74 109 145 180                                       the same codes, 275 s
                                        216 251, 515 s
adc_ends, tt / ff_hot                   0.75 / 0.75 LSB (271c982)       0.75 LSB at tt, 262 s           0.75 / 0.75 LSB, the same
                                                                                                        codes, 232 / 242 s
vref_step, tt                           0.344 LSB (271c982)             0.344 LSB, 213 s                0.344 LSB, 207 s
adc_power, tt                           42.34 uA, 12.89 mV, 648 s       42.36 uA, 12.82 mV, 344 s       42.18 uA, 12.37 mV, 240 s
adc_power, ss_cold                      39.31 uA, 9.34 mV, 604 s        39.57 uA, 9.15 mV, 337 s
adc_powerdown, ff_hot                   0.5013 uA, first codes 3 and    0.5017 uA, 3 and 252, 480 s     0.5022 uA, 2 and 252 (2.62
                                        252 (1.62 LSB), 823 s                                           LSB), 369 s
======================================  ==============================  ==============================  ==============================

The 0.5 ns step did not hold for the benches whose logic runs in Icarus through d_cosim. In ``make mismatch`` at 0.5 ns (commit 0e118f9), ngspice reported in 5 of the 10 adc_levels samples that it had backed up to a time that the logic had already passed (XSPICE time is behind vtime), since the co-simulator cannot go back, and sample 4 stopped with a time reversal in the Icarus shim. At 0.25 ns none of the first five samples reported it (``signoff sim sweeps/mismatch.toml adc_levels --corner tt --samples 5`` on commit 3420f16 with the step changed), nor any run in the table above. The post scripts of adc_levels, adc_ends, adc_carries, vref_step, the model bench and ``make dynamic`` now fail a run whose log reports it, or whose transient did not finish. The d_cosim benches (adc_levels, adc_ends, vref_step, adc_carries, adc_sine, and the model bench's eight levels) now take 0.25 ns, as do those with the kit-gate logic (adc_power, adc_powerdown, adc_levels_gates, vsw_droop), where the transistor gates' own edges set the charge that the first conversion after EN samples; at 0.5 ns that conversion read level 0 one code lower. At 0.05 ns adc_powerdown at ff_hot gives 0.5011 uA and the same codes, 3 and 252 (1653 s), and TOP_P - TOP_N at the first conversion's last three decisions differs from 0.1 ns by at most 0.03 LSB (-0.11, +1.89 and +0.89 LSB at b2, b1 and b0). Code 2 there needs b0's residue below zero, so at 0.5 ns the kit-gate run was off by at least 0.89 LSB at that conversion. With its eight levels at 0.5 ns the model bench at tt took 5.7 minutes, with the same code difference (0) and SNDR (39.53 dB) as at 0.1 ns; ``make linearity`` and ``make dynamic`` ran at 0.5 ns (commit 0e118f9) and their logs report no backed-up time. sw_hold, tracking and top_cap keep their own short steps. CI also gives the converter's sign-off seven cores and the comparator's one, since the comparator's four runs of cmp_cm (4.5 minutes at tt beside the runs above) take about 18 minutes one after another. In the CI runs of commits a46b955 and 2966d8b (clean clones, 8 cores) the whole run took 21 and 23 minutes, the converter's rows 930 and 1035 s, and the longest single run was adc_powerdown at ff_hot, 8.6 and 8.9 minutes, with the same figures in both.

Sampling gate's leakage toward a pin at a rail
----------------------------------------------

adc_levels moves the pin after each sampling instant to the next level, and adc_ends and sw_hold to 0.98 or 0.02 VREF, so no bench held the pin at a rail while the plates were held. adc_rails converts the eight levels with the pin stepped 5 ns after each sampling instant to 0 V or to VREF itself, once to the rail opposite each level and once to the nearer one, through 1 Ohm and 1 kOhm. With the gate of commit a089230 it read the levels up to 3.27 LSB off at ff_hot (level 1 through 1 Ohm, 43 for 40.23 LSB) and the first conversion after EN 2.62 LSB off (level 7 through 1 kOhm, 253), against 2 LSB, while tt and ss_cold held (``signoff sim signoff/trova.toml adc_rails --corner ff_hot``, schematic with the extracted comparator). Every conversion whose pin went to VREF read one to four codes high. The off LVT PMOS of trova_tgate (21/0.5 um, gate at VDD) has no gate-source voltage with the pin at VREF, and at 110 C it leaks 818 nA into a held plate at 0.04 V, against 330 nA with the pin at 0.98 VREF (DC of the device at ff_hot), about 3.5 LSB over the 333 ns to the last decision.

Three changes were run in copies of the cell netlists (scratch, not kept), each through adc_rails at ff_hot in its two worst conditions, the opposite rail through 1 Ohm and the nearer rail through 1 kOhm, and through the bench that the change threatened:

=======================================================  ================  ==============================================
Change                                                   adc_rails (LSB)   other effect
=======================================================  ================  ==============================================
none (the gate of commit a089230)                        3.27 / 2.84
PMOS 24/0.6 um in two fingers                           1.38 / 2.62       tracking 0.263 LSB at ss_cold, over 0.25
always-off copy of the PMOS, 21/0.5 um, pin to TOP_N     0.73 / 0.84       TOP_N's fixed part 1.42 u at ff_hot, over 1.3
the copy at 6/0.45 um                                    0.84 / 0.84       TOP_N's fixed part 1.29 u at ff_hot and
                                                                           1.34 u at ss_cold_rc_low
the copy at 4/0.42 um, the tie in two fingers            0.84 / 0.84       TOP_N's fixed part 1.25 u at ff_hot and
                                                                           1.29 u at ss_cold_rc_low
=======================================================  ================  ==============================================

A longer PMOS leaks less for its conductance but needs more width to track at ss_cold, and at 24/0.6 um it already tracks too slowly while the pin at VREF still moves a conversion by two codes. The copy works at the other end. It sits between the pin and TOP_N with its gate on VDD, so whatever the pin does after the sampling instant, it leaks into TOP_N about what the gate leaks into TOP_P, and since both plates hold 256 units the comparator sees the difference only. At full size it costs TOP_N 0.22 u, more than the plate's fixed part has room for. A shorter device leaks more per um, so the copy is 4/0.42 um in two 2 um fingers, which leaks 822 nA where the gate leaks 818 nA (pin at VREF, plate at 0.04 V, ff_hot), and the tie's drain on TOP_N was halved by putting the tie in two fingers. The last row is the design. Its cost is in three places. With the pin at 0.98 VREF the copy's shorter channel leaks 1.2 times what the gate does, so sw_hold's droop at ff_hot is now -0.35 LSB at level 0, against +1.52 to +1.88 LSB before (row hold_droop, still over its 0.1 LSB line). While the plates track, the copy leaks from TOP_N, tied to VREF, into a lower pin, about 0.6 uA at ff_hot, which a 1 kOhm source turns into 0.08 LSB of tracking error (row tracking at ff_hot, 0.077 against 0.0004 LSB). Between the tie opening and the sampling instant the same current leaves the floating TOP_N for 20.8 ns. Under mismatch the cancellation is only as good as the two devices match. Over 100 fixed-seed samples at ff_hot, with the pin at VREF and both plates at 0.04 V, the gate's leakage (819 nA at nominal matching) had a sigma of 50 nA and the copy's (821 nA) a sigma of 84 nA, and their difference had a sigma of 101 nA (-217 to +202 nA), about 0.46 LSB over the hold (``make gate_leakage``, schematic devices). That misses the design line of 84 nA, at which three sigma would stay within the 1.16 LSB that adc_rails leaves under its 2 LSB row. The copy's area is what the capacitance of TOP_N allows, so a real die at ff_hot keeps about 0.5 LSB of sigma from it with the pin at VREF, against the 3.5 LSB that every die had without it.

top_cap first read TOP_N 6.8 ns before the N array's step, and over that time the copy drained the floating TOP_N toward the pin at VDD/2, which read as 0.1 u less capacitance at ff_hot (1.21 u for the 6/0.45 um copy, 1.29 u when read just before the step). The bench now reads TOP_N 0.8 ns before the step. The model's leakage tables now hold TOP_N's leakage against the pin as well as TOP_P's, and the model integrates both at every step of the pin and of the bottom plates, where before it took the pin and the plate voltages at each decision.

Model bench with TOP_N's leakage table
--------------------------------------

With TOP_N's leakage swept at each of the 21 pin voltages of TOP_P's table, the model bench's plates deck ran 42 DC sweeps, and in the CI run of commit 9a2477f the bench passed its 20-minute time-out at every corner, while the comparator's own cmp_cm at tt passed its 15 minutes on its one core, because the machine carried more processes than cores for the whole of it. TOP_N follows the pin only through the replica, near VDD and, while it floats at VREF, toward any pin well below, so its table now has 0 V and VDD less 0.4, 0.2, 0.1, 0.05 and 0 V (27 sweeps). The model bench at ff_hot gives the same codes with it. The time-outs of the model bench and adc_rails are now 30 minutes. The CI run of commit 597dd46 passed in 59 minutes, against an aim of 30, with the model bench at ss_cold taking 19.4 minutes and every bench two to three times as long as in the CI run of commit a46b955; the CI time is left open.

In the first model bench run with the replica, one operating point of the tracking deck's 37 at tt settled with the reset synchroniser's output low, so SAMPLE was low and the bench failed on its own check. The deck now sets the synchroniser's outputs as well as its latch nodes.
