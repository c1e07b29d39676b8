Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification and the plan. They traced concrete cases through it and reported ten faults, each with a failing case. The table keeps the result, with the fix now in the design and the test or sign-off run that covers it. A run named ``bench@corner`` is a bench of ``signoff/trova.toml`` at that corner, and a row is a ``[[spec]]`` row there.

.. list-table::
   :header-rows: 1
   :widths: 4 28 9 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - TOP_N tied to VREF by a copy of the LVT sampling gate leaks about 0.1 to 1 uA at ff_hot over the 333 ns conversion, so level 0 reads code 0 to 3 instead of 5. The P switch has the same hazard at level 7.
     - serious
     - TOP_N is tied by a standard-threshold PMOS of L = 0.3 um alone (trova_tie). The P gate's PMOS, now 32/0.6 um for tracking (finding 16), leaks 0.70 LSB at level 7 at ff_hot and 1.62 V, over the 0.1 LSB design limit, after four sizes (doc/failures.rst).
     - sw_hold@ff_hot at 1.62 V and 1.98 V, levels 0, 3, 4 and 7 (row hold_droop, open). adc_levels@ff_hot.
   * - 2
     - With DATA loaded at every c0, the first DONE after EN rises carries the cleared register, 128 LSB off at mid-scale.
     - serious
     - A valid flag, set by the b0 decision and cleared by reset, gates DONE and the DATA clock.
     - tests/test_logic.py (test_first_done_carries_a_completed_conversion, test_no_done_within_twelve_cycles_of_release, test_aborted_conversions_are_never_reported). adc_powerdown@ff_hot (row first_conversion).
   * - 3
     - 40 resettable flip-flops and a running clock leak 2.0 to 3.9 uA at ff_hot in power-down, over the 2 uA row.
     - serious
     - trova_aon: HVT header on the logic supply, clamps on VDD, reset synchroniser clocked by CLK AND EN, 24 flip-flops.
     - adc_powerdown@ff_hot with CLK running and EN raised once just before a rising edge and once mid-cycle (rows powerdown_current and first_conversion).
   * - 4
     - Clock-pin energy of 40 ungated flip-flops alone draws 25 uA at 24 MHz, so the total reaches 55 to 62 uA against 60 uA.
     - serious
     - DAC controls are decoded from the SAR register and a Johnson frame counter, and DATA is clocked once a frame through the kit's clock gate.
     - adc_power@tt (row supply_current, and row logic_flops on the printed flip-flop count).
   * - 5
     - With standard-threshold pairs at 1.62 V and -20 C, neither pair conducts near 0.55 to 0.65 V of common mode, and a decision takes some 40 ns against 20.8 ns.
     - serious
     - LVT PMOS sub pair with standard-threshold tails.
     - cmp_cm@ss_cold on a 25 mV grid from 0.4 to 0.9 V (row comparator_window). adc_levels@ss_cold.
   * - 6
     - The error budget was summed against the wrong level. Levels 3 and 4 allow only 0.55 LSB at tt, and their last decisions fall at 0.39 and 0.52 V, where the NMOS pair turns on.
     - moderate
     - Budget set per level. The comparator's nominal trip point is held within 1 mV from 15 mV to VDD/2 at tt.
     - cmp_cm@tt prints trip_0p39_mv and trip_0p52_mv. adc_levels prints the error of each level.
   * - 7
     - Level 0 takes b1 and b0 at 19 to 25 mV of common mode, below the 30 mV floor of the comparator characterisation.
     - moderate
     - The comparator is designed and characterised from 15 mV.
     - cmp_cm prints trip_15mv_mv and trip_20mv_mv at every corner. The model bench, which will take its offset table from 15 mV, is not built yet.
   * - 8
     - At a 25 fF unit the N side's fixed capacitance exceeds one unit, so its trim goes negative.
     - moderate
     - The P side's parasitics are absorbed by its never-switched capacitor, now 123 units (finding 17). The N side's fixed part needs no trim with the comparator as drawn.
     - top_cap at every corner (rows top_plate_n and top_plate_p). adc_levels at levels 0 and 7.
   * - 9
     - The P gate's NMOS and a PMOS-only tie inject in the same direction at level 0, adding 0.22 to 0.45 LSB.
     - moderate
     - The small standard tie injects little, and an NMOS dummy takes back the NMOS channel charge. The PMOS, sized for tracking, leaves up to 1.70 LSB at level 7 at tt, over the 0.1 LSB design limit, which the P array takes up in the conversion (finding 17).
     - sw_hold@tt at levels 0, 3, 4 and 7 (row sampling_injection, open).
   * - 10
     - With a 20 ns time constant, 125 ns of tracking leaves 0.44 LSB after a full-scale step.
     - moderate
     - SAMPLE rises at the falling edge of c11 and, since finding 16, falls at the falling edge of c3, giving 167 ns. Levels are converted in the order 0, 7, 1, 6, 2, 5, 3, 4 so that each step is large.
     - adc_levels@ss_cold and tracking at every corner (row tracking).

Second round
------------

A second review read the landed first cut and the plan for the work after it, and a held-out run of the whole converter checked the first cut with inputs that the project's benches do not use. Findings 11 to 15 come from the review and 16 to 19 from the held-out run and the reading of the first cut.

.. list-table::
   :header-rows: 1
   :widths: 4 28 9 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - A fault reruns its row at every corner of that row, so faults on the comparator's window or the model's agreement would cost three runs of a long bench and push CI past 30 minutes.
     - serious
     - Each fault is aimed at the shortest row that catches it. The comparator's straight-wiring fault fails a project row on ``cmp_cm.wrong`` at tt alone (comparator_window_typical), and the layout fault fails LVS.
     - The faults check of ``signoff/trova_comparator.toml``. The CI log prints every bench's longest run and the total time.
   * - 12
     - Once the comparator is drawn, a fault patched into its schematic alone either breaks the extraction's match or leaves the simulated circuit unchanged.
     - serious
     - The straight-wiring fault patches the schematic and the layout script alike, and its build remakes both.
     - ``tests/faults/comparator_straight.patch``, caught by comparator_window_typical in ``signoff/trova_comparator.toml``.
   * - 13
     - Each mismatch run is one sample and benches share no results, so no bench run can print the offset spread over samples.
     - serious
     - The six-common-mode sweep over 30 fixed-seed samples is part of ``make mismatch``, which keeps the 30 tables under build/ and records the spread in doc/crossings.rst.
     - ``make mismatch`` and doc/crossings.rst.
   * - 14
     - Tracking measured at the VIN pin reads the lag low, since the pin sees only the gate's share of it (0.7 at ss_cold).
     - serious
     - Row tracking measures TOP_P against the open-circuit source voltage ahead of the 1 kOhm.
     - tracking at every corner (row tracking).
   * - 15
     - With SAMPLE moved to c3 falling, a tie that opens on SAMPLE would still conduct while the N array takes its first step, and VREF would refill part of it.
     - serious
     - The logic has a TIE output that falls at c3 rising, half a cycle ahead of SAMPLE and the N array's first step. The core gives the tie its own inverter.
     - tests/test_logic.py (test_tie_opens_half_a_cycle_before_sample, and the testbench's tie and timing checks). adc_levels at every corner.
   * - 16
     - After a step down from near full scale, or after an input 50 mV above VREF, a code-centre input near mid-scale read two codes high at ss_cold. The gate and the 1 kOhm source gave a 35 ns time constant against a 146 ns window.
     - serious
     - Tracking runs to c3 falling (167 ns). The gate is LVT NMOS 60/0.15 with a 45 um NMOS dummy and LVT PMOS 32/0.6. A wider gate injects more, which the P array takes up (finding 17). The tracking error after a step from either rail is 0.155 LSB at ss_cold.
     - tracking at every corner (row tracking, 0.25 LSB). adc_levels at every corner. doc/failures.rst records each attempt.
   * - 17
     - A code-centre input near the top of the range read one code high at tt, from the injection of the sampling PMOS, which grows with the input.
     - serious
     - The P array's never-switched capacitor is cut to 123 units, so that the P side's steps, which are largest near the top of the range, take up the injection. A PMOS dummy was tried and dropped, because its channel bends the transfer curve. Rows sampling_injection and top_plate_p stay open with their figures. This fix was later undone, since the cut corrects by code and not by input (finding 26): the capacitor now holds 127 units on VSS and row top_plate_p is met.
     - adc_levels at every corner. sw_hold at tt (row sampling_injection, open) and top_cap at every corner (row top_plate_p, open).
   * - 18
     - At ff_hot the first conversion after EN (adc_powerdown, kit-gate logic) read level 7 as 252 while adc_levels (Icarus logic) read 251.
     - moderate
     - Not a fault of either view. In the first cut, level 7's b2 decision at ff_hot came within 0.14 LSB of its threshold, and the first frame after EN drifted by 0.04 LSB a cycle against a steady frame (source not traced), enough to flip it. The kit-gate and Icarus logic gave the same residues to 0.01 LSB in the eight-level sequence. With the gate and trim of finding 17, b2 is 0.26 LSB from its threshold and every view reads 252 (doc/failures.rst).
     - ``make levels_gates`` (the eight levels with kit-gate logic at ff_hot) beside adc_levels@ff_hot, recorded in doc/failures.rst. adc_powerdown@ff_hot (row first_conversion).
   * - 19
     - The first cut did not say why it has no stability or start-up row, nor that the comparator's trip-point rows read 0 mV on the schematic only by symmetry.
     - minor
     - The README says that TROVA has no feedback amplifier and no self-biased block, and that the comparator's trip-point and spread rows are judged on the extracted netlist.
     - README. cmp_cm on the extracted comparator at every corner.

Model, logic and flow
---------------------

The third piece of work built the behavioural model, the logic's testbench and reset test, and the logic's flow. Its reading of the model against the transistors, and of the logic in the whole system, gave the findings below.

.. list-table::
   :header-rows: 1
   :widths: 4 28 9 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - A model with each plate's fixed capacitance at mid-supply and a leakage rate from a transient at the held level was one code off the transistors at ss_cold and ff_hot. TOP_P's capacitance falls by 2 u from 0 V to VDD at tt, and at ff_hot the gate's leakage follows the next input on the pin, up to 0.76 uA.
     - serious
     - The model keeps each plate's charge and solves its voltage from a capacitance table against voltage, with the off gate's DC leakage against pin and plate voltage, all measured by the model bench at its own corner. The plates then agree within 0.2 LSB at each decision. The comparator's kickback on the floating plates is left out of the model (doc/failures.rst).
     - model at every corner (rows model_agreement, at most 1 LSB, and model_agreement_typical). The planted fault dac_weight (a 56-unit capacitor for 64) fails model_agreement_typical.
   * - 21
     - ngspice has no periodic noise analysis. A single .noise of the main preamplifier's output current, with the sub preamplifier's outputs held, gives no gain and so no input-referred figure at low common mode, where the main pair is off and the whole gain comes through the sub pair.
     - moderate
     - The noise estimate holds all four preamplifier nodes at the latch's release, takes the current noise of each stage, and weights each by its own window in time (a boxcar of the integration time for the main stage, the sub stage's leaky integrator for the other), referred to the same two-stage gain. It reads 0.3 to 0.5 mV near mid-supply and 1.7 to 4.4 mV at 15 to 30 mV of common mode. The model, its bench and the datasheet call it an estimate.
     - model at every corner (its log prints the method and the noise at six common modes). tests/test_cmp_noise.py on known spectra. The model's SNDR at each corner (row model_sndr, stretch).
   * - 22
     - With RST_N driven from EN through the two-flop synchroniser, RST_N always rises just after a rising edge of CLK, which is c0, so the DONE flop is still in reset at the first c0 and the valid flag cannot be seen to act from the pins.
     - minor
     - None needed in the design: the flag only matters if RST_N were released ahead of that edge. The unit test of the logic drives RST_N directly and keeps the cases that need the flag.
     - tests/test_logic.py (test_first_done_carries_a_completed_conversion and the aborted-frame cases). logic (rows logic_bench and logic_reset), which checks DONE for every frame that EN cuts.
   * - 23
     - The stock OpenROAD flow times and repairs one Liberty corner at ideal clocks, so a hold path that is short at the fast corner once the clock tree is built, or a setup path through CMP at the slow corner, can pass the flow and fail in silicon. Its stock clock tree (eleven clkbuf_4, a dummy load and delay buffers) also took the converter's supply current from 41.4 to 45.6 uA at tt and VSW's droop from 13 to 23 mV.
     - serious
     - The flow runs with both extremes of the kit's Liberty (ss at 1.60 V and ff at 1.95 V, both at -40 C), a 5% derate, 0.1 ns of setup and hold margin, and repairs timing after the tree with the SDC read again on propagated clocks (flow/post_cts.tcl). The SDC constrains CMP against the comparator strobe and every output against the clamps beside the block. The tree is built of clkbuf_1 and clkbuf_2 with no dummy load, and the ports are left unbuffered.
     - flow (rows flow_violations, flow_setup_slack and flow_hold_slack, the worst of the two corners). tests/test_flow.py on report cases with the worst at either corner, and on garbled, one-corner and missing reports.
   * - 24
     - The supply-current and power-down benches simulated a separate Yosys synthesis of the logic, so the cells that were timed and routed (clock tree, hold buffers, tie, tap and decap cells) and the wiring's load were not what the converter's supply saw.
     - moderate
     - The kit-gate netlist is written from the flow's routed netlist (6_final_sim.v), with every cell but the fill on VSW, and each net's load taken from the capacitance that the flow's OpenRCX extracted (6_final.spef).
     - adc_power at every corner and adc_powerdown at every corner, both on the routed netlist. tests/test_logic_spice.py (the built netlist is the routed one, on the logic supply, with the cosimulation wrapper's ports).

The specification built
-----------------------

A review of the built design read its schematics, core, logic, model, benches and records, and the waveforms of a CI run, and reran the converter with inputs that the project's benches do not use at all three corners. Every binding row holds at nominal matching, so these findings concern yield, a user's conditions and the honesty of a figure. Each is now covered by the run it names.

.. list-table::
   :header-rows: 1
   :widths: 4 28 9 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - In 30 fixed-seed samples at tt the comparator's trip point had a sigma of 13.2 mV at 0.03 V of common mode, 7.1 mV at 0.2 V and 5.7 mV at 0.45 V against 3.2 mV at VDD/2. Level 0 read 2 to 10 against 5 over 10 converter samples, and one sample in ten kept every level within 1 LSB.
     - serious
     - Every threshold-setting decision is taken between about 20 mV and VDD/2 (doc/comparator.rst), so the offset is held there. The parallel devices grew from 1/0.5 to 2/1 um, the LVT sub pair from 5 to 8 um2 and the main pair went from 6 to 4 um2, within the input capacitance that TOP_N can spare, and the sub tail doubled to 0.84/1 um to keep the decision time. The sigma is now 6.61, 6.09, 6.06 and 2.82 mV at 30 mV, 0.2 V, 0.45 V and VDD/2, and every level of ten converter samples is within 2 LSB. The sigma at 0.45 V stays over its 4 mV line, because the sub pair decides alone there and its own mismatch would need twice the area (doc/comparator.rst, doc/failures.rst).
     - cmp_trip_cm@tt, 30 samples, extracted (rows comparator_trip_sigma_30mv, _200mv, _450mv (open) and _900mv; _1400mv and _1770mv printed). cmp_cin at every corner (rows comparator_input_cap_inn and _inp). ``make mismatch`` and ``make shares``.
   * - 26
     - The P array's cut to 123 units corrects the sampling PMOS's injection by code, not by input. At ff_hot a held-out run read the centres of codes 192, 224 and 254 one code high, and with a 1 Ohm source the bottom code centres one code high at tt and three codes high at ff_hot.
     - serious
     - The never-switched capacitor's bottom plate moved to VSS and it is trimmed for the constant parasitic only (127 units, TOP_P's fixed part 0.75 to 1.24 u over the corners). The gate was resized so that its injection stays inside the rows by itself: LVT NMOS 28/0.25 um with a 7 um dummy and LVT PMOS 21/0.5 um in two fingers, against 60/0.15, 45 and 32/0.6 um before. At tt the error band of a still input is -0.82 to +0.78 LSB (sw_hold), and every levels and ends row holds from 1 Ohm to 1 kOhm at tt and ff_hot. The design limit of 0.1 LSB of injection is out of reach for a plain gate with its tracking held (doc/failures.rst). The trim is redone once the arrays are drawn.
     - ``make crossings``: adc_carries at tt and ff_hot (codes either side of 127 and 251, row carry_codes, stretch), adc_levels_source and adc_ends_source with 1 Ohm and 300 Ohm sources at tt and ff_hot, and sw_hold_source with 1 Ohm. Run on commit 271c982 (doc/crossings.rst).
   * - 27
     - With the pin moved toward VDD after the sampling instant, as a multiplexed monitor moves it, the LVT gate leaks into a held low TOP_P at ff_hot (3.9 to 18.8 mV over the conversion at code 0), and the centres of codes 0 and 1 read two codes high. sw_hold keeps the pin still and reports 0.003 LSB.
     - serious
     - The benches move the pin 5 ns after the sampling instant (c3 falling). The NMOS went from L = 0.15 to 0.25 um, which cuts its hold leakage about tenfold, and the PMOS has two fingers of 21/0.5 um, the least sum of injection and leakage at the conductance that tracking needs. Every levels and ends row now holds with the moving pin at every corner and crossing (worst 0.95 LSB in adc_levels and 0.75 LSB in adc_ends at ff_hot). The held plate still drifts 1.5 to 1.9 LSB at ff_hot with the pin moved to 0.98 VREF, and the design limit of 0.1 LSB is out of reach for a plain gate (doc/failures.rst).
     - sw_hold@ff_hot at 1.62 and 1.98 V with the pin stepped to 0.98 or 0.02 VREF (row hold_droop, out of reach: 1.88 LSB with this gate, 0.347 LSB with the replica of row 30). adc_levels with its steps 5 ns after the sampling instant at every corner. adc_ends@tt and ff_hot (rows ends_typical and ends_corners), and at the crossings. Starting figures and the gate's attempts in doc/failures.rst.
   * - 28
     - The model samples the ideal source plus a static error table, so it has no input bandwidth. The tracking time constants of the gate and source give a third harmonic near 3 LSB for the 0.95 MHz sine at ss_cold, about 33 dB SNDR, against the 48.1 dB that the model reports.
     - serious
     - While SAMPLE is high the model's TOP_P follows the source with a time constant of (1 kOhm + R_gate(V) + R_plate(V)) C(V), where R_plate is the series resistance of the array itself, which we put down to its bottom-plate drivers. The model bench measures the three on transistors at its corner (one AC point of the tracking network at each of 37 source voltages), and the gate's static error is applied to the tracked voltage. The model's testbench drives the sine continuously. The model's SNDR at 0.95 MHz was 40.9, 33.6 and 43.7 dB at tt, ss_cold and ff_hot with the gate before (``make linearity`` on commit a996da4), and is 39.5, 32.4 and 42.6 dB with the present, smaller gate, under the stretch line; 46 dB holds up to 293, 114 and 408 kHz (``make linearity`` on commit 331542f; doc/linearity.rst, doc/failures.rst).
     - model at every corner (rows model_sndr, stretch, and model_agreement). ``make linearity`` (SNDR from 10 kHz to 0.95 MHz at each corner, and the datasheet's plot of it). ``make dynamic``: the converter on transistors on the 0.95 MHz sine at tt and ss_cold against the model, code for code and by the held TOP_P, where the codes agree within 1 LSB and the held TOP_P within 0.15 LSB at tt and 0.60 LSB at ss_cold (``make dynamic`` on commit 0e118f9, present gate) (doc/linearity.rst).
   * - 29
     - The never-switched P capacitor's bottom plate sits on VREF, so a VREF change between the sampling instant and a decision moves threshold T by d (256 - T)/256, one code for 7 mV at the bottom of the range.
     - moderate
     - That capacitor's bottom plate is on VSS, so a change d moves threshold T by d (T - 128)/256, and the datasheet states the VREF source that the benches assume. The shift for 5 mV is 0.344 LSB at levels 0 and 7, against 0.69 LSB before.
     - vref_step@tt (row vref_step): levels 0 and 7 with VREF 5 mV lower from 5 ns after the sampling instant, and the change of TOP_P - TOP_N at the decisions before the first bit that differs.
   * - 30
     - Pin at VREF after sampling: the off PMOS leaks 0.8 uA into a low held plate at ff_hot, 3.27 LSB.
     - serious
     - Always-off 4/0.42 um PMOS copy from pin to TOP_N.
     - adc_rails@ff_hot (rows levels_rails, first_conversion_rail). ``make crossings``.
