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
     - TOP_N is tied by a standard-threshold PMOS of L = 0.3 um alone (trova_tie). The P switch is sized against droop at level 7. Its droop there is 0.41 LSB at ff_hot, over the 0.1 LSB design limit, after three sizes (doc/failures.rst).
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
     - The P side's parasitics are absorbed by its never-switched 128-unit capacitor. The N side's fixed part is set to one unit (39.8 fF) by a trim MIM.
     - top_cap at every corner (rows top_plate_n and top_plate_p). adc_levels at levels 0 and 7.
   * - 9
     - The P gate's NMOS and a PMOS-only tie inject in the same direction at level 0, adding 0.22 to 0.45 LSB.
     - moderate
     - The small standard tie injects little. The sampling PMOS was cut from 30/0.5 to 16/0.6 um, which leaves -0.26 to +0.67 LSB over levels 0, 3, 4 and 7 at tt, over the 0.1 LSB design limit.
     - sw_hold@tt at levels 0, 3, 4 and 7 (row sampling_injection, open).
   * - 10
     - With a 20 ns time constant, 125 ns of tracking leaves 0.44 LSB after a full-scale step.
     - moderate
     - SAMPLE rises at the falling edge of c11, giving 146 ns. Levels are converted in the order 0, 7, 1, 6, 2, 5, 3, 4 so that each step is large.
     - adc_levels@ss_cold. Levels 4 and 5 read one code low there because tracking near 1 V is slow (doc/failures.rst). The row of 2 LSB is met at 1.16 LSB.
