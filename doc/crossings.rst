Crossings and mismatch
======================

The sign-off corners pair slow transistors with the low supply, the cold end and high passives (ss_cold), and fast transistors with the high supply, the hot end and low passives (ff_hot). The specification's ranges allow other pairings, and some of them are harder on one block than either sign-off corner. We run each block's shortest bench once at these crossings, outside CI, and record every result here, failures too. The same page records two mismatch runs at the typical corner that are too long for CI: the eight levels of the whole converter, and the comparator's trip point against common mode.

Both configurations (``sweeps/crossings.toml`` and ``sweeps/mismatch.toml``) take their cells and views from ``signoff/trova.toml``: xschem leaf cells and kit standard cells as transistors with estimated wire loads, except the comparator, which is simulated from its extracted layout. Every figure is simulated in ngspice through ``signoff sim`` and names its view. The tables are written by ``sweeps/record.py`` from the runs in ``build/crossings`` and ``build/mismatch``, so they show the last ``make crossings`` and ``make mismatch``.

Crossings
---------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD (V)
     - Temperature (C)
     - Resistors and capacitors
     - Why it is run
   * - ss_cold
     - ss
     - 1.62
     - -20
     - high
     - slow and cold, for the blocks whose sign-off rows sit at another corner
   * - ff_hot_1v62
     - ff
     - 1.62
     - 110
     - low
     - fast and hot with the low supply, where the off sampling switches leak with the least gate drive
   * - ff_hot_rc_high
     - ff
     - 1.98
     - 110
     - high
     - fast transistors against slow passives
   * - ss_cold_rc_low
     - ss
     - 1.62
     - -20
     - low
     - slow transistors against fast passives
   * - sf, fs
     - sf, fs
     - 1.8
     - 27
     - typical
     - NMOS and PMOS skewed, which moves the common mode where the comparator's NMOS main pair hands over to its PMOS sub pair
   * - tt, ff_hot
     - tt, ff
     - 1.8, 1.98
     - 27, 110
     - typical, low
     - the sign-off corners, for the runs with a stiffer source and the inputs at the carries only

The blocks and their benches are listed below. The first four crossings are run on every block, and sf and fs on the comparator and the whole converter. The benches whose names end in ``_source`` run the same deck as the bench without it, with a source of 1 Ohm or 300 Ohm in place of 1 kOhm, at tt and ff_hot (sw_hold_source also at ff_hot_1v62). They are entries of their own because a run at a corner takes every row of its bench.

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - What it shows
   * - sampling gate and tie
     - sw_hold, tracking
     - droop of the held top plates with the pin stepped to 0.98 or 0.02 VREF and charge injection at levels 0, 3, 4 and 7, and the tracking lag after a step from either rail
   * - sampling gate and tie
     - sw_hold_source
     - the same droop and injection from a 1 Ohm source
   * - arrays
     - top_cap
     - fixed capacitance of each top plate in unit capacitors
   * - comparator and latch
     - cmp_cm
     - wrong decisions at +-2 mV about the trip point and the decision time for 1 mV, from 0.03 V to VDD - 0.03 V, with the trip points recorded
   * - header and logic
     - vsw_droop
     - worst drop of the switched logic supply over two frames, with the logic as kit gates
   * - whole converter
     - adc_levels
     - worst error of the eight levels, logic through d_cosim
   * - whole converter
     - adc_ends
     - worst error of inputs a quarter LSB inside codes 0 to 2 and 253 to 255, each held while the pin is stepped to 0.98 or 0.02 VREF, whichever is farther from it
   * - whole converter
     - adc_levels_source, adc_ends_source
     - the same two benches from 1 Ohm and 300 Ohm sources
   * - whole converter
     - adc_rails
     - worst error of the eight levels with the pin stepped to 0 V or VREF after each sampling instant, once to the rail opposite each level and once to the nearer one, from 1 Ohm and 1 kOhm, at tt and ff_hot_1v62 (``signoff/trova.toml`` runs it at ff_hot)
   * - whole converter
     - adc_carries
     - the codes of inputs a quarter LSB either side of the centres of codes 127 and 251, next to the carries into 128 and 252 (stretch row, no limit of the specification)

The configuration is ``sweeps/crossings.toml``. It does not include the locked limits file, because that would bring the sign-off corners and every row of the converter with it. Its rows copy the limits of ``signoff/trova.toml`` and the specification's limits for the figures that these benches print. A row that sign-off holds at one corner because its figure is worst there (hold droop at ff_hot, header droop at ss_cold) is judged at every crossing. A row stated at the typical corner only (injection, offset shift and the nominal trip points) is a stretch row, so its figure is recorded at the crossings but judged nowhere.

vsw_droop is the header's shortest bench. It is the supply-current bench (adc_power) cut to the two frames that follow the first sampling instant, and it measures only the drop of VSW below VDD.

Results
~~~~~~~

Each row is one figure at one crossing. The run column gives the command that repeats it.

.. begin crossings

.. list-table::
   :header-rows: 1
   :widths: 12 9 20 20 17 22

   * - Block
     - Bench
     - Crossing
     - Figure (limit)
     - Result
     - Run (view)
   * - sampling gate and tie
     - sw_hold
     - ss_cold (ss, 1.62 V, -20 C, R and C high)
     - hold_droop (at most 0.1 LSB)
     - 0.004034 LSB, met
     - ``signoff sim sweeps/crossings.toml sw_hold --corner ss_cold`` (extracted trova_comparator, schematic elsewhere)
   * - sampling gate and tie
     - sw_hold
     - ss_cold (ss, 1.62 V, -20 C, R and C high)
     - sampling_injection (at most 0.1 LSB)
     - 0.6867 LSB, missed (stretch)
     - ``signoff sim sweeps/crossings.toml sw_hold --corner ss_cold`` (extracted trova_comparator, schematic elsewhere)
   * - sampling gate and tie
     - sw_hold
     - ff_hot_1v62 (ff, 1.62 V, 110 C, R and C low)
     - hold_droop (at most 0.1 LSB)
     - 1.881 LSB, missed
     - ``signoff sim sweeps/crossings.toml sw_hold --corner ff_hot_1v62`` (extracted trova_comparator, schematic elsewhere)
   * - sampling gate and tie
     - sw_hold
     - ff_hot_1v62 (ff, 1.62 V, 110 C, R and C low)
     - sampling_injection (at most 0.1 LSB)
     - 1.054 LSB, missed (stretch)
     - ``signoff sim sweeps/crossings.toml sw_hold --corner ff_hot_1v62`` (extracted trova_comparator, schematic elsewhere)
   * - sampling gate and tie
     - sw_hold
     - ff_hot_rc_high (ff, 1.98 V, 110 C, R and C high)
     - hold_droop (at most 0.1 LSB)
     - 1.116 LSB, missed
     - ``signoff sim sweeps/crossings.toml sw_hold --corner ff_hot_rc_high`` (extracted trova_comparator, schematic elsewhere)
   * - sampling gate and tie
     - sw_hold
     - ff_hot_rc_high (ff, 1.98 V, 110 C, R and C high)
     - sampling_injection (at most 0.1 LSB)
     - 0.8517 LSB, missed (stretch)
     - ``signoff sim sweeps/crossings.toml sw_hold --corner ff_hot_rc_high`` (extracted trova_comparator, schematic elsewhere)
   * - sampling gate and tie
     - sw_hold
     - ss_cold_rc_low (ss, 1.62 V, -20 C, R and C low)
     - hold_droop (at most 0.1 LSB)
     - 0.0004573 LSB, met
     - ``signoff sim sweeps/crossings.toml sw_hold --corner ss_cold_rc_low`` (extracted trova_comparator, schematic elsewhere)
   * - sampling gate and tie
     - sw_hold
     - ss_cold_rc_low (ss, 1.62 V, -20 C, R and C low)
     - sampling_injection (at most 0.1 LSB)
     - 0.8805 LSB, missed (stretch)
     - ``signoff sim sweeps/crossings.toml sw_hold --corner ss_cold_rc_low`` (extracted trova_comparator, schematic elsewhere)
   * - sampling gate and tie
     - tracking
     - ss_cold (ss, 1.62 V, -20 C, R and C high)
     - tracking (at most 0.25 LSB)
     - 0.1941 LSB, met
     - ``signoff sim sweeps/crossings.toml tracking --corner ss_cold`` (extracted trova_comparator, schematic elsewhere)
   * - sampling gate and tie
     - tracking
     - ff_hot_1v62 (ff, 1.62 V, 110 C, R and C low)
     - tracking (at most 0.25 LSB)
     - 0.00158 LSB, met
     - ``signoff sim sweeps/crossings.toml tracking --corner ff_hot_1v62`` (extracted trova_comparator, schematic elsewhere)
   * - sampling gate and tie
     - tracking
     - ff_hot_rc_high (ff, 1.98 V, 110 C, R and C high)
     - tracking (at most 0.25 LSB)
     - 0.01086 LSB, met
     - ``signoff sim sweeps/crossings.toml tracking --corner ff_hot_rc_high`` (extracted trova_comparator, schematic elsewhere)
   * - sampling gate and tie
     - tracking
     - ss_cold_rc_low (ss, 1.62 V, -20 C, R and C low)
     - tracking (at most 0.25 LSB)
     - 0.02473 LSB, met
     - ``signoff sim sweeps/crossings.toml tracking --corner ss_cold_rc_low`` (extracted trova_comparator, schematic elsewhere)
   * - arrays
     - top_cap
     - ss_cold (ss, 1.62 V, -20 C, R and C high)
     - top_plate_n (at least 0.7, at most 1.3 u)
     - 0.9344 u, met
     - ``signoff sim sweeps/crossings.toml top_cap --corner ss_cold`` (extracted trova_comparator, schematic elsewhere)
   * - arrays
     - top_cap
     - ss_cold (ss, 1.62 V, -20 C, R and C high)
     - top_plate_p (at least 0.7, at most 1.3 u)
     - 0.7459 u, met
     - ``signoff sim sweeps/crossings.toml top_cap --corner ss_cold`` (extracted trova_comparator, schematic elsewhere)
   * - arrays
     - top_cap
     - ff_hot_1v62 (ff, 1.62 V, 110 C, R and C low)
     - top_plate_n (at least 0.7, at most 1.3 u)
     - 1.224 u, met
     - ``signoff sim sweeps/crossings.toml top_cap --corner ff_hot_1v62`` (extracted trova_comparator, schematic elsewhere)
   * - arrays
     - top_cap
     - ff_hot_1v62 (ff, 1.62 V, 110 C, R and C low)
     - top_plate_p (at least 0.7, at most 1.3 u)
     - 1.274 u, met
     - ``signoff sim sweeps/crossings.toml top_cap --corner ff_hot_1v62`` (extracted trova_comparator, schematic elsewhere)
   * - arrays
     - top_cap
     - ff_hot_rc_high (ff, 1.98 V, 110 C, R and C high)
     - top_plate_n (at least 0.7, at most 1.3 u)
     - 0.8931 u, met
     - ``signoff sim sweeps/crossings.toml top_cap --corner ff_hot_rc_high`` (extracted trova_comparator, schematic elsewhere)
   * - arrays
     - top_cap
     - ff_hot_rc_high (ff, 1.98 V, 110 C, R and C high)
     - top_plate_p (at least 0.7, at most 1.3 u)
     - 0.6461 u, missed
     - ``signoff sim sweeps/crossings.toml top_cap --corner ff_hot_rc_high`` (extracted trova_comparator, schematic elsewhere)
   * - arrays
     - top_cap
     - ss_cold_rc_low (ss, 1.62 V, -20 C, R and C low)
     - top_plate_n (at least 0.7, at most 1.3 u)
     - 1.275 u, met
     - ``signoff sim sweeps/crossings.toml top_cap --corner ss_cold_rc_low`` (extracted trova_comparator, schematic elsewhere)
   * - arrays
     - top_cap
     - ss_cold_rc_low (ss, 1.62 V, -20 C, R and C low)
     - top_plate_p (at least 0.7, at most 1.3 u)
     - 1.382 u, missed
     - ``signoff sim sweeps/crossings.toml top_cap --corner ss_cold_rc_low`` (extracted trova_comparator, schematic elsewhere)
   * - comparator and latch
     - cmp_cm
     - ss_cold (ss, 1.62 V, -20 C, R and C high)
     - comparator_window (at most 0 decisions)
     - 0 decisions, met
     - ``signoff sim sweeps/crossings.toml cmp_cm --corner ss_cold`` (extracted trova_comparator, schematic elsewhere)
   * - comparator and latch
     - cmp_cm
     - ss_cold (ss, 1.62 V, -20 C, R and C high)
     - comparator_decision_time (at most 10 ns)
     - 8.197 ns, met
     - ``signoff sim sweeps/crossings.toml cmp_cm --corner ss_cold`` (extracted trova_comparator, schematic elsewhere)
   * - comparator and latch
     - cmp_cm
     - ss_cold (ss, 1.62 V, -20 C, R and C high)
     - comparator_offset_shift (at most 3 mV)
     - 0.3 mV, met (stretch)
     - ``signoff sim sweeps/crossings.toml cmp_cm --corner ss_cold`` (extracted trova_comparator, schematic elsewhere)
   * - comparator and latch
     - cmp_cm
     - ss_cold (ss, 1.62 V, -20 C, R and C high)
     - comparator_trip_0p39 (at least -1, at most 1 mV)
     - -0.1 mV, met (stretch)
     - ``signoff sim sweeps/crossings.toml cmp_cm --corner ss_cold`` (extracted trova_comparator, schematic elsewhere)
   * - comparator and latch
     - cmp_cm
     - ss_cold (ss, 1.62 V, -20 C, R and C high)
     - comparator_trip_0p52 (at least -1, at most 1 mV)
     - -0.1 mV, met (stretch)
     - ``signoff sim sweeps/crossings.toml cmp_cm --corner ss_cold`` (extracted trova_comparator, schematic elsewhere)
   * - comparator and latch
     - cmp_cm
     - ss_cold (ss, 1.62 V, -20 C, R and C high)
     - comparator_trip_15mv (at least -1, at most 1 mV)
     - -0.1 mV, met (stretch)
     - ``signoff sim sweeps/crossings.toml cmp_cm --corner ss_cold`` (extracted trova_comparator, schematic elsewhere)
   * - comparator and latch
     - cmp_cm
     - ss_cold (ss, 1.62 V, -20 C, R and C high)
     - comparator_trip_20mv (at least -1, at most 1 mV)
     - -0.1 mV, met (stretch)
     - ``signoff sim sweeps/crossings.toml cmp_cm --corner ss_cold`` (extracted trova_comparator, schematic elsewhere)
   * - comparator and latch
     - cmp_cm
     - ff_hot_1v62 (ff, 1.62 V, 110 C, R and C low)
     - comparator_window (at most 0 decisions)
     - 0 decisions, met
     - ``signoff sim sweeps/crossings.toml cmp_cm --corner ff_hot_1v62`` (extracted trova_comparator, schematic elsewhere)
   * - comparator and latch
     - cmp_cm
     - ff_hot_1v62 (ff, 1.62 V, 110 C, R and C low)
     - comparator_decision_time (at most 10 ns)
     - 6.717 ns, met
     - ``signoff sim sweeps/crossings.toml cmp_cm --corner ff_hot_1v62`` (extracted trova_comparator, schematic elsewhere)
   * - comparator and latch
     - cmp_cm
     - ff_hot_1v62 (ff, 1.62 V, 110 C, R and C low)
     - comparator_offset_shift (at most 3 mV)
     - 0.8 mV, met (stretch)
     - ``signoff sim sweeps/crossings.toml cmp_cm --corner ff_hot_1v62`` (extracted trova_comparator, schematic elsewhere)
   * - comparator and latch
     - cmp_cm
     - ff_hot_1v62 (ff, 1.62 V, 110 C, R and C low)
     - comparator_trip_0p39 (at least -1, at most 1 mV)
     - 0.2 mV, met (stretch)
     - ``signoff sim sweeps/crossings.toml cmp_cm --corner ff_hot_1v62`` (extracted trova_comparator, schematic elsewhere)
   * - comparator and latch
     - cmp_cm
     - ff_hot_1v62 (ff, 1.62 V, 110 C, R and C low)
     - comparator_trip_0p52 (at least -1, at most 1 mV)
     - 0.2 mV, met (stretch)
     - ``signoff sim sweeps/crossings.toml cmp_cm --corner ff_hot_1v62`` (extracted trova_comparator, schematic elsewhere)
   * - comparator and latch
     - cmp_cm
     - ff_hot_1v62 (ff, 1.62 V, 110 C, R and C low)
     - comparator_trip_15mv (at least -1, at most 1 mV)
     - 0.9 mV, met (stretch)
     - ``signoff sim sweeps/crossings.toml cmp_cm --corner ff_hot_1v62`` (extracted trova_comparator, schematic elsewhere)
   * - comparator and latch
     - cmp_cm
     - ff_hot_1v62 (ff, 1.62 V, 110 C, R and C low)
     - comparator_trip_20mv (at least -1, at most 1 mV)
     - 0.9 mV, met (stretch)
     - ``signoff sim sweeps/crossings.toml cmp_cm --corner ff_hot_1v62`` (extracted trova_comparator, schematic elsewhere)
   * - comparator and latch
     - cmp_cm
     - ff_hot_rc_high (ff, 1.98 V, 110 C, R and C high)
     - comparator_window (at most 0 decisions)
     - 0 decisions, met
     - ``signoff sim sweeps/crossings.toml cmp_cm --corner ff_hot_rc_high`` (extracted trova_comparator, schematic elsewhere)
   * - comparator and latch
     - cmp_cm
     - ff_hot_rc_high (ff, 1.98 V, 110 C, R and C high)
     - comparator_decision_time (at most 10 ns)
     - 4.289 ns, met
     - ``signoff sim sweeps/crossings.toml cmp_cm --corner ff_hot_rc_high`` (extracted trova_comparator, schematic elsewhere)
   * - comparator and latch
     - cmp_cm
     - ff_hot_rc_high (ff, 1.98 V, 110 C, R and C high)
     - comparator_offset_shift (at most 3 mV)
     - 0.8 mV, met (stretch)
     - ``signoff sim sweeps/crossings.toml cmp_cm --corner ff_hot_rc_high`` (extracted trova_comparator, schematic elsewhere)
   * - comparator and latch
     - cmp_cm
     - ff_hot_rc_high (ff, 1.98 V, 110 C, R and C high)
     - comparator_trip_0p39 (at least -1, at most 1 mV)
     - 0.2 mV, met (stretch)
     - ``signoff sim sweeps/crossings.toml cmp_cm --corner ff_hot_rc_high`` (extracted trova_comparator, schematic elsewhere)
   * - comparator and latch
     - cmp_cm
     - ff_hot_rc_high (ff, 1.98 V, 110 C, R and C high)
     - comparator_trip_0p52 (at least -1, at most 1 mV)
     - 0.2 mV, met (stretch)
     - ``signoff sim sweeps/crossings.toml cmp_cm --corner ff_hot_rc_high`` (extracted trova_comparator, schematic elsewhere)
   * - comparator and latch
     - cmp_cm
     - ff_hot_rc_high (ff, 1.98 V, 110 C, R and C high)
     - comparator_trip_15mv (at least -1, at most 1 mV)
     - 0.9 mV, met (stretch)
     - ``signoff sim sweeps/crossings.toml cmp_cm --corner ff_hot_rc_high`` (extracted trova_comparator, schematic elsewhere)
   * - comparator and latch
     - cmp_cm
     - ff_hot_rc_high (ff, 1.98 V, 110 C, R and C high)
     - comparator_trip_20mv (at least -1, at most 1 mV)
     - 0.9 mV, met (stretch)
     - ``signoff sim sweeps/crossings.toml cmp_cm --corner ff_hot_rc_high`` (extracted trova_comparator, schematic elsewhere)
   * - comparator and latch
     - cmp_cm
     - ss_cold_rc_low (ss, 1.62 V, -20 C, R and C low)
     - comparator_window (at most 0 decisions)
     - 0 decisions, met
     - ``signoff sim sweeps/crossings.toml cmp_cm --corner ss_cold_rc_low`` (extracted trova_comparator, schematic elsewhere)
   * - comparator and latch
     - cmp_cm
     - ss_cold_rc_low (ss, 1.62 V, -20 C, R and C low)
     - comparator_decision_time (at most 10 ns)
     - 8.197 ns, met
     - ``signoff sim sweeps/crossings.toml cmp_cm --corner ss_cold_rc_low`` (extracted trova_comparator, schematic elsewhere)
   * - comparator and latch
     - cmp_cm
     - ss_cold_rc_low (ss, 1.62 V, -20 C, R and C low)
     - comparator_offset_shift (at most 3 mV)
     - 0.3 mV, met (stretch)
     - ``signoff sim sweeps/crossings.toml cmp_cm --corner ss_cold_rc_low`` (extracted trova_comparator, schematic elsewhere)
   * - comparator and latch
     - cmp_cm
     - ss_cold_rc_low (ss, 1.62 V, -20 C, R and C low)
     - comparator_trip_0p39 (at least -1, at most 1 mV)
     - -0.1 mV, met (stretch)
     - ``signoff sim sweeps/crossings.toml cmp_cm --corner ss_cold_rc_low`` (extracted trova_comparator, schematic elsewhere)
   * - comparator and latch
     - cmp_cm
     - ss_cold_rc_low (ss, 1.62 V, -20 C, R and C low)
     - comparator_trip_0p52 (at least -1, at most 1 mV)
     - -0.1 mV, met (stretch)
     - ``signoff sim sweeps/crossings.toml cmp_cm --corner ss_cold_rc_low`` (extracted trova_comparator, schematic elsewhere)
   * - comparator and latch
     - cmp_cm
     - ss_cold_rc_low (ss, 1.62 V, -20 C, R and C low)
     - comparator_trip_15mv (at least -1, at most 1 mV)
     - -0.1 mV, met (stretch)
     - ``signoff sim sweeps/crossings.toml cmp_cm --corner ss_cold_rc_low`` (extracted trova_comparator, schematic elsewhere)
   * - comparator and latch
     - cmp_cm
     - ss_cold_rc_low (ss, 1.62 V, -20 C, R and C low)
     - comparator_trip_20mv (at least -1, at most 1 mV)
     - -0.1 mV, met (stretch)
     - ``signoff sim sweeps/crossings.toml cmp_cm --corner ss_cold_rc_low`` (extracted trova_comparator, schematic elsewhere)
   * - comparator and latch
     - cmp_cm
     - sf (sf, 1.8 V, 27 C, R and C typical)
     - comparator_window (at most 0 decisions)
     - 0 decisions, met
     - ``signoff sim sweeps/crossings.toml cmp_cm --corner sf`` (extracted trova_comparator, schematic elsewhere)
   * - comparator and latch
     - cmp_cm
     - sf (sf, 1.8 V, 27 C, R and C typical)
     - comparator_decision_time (at most 10 ns)
     - 4.959 ns, met
     - ``signoff sim sweeps/crossings.toml cmp_cm --corner sf`` (extracted trova_comparator, schematic elsewhere)
   * - comparator and latch
     - cmp_cm
     - sf (sf, 1.8 V, 27 C, R and C typical)
     - comparator_offset_shift (at most 3 mV)
     - 0.4 mV, met (stretch)
     - ``signoff sim sweeps/crossings.toml cmp_cm --corner sf`` (extracted trova_comparator, schematic elsewhere)
   * - comparator and latch
     - cmp_cm
     - sf (sf, 1.8 V, 27 C, R and C typical)
     - comparator_trip_0p39 (at least -1, at most 1 mV)
     - 0 mV, met (stretch)
     - ``signoff sim sweeps/crossings.toml cmp_cm --corner sf`` (extracted trova_comparator, schematic elsewhere)
   * - comparator and latch
     - cmp_cm
     - sf (sf, 1.8 V, 27 C, R and C typical)
     - comparator_trip_0p52 (at least -1, at most 1 mV)
     - 0.1 mV, met (stretch)
     - ``signoff sim sweeps/crossings.toml cmp_cm --corner sf`` (extracted trova_comparator, schematic elsewhere)
   * - comparator and latch
     - cmp_cm
     - sf (sf, 1.8 V, 27 C, R and C typical)
     - comparator_trip_15mv (at least -1, at most 1 mV)
     - 0 mV, met (stretch)
     - ``signoff sim sweeps/crossings.toml cmp_cm --corner sf`` (extracted trova_comparator, schematic elsewhere)
   * - comparator and latch
     - cmp_cm
     - sf (sf, 1.8 V, 27 C, R and C typical)
     - comparator_trip_20mv (at least -1, at most 1 mV)
     - 0 mV, met (stretch)
     - ``signoff sim sweeps/crossings.toml cmp_cm --corner sf`` (extracted trova_comparator, schematic elsewhere)
   * - comparator and latch
     - cmp_cm
     - fs (fs, 1.8 V, 27 C, R and C typical)
     - comparator_window (at most 0 decisions)
     - 0 decisions, met
     - ``signoff sim sweeps/crossings.toml cmp_cm --corner fs`` (extracted trova_comparator, schematic elsewhere)
   * - comparator and latch
     - cmp_cm
     - fs (fs, 1.8 V, 27 C, R and C typical)
     - comparator_decision_time (at most 10 ns)
     - 5.784 ns, met
     - ``signoff sim sweeps/crossings.toml cmp_cm --corner fs`` (extracted trova_comparator, schematic elsewhere)
   * - comparator and latch
     - cmp_cm
     - fs (fs, 1.8 V, 27 C, R and C typical)
     - comparator_offset_shift (at most 3 mV)
     - 0.9 mV, met (stretch)
     - ``signoff sim sweeps/crossings.toml cmp_cm --corner fs`` (extracted trova_comparator, schematic elsewhere)
   * - comparator and latch
     - cmp_cm
     - fs (fs, 1.8 V, 27 C, R and C typical)
     - comparator_trip_0p39 (at least -1, at most 1 mV)
     - 0 mV, met (stretch)
     - ``signoff sim sweeps/crossings.toml cmp_cm --corner fs`` (extracted trova_comparator, schematic elsewhere)
   * - comparator and latch
     - cmp_cm
     - fs (fs, 1.8 V, 27 C, R and C typical)
     - comparator_trip_0p52 (at least -1, at most 1 mV)
     - 0 mV, met (stretch)
     - ``signoff sim sweeps/crossings.toml cmp_cm --corner fs`` (extracted trova_comparator, schematic elsewhere)
   * - comparator and latch
     - cmp_cm
     - fs (fs, 1.8 V, 27 C, R and C typical)
     - comparator_trip_15mv (at least -1, at most 1 mV)
     - 1 mV, met (stretch)
     - ``signoff sim sweeps/crossings.toml cmp_cm --corner fs`` (extracted trova_comparator, schematic elsewhere)
   * - comparator and latch
     - cmp_cm
     - fs (fs, 1.8 V, 27 C, R and C typical)
     - comparator_trip_20mv (at least -1, at most 1 mV)
     - 0.9 mV, met (stretch)
     - ``signoff sim sweeps/crossings.toml cmp_cm --corner fs`` (extracted trova_comparator, schematic elsewhere)
   * - header and logic
     - vsw_droop
     - ss_cold (ss, 1.62 V, -20 C, R and C high)
     - header_droop (at most 30 mV)
     - 9.343 mV, met
     - ``signoff sim sweeps/crossings.toml vsw_droop --corner ss_cold`` (extracted trova_comparator, schematic elsewhere)
   * - header and logic
     - vsw_droop
     - ff_hot_1v62 (ff, 1.62 V, 110 C, R and C low)
     - header_droop (at most 30 mV)
     - 13.95 mV, met
     - ``signoff sim sweeps/crossings.toml vsw_droop --corner ff_hot_1v62`` (extracted trova_comparator, schematic elsewhere)
   * - header and logic
     - vsw_droop
     - ff_hot_rc_high (ff, 1.98 V, 110 C, R and C high)
     - header_droop (at most 30 mV)
     - 17.14 mV, met
     - ``signoff sim sweeps/crossings.toml vsw_droop --corner ff_hot_rc_high`` (extracted trova_comparator, schematic elsewhere)
   * - header and logic
     - vsw_droop
     - ss_cold_rc_low (ss, 1.62 V, -20 C, R and C low)
     - header_droop (at most 30 mV)
     - 9.343 mV, met
     - ``signoff sim sweeps/crossings.toml vsw_droop --corner ss_cold_rc_low`` (extracted trova_comparator, schematic elsewhere)
   * - whole converter
     - adc_levels
     - ss_cold (ss, 1.62 V, -20 C, R and C high)
     - levels_corners (at most 2 LSB)
     - 0.729 LSB, met
     - ``signoff sim sweeps/crossings.toml adc_levels --corner ss_cold`` (extracted trova_comparator, schematic elsewhere)
   * - whole converter
     - adc_levels
     - ff_hot_1v62 (ff, 1.62 V, 110 C, R and C low)
     - levels_corners (at most 2 LSB)
     - 0.837 LSB, met
     - ``signoff sim sweeps/crossings.toml adc_levels --corner ff_hot_1v62`` (extracted trova_comparator, schematic elsewhere)
   * - whole converter
     - adc_levels
     - ff_hot_rc_high (ff, 1.98 V, 110 C, R and C high)
     - levels_corners (at most 2 LSB)
     - 0.837 LSB, met
     - ``signoff sim sweeps/crossings.toml adc_levels --corner ff_hot_rc_high`` (extracted trova_comparator, schematic elsewhere)
   * - whole converter
     - adc_levels
     - ss_cold_rc_low (ss, 1.62 V, -20 C, R and C low)
     - levels_corners (at most 2 LSB)
     - 0.837 LSB, met
     - ``signoff sim sweeps/crossings.toml adc_levels --corner ss_cold_rc_low`` (extracted trova_comparator, schematic elsewhere)
   * - whole converter
     - adc_levels
     - sf (sf, 1.8 V, 27 C, R and C typical)
     - levels_corners (at most 2 LSB)
     - 0.837 LSB, met
     - ``signoff sim sweeps/crossings.toml adc_levels --corner sf`` (extracted trova_comparator, schematic elsewhere)
   * - whole converter
     - adc_levels
     - fs (fs, 1.8 V, 27 C, R and C typical)
     - levels_corners (at most 2 LSB)
     - 0.837 LSB, met
     - ``signoff sim sweeps/crossings.toml adc_levels --corner fs`` (extracted trova_comparator, schematic elsewhere)
   * - whole converter
     - adc_ends
     - ss_cold (ss, 1.62 V, -20 C, R and C high)
     - ends_corners (at most 2 LSB)
     - 0.75 LSB, met
     - ``signoff sim sweeps/crossings.toml adc_ends --corner ss_cold`` (extracted trova_comparator, schematic elsewhere)
   * - whole converter
     - adc_ends
     - ff_hot_1v62 (ff, 1.62 V, 110 C, R and C low)
     - ends_corners (at most 2 LSB)
     - 0.75 LSB, met
     - ``signoff sim sweeps/crossings.toml adc_ends --corner ff_hot_1v62`` (extracted trova_comparator, schematic elsewhere)
   * - whole converter
     - adc_ends
     - ff_hot_rc_high (ff, 1.98 V, 110 C, R and C high)
     - ends_corners (at most 2 LSB)
     - 0.75 LSB, met
     - ``signoff sim sweeps/crossings.toml adc_ends --corner ff_hot_rc_high`` (extracted trova_comparator, schematic elsewhere)
   * - whole converter
     - adc_ends
     - ss_cold_rc_low (ss, 1.62 V, -20 C, R and C low)
     - ends_corners (at most 2 LSB)
     - 0.75 LSB, met
     - ``signoff sim sweeps/crossings.toml adc_ends --corner ss_cold_rc_low`` (extracted trova_comparator, schematic elsewhere)
   * - whole converter
     - adc_ends
     - sf (sf, 1.8 V, 27 C, R and C typical)
     - ends_corners (at most 2 LSB)
     - 0.75 LSB, met
     - ``signoff sim sweeps/crossings.toml adc_ends --corner sf`` (extracted trova_comparator, schematic elsewhere)
   * - whole converter
     - adc_ends
     - fs (fs, 1.8 V, 27 C, R and C typical)
     - ends_corners (at most 2 LSB)
     - 0.75 LSB, met
     - ``signoff sim sweeps/crossings.toml adc_ends --corner fs`` (extracted trova_comparator, schematic elsewhere)
   * - whole converter
     - adc_levels_source
     - tt (tt, 1.8 V, 27 C, R and C typical; source 1 Ohm)
     - levels_source_1ohm (at most 2 LSB)
     - 0.729 LSB, met
     - ``signoff sim sweeps/crossings.toml adc_levels_source --corner tt`` (extracted trova_comparator, schematic elsewhere)
   * - whole converter
     - adc_levels_source
     - tt (tt, 1.8 V, 27 C, R and C typical; source 300 Ohm)
     - levels_source_300ohm (at most 2 LSB)
     - 0.837 LSB, met
     - ``signoff sim sweeps/crossings.toml adc_levels_source --corner tt`` (extracted trova_comparator, schematic elsewhere)
   * - whole converter
     - adc_levels_source
     - ff_hot (ff, 1.98 V, 110 C, R and C low; source 1 Ohm)
     - levels_source_1ohm (at most 2 LSB)
     - 0.837 LSB, met
     - ``signoff sim sweeps/crossings.toml adc_levels_source --corner ff_hot`` (extracted trova_comparator, schematic elsewhere)
   * - whole converter
     - adc_levels_source
     - ff_hot (ff, 1.98 V, 110 C, R and C low; source 300 Ohm)
     - levels_source_300ohm (at most 2 LSB)
     - 0.837 LSB, met
     - ``signoff sim sweeps/crossings.toml adc_levels_source --corner ff_hot`` (extracted trova_comparator, schematic elsewhere)
   * - whole converter
     - adc_ends_source
     - tt (tt, 1.8 V, 27 C, R and C typical; source 1 Ohm)
     - ends_source_1ohm (at most 2 LSB)
     - 0.75 LSB, met
     - ``signoff sim sweeps/crossings.toml adc_ends_source --corner tt`` (extracted trova_comparator, schematic elsewhere)
   * - whole converter
     - adc_ends_source
     - tt (tt, 1.8 V, 27 C, R and C typical; source 300 Ohm)
     - ends_source_300ohm (at most 2 LSB)
     - 0.75 LSB, met
     - ``signoff sim sweeps/crossings.toml adc_ends_source --corner tt`` (extracted trova_comparator, schematic elsewhere)
   * - whole converter
     - adc_ends_source
     - ff_hot (ff, 1.98 V, 110 C, R and C low; source 1 Ohm)
     - ends_source_1ohm (at most 2 LSB)
     - 1.25 LSB, met
     - ``signoff sim sweeps/crossings.toml adc_ends_source --corner ff_hot`` (extracted trova_comparator, schematic elsewhere)
   * - whole converter
     - adc_ends_source
     - ff_hot (ff, 1.98 V, 110 C, R and C low; source 300 Ohm)
     - ends_source_300ohm (at most 2 LSB)
     - 0.75 LSB, met
     - ``signoff sim sweeps/crossings.toml adc_ends_source --corner ff_hot`` (extracted trova_comparator, schematic elsewhere)
   * - whole converter
     - adc_carries
     - tt (tt, 1.8 V, 27 C, R and C typical)
     - carry_codes (at most 0.5 LSB)
     - 0.75 LSB, missed (stretch)
     - ``signoff sim sweeps/crossings.toml adc_carries --corner tt`` (extracted trova_comparator, schematic elsewhere)
   * - whole converter
     - adc_carries
     - ff_hot (ff, 1.98 V, 110 C, R and C low)
     - carry_codes (at most 0.5 LSB)
     - 1.25 LSB, missed (stretch)
     - ``signoff sim sweeps/crossings.toml adc_carries --corner ff_hot`` (extracted trova_comparator, schematic elsewhere)
   * - sampling gate and tie
     - sw_hold_source
     - tt (tt, 1.8 V, 27 C, R and C typical; source 1 Ohm)
     - hold_droop_source_1ohm (at most 0.1 LSB)
     - 0.00119 LSB, met
     - ``signoff sim sweeps/crossings.toml sw_hold_source --corner tt`` (extracted trova_comparator, schematic elsewhere)
   * - sampling gate and tie
     - sw_hold_source
     - tt (tt, 1.8 V, 27 C, R and C typical; source 1 Ohm)
     - sampling_injection_source_1ohm (at most 0.1 LSB)
     - 0.5218 LSB, missed (stretch)
     - ``signoff sim sweeps/crossings.toml sw_hold_source --corner tt`` (extracted trova_comparator, schematic elsewhere)
   * - sampling gate and tie
     - sw_hold_source
     - ff_hot (ff, 1.98 V, 110 C, R and C low; source 1 Ohm)
     - hold_droop_source_1ohm (at most 0.1 LSB)
     - 1.525 LSB, missed
     - ``signoff sim sweeps/crossings.toml sw_hold_source --corner ff_hot`` (extracted trova_comparator, schematic elsewhere)
   * - sampling gate and tie
     - sw_hold_source
     - ff_hot (ff, 1.98 V, 110 C, R and C low; source 1 Ohm)
     - sampling_injection_source_1ohm (at most 0.1 LSB)
     - 0.7714 LSB, missed (stretch)
     - ``signoff sim sweeps/crossings.toml sw_hold_source --corner ff_hot`` (extracted trova_comparator, schematic elsewhere)
   * - sampling gate and tie
     - sw_hold_source
     - ff_hot_1v62 (ff, 1.62 V, 110 C, R and C low; source 1 Ohm)
     - hold_droop_source_1ohm (at most 0.1 LSB)
     - 1.892 LSB, missed
     - ``signoff sim sweeps/crossings.toml sw_hold_source --corner ff_hot_1v62`` (extracted trova_comparator, schematic elsewhere)
   * - sampling gate and tie
     - sw_hold_source
     - ff_hot_1v62 (ff, 1.62 V, 110 C, R and C low; source 1 Ohm)
     - sampling_injection_source_1ohm (at most 0.1 LSB)
     - 0.7362 LSB, missed (stretch)
     - ``signoff sim sweeps/crossings.toml sw_hold_source --corner ff_hot_1v62`` (extracted trova_comparator, schematic elsewhere)

.. end crossings

.. begin crossings summary

Of 55 judged figures at the crossings, 49 met their limits, 6 missed them and 0 gave no value. Of 39 figures recorded against a limit stated at the typical corner (stretch rows), 9 lay outside it and 0 gave no value.

Missed at the crossings:

- hold_droop at ff_hot_1v62: 1.881 LSB (at most 0.1 LSB)
- hold_droop at ff_hot_rc_high: 1.116 LSB (at most 0.1 LSB)
- top_plate_p at ff_hot_rc_high: 0.6461 u (at least 0.7, at most 1.3 u)
- top_plate_p at ss_cold_rc_low: 1.382 u (at least 0.7, at most 1.3 u)
- hold_droop_source_1ohm at ff_hot: 1.525 LSB (at most 0.1 LSB)
- hold_droop_source_1ohm at ff_hot_1v62: 1.892 LSB (at most 0.1 LSB)

.. end crossings summary

The codes of the eight levels at each crossing of adc_levels and adc_levels_source were as follows (VIN = (0.02 + 0.96 k/7) VREF).

.. begin crossings codes

.. list-table::
   :header-rows: 1

   * - Level k
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - VIN / LSB
     - 5.12
     - 40.23
     - 75.34
     - 110.45
     - 145.55
     - 180.66
     - 215.77
     - 250.88
   * - ss_cold
     - 4
     - 39
     - 75
     - 110
     - 145
     - 180
     - 215
     - 251
   * - ff_hot_1v62
     - 5
     - 39
     - 74
     - 110
     - 145
     - 180
     - 216
     - 251
   * - ff_hot_rc_high
     - 5
     - 39
     - 74
     - 110
     - 145
     - 180
     - 216
     - 251
   * - ss_cold_rc_low
     - 4
     - 39
     - 74
     - 110
     - 145
     - 180
     - 215
     - 251
   * - sf
     - 4
     - 39
     - 74
     - 110
     - 145
     - 180
     - 215
     - 251
   * - fs
     - 4
     - 39
     - 74
     - 110
     - 145
     - 180
     - 216
     - 251
   * - tt, source 1 Ohm
     - 4
     - 39
     - 75
     - 110
     - 145
     - 180
     - 216
     - 251
   * - tt, source 300 Ohm
     - 4
     - 39
     - 74
     - 110
     - 145
     - 180
     - 216
     - 251
   * - ff_hot, source 1 Ohm
     - 5
     - 39
     - 74
     - 110
     - 145
     - 180
     - 216
     - 251
   * - ff_hot, source 300 Ohm
     - 5
     - 39
     - 74
     - 110
     - 145
     - 180
     - 216
     - 251

.. end crossings codes

The inputs near the ends of the range read these codes in adc_ends and adc_ends_source. Each input is a quarter LSB inside its code on the side away from the error it guards against, so a code one off gives 1.25 LSB and two off 2.25 LSB.

.. begin crossings ends codes

.. list-table::
   :header-rows: 1

   * - VIN / LSB
     - 0.25
     - 1.25
     - 2.25
     - 253.75
     - 254.75
     - 255.75
   * - ss_cold
     - 0
     - 0
     - 1
     - 254
     - 255
     - 255
   * - ff_hot_1v62
     - 0
     - 1
     - 2
     - 254
     - 255
     - 255
   * - ff_hot_rc_high
     - 0
     - 1
     - 2
     - 254
     - 255
     - 255
   * - ss_cold_rc_low
     - 0
     - 0
     - 1
     - 254
     - 255
     - 255
   * - sf
     - 0
     - 0
     - 1
     - 254
     - 255
     - 255
   * - fs
     - 0
     - 0
     - 1
     - 254
     - 255
     - 255
   * - tt, source 1 Ohm
     - 0
     - 0
     - 1
     - 254
     - 255
     - 255
   * - tt, source 300 Ohm
     - 0
     - 0
     - 1
     - 254
     - 255
     - 255
   * - ff_hot, source 1 Ohm
     - 1
     - 1
     - 3
     - 254
     - 255
     - 255
   * - ff_hot, source 300 Ohm
     - 0
     - 1
     - 2
     - 254
     - 255
     - 255

.. end crossings ends codes

The inputs either side of the centres of codes 127 and 251 read these codes in adc_carries. An input reads the code it lies in unless the nearer edge of that code has moved more than a quarter LSB toward its centre, so 127.75 reading 128, for example, means that code 127 ends early.

.. begin crossings carry codes

.. list-table::
   :header-rows: 1

   * - VIN / LSB
     - 127.25
     - 127.75
     - 251.25
     - 251.75
   * - tt
     - 126
     - 127
     - 251
     - 252
   * - ff_hot
     - 127
     - 127
     - 252
     - 252

.. end crossings carry codes

The crossings found one block that needed mending. The logic supply's droop was held at ss_cold only, where the header is weakest, but vsw_droop gave 52.1 mV at ff_hot (1.98 V, 110 C), where the logic's edges are sharpest, against the 30 mV design limit. The header was widened from 60 to 200 um and the decoupling doubled to 64 decap_12 (doc/failures.rst), and row header_droop of ``signoff/trova.toml`` now holds at ff_hot as well as ss_cold. The other misses above are of two kinds. The hold droop with the pin stepped to 0.98 or 0.02 VREF (rows hold_droop and hold_droop_source_1ohm) is out of reach for a plain gate with its tracking held, and stays open in ``signoff/pending`` with its attempts (doc/failures.rst). TOP_P's fixed part leaves its 0.7 to 1.3 u window where the passives and the transistors part (0.65 u at ff_hot_rc_high, 1.38 u at ss_cold_rc_low), because the MIM unit moves with the passives' corner while the gate's and the comparator's capacitance on TOP_P moves with the transistors'. The never-switched capacitor is trimmed for the sign-off corners, where it holds 0.75 to 1.24 u. These crossings are listed here and not mended, since the trim is redone from the extracted arrays once they are drawn. Every levels and ends row holds at every crossing and with 1 Ohm and 300 Ohm sources.

The tables above are from ``make crossings`` on commit 271c982, before the sampling gate got its leakage replica on TOP_N, and the whole target has not been rerun since. With the replica, on the netlists of commit 9a2477f, adc_rails read the eight levels within 0.84 LSB at tt and at ff_hot_1v62 in all four of its conditions, the rail opposite each level and the nearer one from 1 Ohm and 1 kOhm (``signoff sim sweeps/crossings.toml adc_rails --corner C``), and top_cap gave TOP_N's fixed part as 1.26 u at ff_hot_1v62, 0.93 u at ff_hot_rc_high and 1.29 u at ss_cold_rc_low, inside its window (``signoff sim sweeps/crossings.toml top_cap --corner C``). TOP_P's fixed part read as above, 0.65 u at ff_hot_rc_high and 1.38 u at ss_cold_rc_low.

Mismatch of the whole converter
-------------------------------

The table below is from ``make mismatch`` on commit 9a2477f, with the present gate and its leakage replica on TOP_N (schematic with the extracted comparator). All ten samples ran, and each kept every level within 2 LSB. Sample 4 kept every level within 1 LSB, and the worst, sample 5, reads level 4 as 147 against 145.55 LSB (1.95 LSB). The replica is a new device ahead of the arrays and the comparator in the netlist, which we take to shift the fixed-seed draw of every device after it: at nominal matching the codes at tt are the same with and without it, while these ten samples read like other dies than the ten recorded before, of which 7 of 9 kept every level within 1 LSB and the worst was 2.62 LSB off (``make mismatch`` on commit 331542f). Level 0 takes its last decisions near ground, where the comparator's trip point has a sigma of 6.6 mV, about one LSB, and the gate leaves 0.79 LSB of the NMOS's charge on the plate at level 0 at tt (sw_hold), which uses up part of the low end's room for the offset.

adc_levels runs at tt with ten mismatch samples (seeds 1 to 10, device mismatch only, no process variation). The row ``levels_mismatch`` in ``sweeps/mismatch.toml`` is a stretch row against the typical row's 1 LSB, so it records the yield and gates nothing. The error of a level is the distance of its input from the centre of its code, and the spread is the largest minus the smallest code over the samples.

.. begin levels mismatch

.. list-table::
   :header-rows: 1

   * - Level k
     - VIN / LSB
     - Codes
     - Worst error (LSB)
     - Spread of codes (LSB)
     - Sigma of error (LSB)
   * - 0
     - 5.12
     - 3 to 6
     - 1.62
     - 3
     - 1.10
   * - 1
     - 40.23
     - 38 to 41
     - 1.73
     - 3
     - 0.95
   * - 2
     - 75.34
     - 74 to 76
     - 1.16
     - 2
     - 0.67
   * - 3
     - 110.45
     - 109 to 111
     - 1.05
     - 2
     - 0.94
   * - 4
     - 145.55
     - 144 to 147
     - 1.95
     - 3
     - 0.84
   * - 5
     - 180.66
     - 180 to 182
     - 1.84
     - 2
     - 0.71
   * - 6
     - 215.77
     - 215 to 216
     - 0.73
     - 1
     - 0.42
   * - 7
     - 250.88
     - 250 to 252
     - 1.62
     - 2
     - 0.63

Run: ``signoff sim sweeps/mismatch.toml adc_levels --corner tt`` (10 fixed-seed samples), extracted trova_comparator, schematic elsewhere. 1 of 10 samples kept every level within 1 LSB, and the worst level of the worst sample was 1.95 LSB off.

.. end levels mismatch

Every sample keeps every level within 2 LSB. The levels are spread by the comparator's offset at the common mode where each takes its last decisions, which under mismatch has a sigma of 6.1 to 6.6 mV from 30 mV to 0.45 V and 2.8 mV at mid-supply (next section). Before the comparator's parallel devices and sub pair were enlarged, that sigma was about 13 mV near ground and level 0 read 2 to 10. The specification's rows hold at nominal matching, so this is a record of yield, and it is the offset that the behavioural model has to carry.

Comparator offset against common mode
-------------------------------------

The bench ``cmp_trip_cm`` (``benches/cmp_trip_cm.py``, also run in CI by ``signoff/trova.toml``) uses the comparator testbench of cmp_cm, with the same sources, loads and bisection to 0.1 mV, and finds the trip point of one mismatch sample at six common modes: 0.03, 0.2 and 0.45 V, VDD/2, VDD - 0.4 V and VDD - 0.03 V. It runs at tt with 30 samples (seeds 1 to 30). The spread of a sample is its largest minus its smallest trip point over the six common modes. The specification limits that spread to 3 mV at nominal matching only, so under mismatch the stretch row ``comparator_trip_spread_mismatch`` records it against the same 3 mV and gates nothing.

The table of each sample (common mode in volts against trip point in millivolts) is kept in ``build/mismatch/comparator_trips/sample_NN.txt`` for the model.

.. begin trip mismatch

.. list-table::
   :header-rows: 1

   * - Common mode (V)
     - Mean trip point (mV)
     - Sigma of trip point (mV)
   * - 0.03
     - +0.45
     - 6.61
   * - 0.20
     - -0.14
     - 6.09
   * - 0.45
     - -0.29
     - 6.06
   * - 0.90
     - +0.36
     - 2.82
   * - 1.40
     - +0.20
     - 5.17
   * - 1.77
     - +0.10
     - 7.08

Run: ``signoff sim sweeps/mismatch.toml cmp_trip_cm --corner tt`` (30 fixed-seed samples), extracted trova_comparator, schematic elsewhere. The worst spread over common mode was 24.00 mV (sample 21). The spread averaged 8.88 mV with a sigma of 5.78 mV.

.. end trip mismatch

Running the sweeps
------------------

``make crossings`` runs every bench at each of its crossings, three runs at a time, and then rewrites the tables above. ``CROSSING_BENCHES="sw_hold adc_levels"`` limits it to some benches, and the tables then take the other benches from their last runs. Each run is in ``build/crossings/BENCH/CROSSING`` with its log beside it. A missed limit is recorded and does not stop the target, but a run that gives no value makes it fail. With three runs at a time the whole target takes about 25 minutes, most of it in the six adc_levels runs.

``make mismatch`` runs both mismatch benches with three samples at a time and rewrites the two mismatch sections. It fails if any sample gave no value. ``MISMATCH_BENCHES=adc_levels`` reruns one of the two, and the other section is then rewritten from its last run. The ten adc_levels samples take about 15 minutes and the 30 comparator samples about 3 minutes.
