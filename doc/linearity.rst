Model linearity and SNDR
========================

These figures come from the behavioural model (``model/trova_analog.sv`` around ``rtl/trova_sar.sv`` in Icarus), not from transistors. ``make linearity`` first runs the model bench at each corner, which measures the blocks on transistors and writes the model's parameter file, and then drives the model with those files:

- a ramp from 1/32 LSB to full scale in steps of 1/32 LSB, without comparator noise, for the transition levels, DNL and end-point INL;
- coherent sines of 4096 conversions at -0.5 dBFS from 10 kHz to 0.95 MHz (21 to 1949 cycles), with the comparator's noise estimate and trip table, for the SNDR against input frequency;
- the 0.95 MHz sine at tt with the trip table of each comparator mismatch sample that ``make mismatch`` keeps, for the SNDR's spread over mismatch.

The sines drive the model's source continuously. While SAMPLE is high, TOP_P follows the source through the 1 kOhm source resistance and the sampling gate with a time constant of (1 kOhm + R_gate(V)) C(V), where R_gate is the gate's on-resistance and C the plate's capacitance at plate voltage V. The model bench measures both on transistors at its corner, with one AC point of the tracking network at each of 37 source voltages. Because the time constant changes with the input, TOP_P lags a fast sine by an amount that depends on where the sine is, which distorts it. The gate's error at the instant it opens is a separate table, measured at the eight levels with TOP_P settled and applied to the tracked voltage. The ramp changes its input 5 ns after each sampling instant, as the eight-level runs do, so tracking leaves it alone.

The comparator noise in the model is an estimate from ``.noise`` of the comparator frozen where its latch lets go (ngspice has no periodic noise analysis), so the SNDR is an estimate too. The tables below are written by ``sweeps/linearity.py`` between the markers.

.. begin linearity

.. list-table:: Model linearity and SNDR at 0.95 MHz (model, ``make linearity`` on commit 597dd46, with uncommitted changes)
   :header-rows: 1

   * - Corner
     - VDD (V)
     - DNL (LSB)
     - INL (LSB)
     - Missing codes
     - SNDR (dB)
   * - tt
     - 1.80
     - -0.03 / +0.04
     - -0.05 / +0.15
     - 0
     - 39.54
   * - ss_cold
     - 1.62
     - -0.03 / +0.03
     - -0.06 / +0.10
     - 0
     - 32.37
   * - ff_hot
     - 1.98
     - -0.06 / +0.19
     - -0.59 / +0.02
     - 0
     - 42.30

.. list-table:: TOP_P's time constant with 1 kOhm, in ns (model bench, ``make linearity`` on commit 597dd46, with uncommitted changes)
   :header-rows: 1

   * - Source voltage
     - tt
     - ss_cold
     - ff_hot
   * - 0
     - 11.7
     - 13.8
     - 10.0
   * - VDD/4
     - 11.9
     - 14.0
     - 10.1
   * - VDD/2
     - 12.9
     - 17.8
     - 10.6
   * - 3 VDD/4
     - 15.6
     - 19.9
     - 12.9
   * - VDD
     - 14.2
     - 17.1
     - 12.1
   * - Largest
     - 16.7 at 1.15 V
     - 29.3 at 0.94 V
     - 13.0 at 1.43 V

.. list-table:: Model SNDR against input frequency, -0.5 dBFS, 4096 conversions (``make linearity`` on commit 597dd46, with uncommitted changes)
   :header-rows: 1

   * - Input (kHz)
     - tt (dB)
     - ss_cold (dB)
     - ff_hot (dB)
   * - 10.3
     - 48.45
     - 48.81
     - 47.47
   * - 100.1
     - 48.19
     - 46.57
     - 47.40
   * - 951.7
     - 39.54
     - 32.37
     - 42.30
   * - 46 dB held up to (kHz)
     - 293
     - 113
     - 348

The crossing of 46 dB is interpolated in log frequency between the sines of 10, 100, 201, 400, 600, 800, 952 kHz.

With the trip tables of the 30 comparator mismatch samples of ``make mismatch`` (typical corner, noise as at tt, 0.95 MHz), the model's SNDR spans 38.82 to 39.60 dB, median 39.41 dB.

.. end linearity

Model against transistors on a sine
-----------------------------------

``make dynamic`` runs the whole converter on transistors (``benches/adc_sine.sp``, trova_core with trova_sar through d_cosim as in adc_levels) on the same 0.95 MHz sine at -0.5 dBFS through 1 kOhm for 17 conversions at tt and ss_cold. It then runs the model on that sine with the noiseless parameter file of the same corner from ``make linearity``, with the sine's phase set so that both sample it at the same points. For every conversion but the first it compares the codes, TOP_P's lag behind the source at the sampling instant (SAMPLE falling through VDD/2), and the held TOP_P 15 ns later, before the first P step. The first conversion is left out because it tracks for only 3.5 cycles, from wherever TOP_P rested in power-down, which the model does not know. ``sweeps/dynamic.py`` writes the block below.

.. begin dynamic

At tt (``make dynamic`` on commit 0e118f9, with uncommitted changes, schematic with the extracted comparator against the model), over conversions 2 to 17, the largest code difference is 1 LSB. On transistors the held TOP_P is up to 10.9 LSB off the source at the sampling instant, and the model's held TOP_P differs from the transistors' by at most 0.15 LSB (-0.00 LSB on average).

.. list-table:: Sine at tt, model against transistors (``make dynamic`` on commit 0e118f9, with uncommitted changes)
   :header-rows: 1

   * - Conversion
     - Source (V)
     - Held TOP_P - source, transistors (LSB)
     - Held TOP_P - source, model (LSB)
     - Model - transistors (LSB)
     - Code, transistors
     - Code, model
   * - 2
     - 0.0795
     - -2.34
     - -2.35
     - -0.03
     - 8
     - 8
   * - 3
     - 1.7445
     - +1.06
     - +1.08
     - +0.02
     - 248
     - 248
   * - 4
     - 0.0511
     - +0.23
     - +0.20
     - -0.03
     - 7
     - 7
   * - 5
     - 1.7339
     - -2.05
     - -2.08
     - -0.03
     - 244
     - 244
   * - 6
     - 0.1003
     - +2.77
     - +2.71
     - -0.04
     - 16
     - 16
   * - 7
     - 1.6469
     - -5.13
     - -5.21
     - -0.08
     - 228
     - 228
   * - 8
     - 0.2227
     - +5.07
     - +4.98
     - -0.07
     - 36
     - 36
   * - 9
     - 1.4916
     - -8.15
     - -8.25
     - -0.10
     - 203
     - 203
   * - 10
     - 0.4072
     - +6.96
     - +6.89
     - -0.04
     - 64
     - 64
   * - 11
     - 1.2822
     - -10.65
     - -10.62
     - +0.02
     - 171
     - 171
   * - 12
     - 0.6369
     - +8.43
     - +8.35
     - -0.05
     - 98
     - 98
   * - 13
     - 1.0378
     - -9.55
     - -9.42
     - +0.11
     - 137
     - 138
   * - 14
     - 0.8906
     - +10.27
     - +10.40
     - +0.15
     - 136
     - 137
   * - 15
     - 0.7808
     - -8.93
     - -8.80
     - +0.10
     - 102
     - 102
   * - 16
     - 1.1452
     - +10.88
     - +10.83
     - -0.04
     - 173
     - 173
   * - 17
     - 0.5348
     - -7.96
     - -7.86
     - +0.06
     - 67
     - 68

At ss_cold (``make dynamic`` on commit 0e118f9, with uncommitted changes, schematic with the extracted comparator against the model), over conversions 2 to 17, the largest code difference is 1 LSB. On transistors the held TOP_P is up to 18.3 LSB off the source at the sampling instant, and the model's held TOP_P differs from the transistors' by at most 0.60 LSB (-0.04 LSB on average).

.. list-table:: Sine at ss_cold, model against transistors (``make dynamic`` on commit 0e118f9, with uncommitted changes)
   :header-rows: 1

   * - Conversion
     - Source (V)
     - Held TOP_P - source, transistors (LSB)
     - Held TOP_P - source, model (LSB)
     - Model - transistors (LSB)
     - Code, transistors
     - Code, model
   * - 2
     - 0.0720
     - -2.39
     - -2.42
     - -0.04
     - 9
     - 9
   * - 3
     - 1.5698
     - +0.53
     - +0.56
     - +0.03
     - 248
     - 248
   * - 4
     - 0.0459
     - +0.66
     - +0.59
     - -0.07
     - 7
     - 8
   * - 5
     - 1.5608
     - -3.25
     - -3.27
     - -0.03
     - 243
     - 243
   * - 6
     - 0.0897
     - +3.66
     - +3.55
     - -0.09
     - 17
     - 17
   * - 7
     - 1.4830
     - -7.11
     - -7.20
     - -0.09
     - 227
     - 226
   * - 8
     - 0.1994
     - +6.37
     - +6.23
     - -0.10
     - 37
     - 37
   * - 9
     - 1.3437
     - -11.44
     - -11.74
     - -0.30
     - 200
     - 200
   * - 10
     - 0.3651
     - +8.63
     - +8.42
     - -0.17
     - 66
     - 66
   * - 11
     - 1.1554
     - -16.72
     - -17.20
     - -0.49
     - 165
     - 165
   * - 12
     - 0.5716
     - +11.17
     - +11.30
     - +0.16
     - 101
     - 101
   * - 13
     - 0.9356
     - -13.45
     - -12.83
     - +0.60
     - 134
     - 135
   * - 14
     - 0.7999
     - +18.30
     - +18.28
     - -0.01
     - 144
     - 144
   * - 15
     - 0.7044
     - -10.58
     - -10.36
     - +0.18
     - 100
     - 100
   * - 16
     - 1.0291
     - +13.75
     - +13.45
     - -0.29
     - 176
     - 176
   * - 17
     - 0.4828
     - -9.24
     - -9.11
     - +0.08
     - 67
     - 67

.. end dynamic
