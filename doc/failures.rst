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

In adc_levels at ss_cold (CI sign-off run) levels 4 and 5 read codes 144 and 179, one code low, for an error of 1.05 and 1.16 LSB against the 2 LSB row. At the sampling instant TOP_P was still 0.76 LSB below VIN at level 4 (0.92 V) and 0.37 LSB below at level 5 (1.14 V), against at most 0.03 LSB at tt. Near 1 V at ss_cold the LVT NMOS is cut off by body effect and the 16/0.6 PMOS has little overdrive, so the switch is at its worst (3.0 kOhm). The row is met, so the switch was left as it is. A wider PMOS would speed the tracking but adds leakage and injection at level 7 (above).

Logic supply droop behind the header
------------------------------------

With the first header (HVT PMOS, W = 20 um) and 16 decap_12 cells, VSW fell 43 mV below VDD at ss_cold on a bench of trova_aon with the kit-gate logic, and 60 mV at tt in the whole converter. The drop comes at the logic's falling clock edges, where 13 flip-flops switch, and about half of it was the header's resistance and half the decap charge. Widths of 40 and 60 um with 16 and 32 decaps were run. W = 60 um with 32 decap_12 (1.65 pF) gives 20.1 mV at ss_cold and 23.9 mV at tt in adc_power, at a cost of about 20 nA of power-down leakage at ff_hot.

Time step of the current benches
--------------------------------

With a largest time step of 0.5 ns, adc_power read the average current 6 % high against a 0.02 ns reference. At 0.1 ns it is within 0.5 %, so the converter benches keep 0.1 ns.
