Model linearity and SNDR
========================

These figures come from the behavioural model (``model/trova_analog.sv`` around ``rtl/trova_sar.sv`` in Icarus), not from transistors. ``make linearity`` first runs the model bench at each corner, which measures the blocks on transistors and writes the model's parameter file, and then drives the model with those files:

- a ramp from 1/32 LSB to full scale in steps of 1/32 LSB, without comparator noise, for the transition levels, DNL and end-point INL;
- coherent sines of 4096 conversions at -0.5 dBFS from 10 kHz to 0.95 MHz (21 to 1949 cycles), with the comparator's noise estimate and trip table, for the SNDR against input frequency;
- the 0.95 MHz sine at tt with the trip table of each comparator mismatch sample that ``make mismatch`` keeps, for the SNDR's spread over mismatch.

The sines drive the model's source continuously. While SAMPLE is high, TOP_P follows the source through the 1 kOhm source resistance and the sampling gate with a time constant of (1 kOhm + R_gate(V)) C(V), where R_gate is the gate's on-resistance and C the plate's capacitance at plate voltage V. The model bench measures both on transistors at its corner, with one AC point of the tracking network at each of 37 source voltages. Because the time constant changes with the input, TOP_P lags a fast sine by an amount that depends on where the sine is, which distorts it. The gate's error at the instant it opens is a separate table, measured at the eight levels with TOP_P settled and applied to the tracked voltage. The ramp changes its input 5 ns after each sampling instant, as the eight-level runs do, so tracking leaves it alone.

The comparator noise in the model is an estimate from ``.noise`` of the comparator frozen where its latch lets go (ngspice has no periodic noise analysis), so the SNDR is an estimate too. The tables below are written by ``sweeps/linearity.py`` between the markers.

.. begin linearity

.. list-table:: Model linearity and SNDR at 0.95 MHz (model, ``make linearity`` on commit 271c982, with uncommitted changes)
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
     - -0.03 / +0.15
     - 0
     - 39.53
   * - ss_cold
     - 1.62
     - -0.03 / +0.00
     - -0.04 / +0.12
     - 0
     - 32.37
   * - ff_hot
     - 1.98
     - -0.33 / +0.17
     - +0.00 / +0.91
     - 0
     - 42.60

.. list-table:: TOP_P's time constant with 1 kOhm, in ns (model bench, ``make linearity`` on commit 271c982, with uncommitted changes)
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
     - 12.0
   * - Largest
     - 16.7 at 1.15 V
     - 29.3 at 0.94 V
     - 13.0 at 1.43 V

.. list-table:: Model SNDR against input frequency, -0.5 dBFS, 4096 conversions (``make linearity`` on commit 271c982, with uncommitted changes)
   :header-rows: 1

   * - Input (kHz)
     - tt (dB)
     - ss_cold (dB)
     - ff_hot (dB)
   * - 10.3
     - 48.45
     - 48.81
     - 47.06
   * - 100.1
     - 48.17
     - 46.61
     - 46.98
   * - 951.7
     - 39.53
     - 32.37
     - 42.60
   * - 46 dB held up to (kHz)
     - 293
     - 114
     - 408

The crossing of 46 dB is interpolated in log frequency between the sines of 10, 100, 201, 400, 600, 800, 952 kHz.

No mismatch trip tables were found, so the SNDR spread over mismatch was not run.

.. end linearity

Model against transistors on a sine
-----------------------------------

``make dynamic`` runs the whole converter on transistors (``benches/adc_sine.sp``, trova_core with trova_sar through d_cosim as in adc_levels) on the same 0.95 MHz sine at -0.5 dBFS through 1 kOhm for 17 conversions at tt and ss_cold. It then runs the model on that sine with the noiseless parameter file of the same corner from ``make linearity``, with the sine's phase set so that both sample it at the same points. For every conversion but the first it compares the codes, TOP_P's lag behind the source at the sampling instant (SAMPLE falling through VDD/2), and the held TOP_P 15 ns later, before the first P step. The first conversion is left out because it tracks for only 3.5 cycles, from wherever TOP_P rested in power-down, which the model does not know. ``sweeps/dynamic.py`` writes the block below.

.. begin dynamic

At tt (``make dynamic`` on commit 493dbf4, schematic with the extracted comparator against the model), over conversions 2 to 17, the largest code difference is 1 LSB. On transistors the held TOP_P is up to 10.7 LSB off the source at the sampling instant, and the model's held TOP_P differs from the transistors' by at most 0.23 LSB (-0.04 LSB on average).

.. list-table:: Sine at tt, model against transistors (``make dynamic`` on commit 493dbf4)
   :header-rows: 1

   * - Conversion
     - Source (V)
     - Held TOP_P - source, transistors (LSB)
     - Held TOP_P - source, model (LSB)
     - Model - transistors (LSB)
     - Code, transistors
     - Code, model
   * - 2
     - 0.0796
     - -1.72
     - -1.72
     - -0.02
     - 9
     - 9
   * - 3
     - 1.7444
     - +2.07
     - +2.10
     - +0.03
     - 249
     - 249
   * - 4
     - 0.0510
     - +0.79
     - +0.77
     - -0.02
     - 7
     - 7
   * - 5
     - 1.7339
     - -0.84
     - -0.95
     - -0.11
     - 245
     - 245
   * - 6
     - 0.1002
     - +3.25
     - +3.20
     - -0.03
     - 17
     - 17
   * - 7
     - 1.6470
     - -3.82
     - -4.02
     - -0.20
     - 230
     - 229
   * - 8
     - 0.2226
     - +5.43
     - +5.35
     - -0.05
     - 37
     - 37
   * - 9
     - 1.4918
     - -6.79
     - -7.01
     - -0.23
     - 205
     - 204
   * - 10
     - 0.4071
     - +7.18
     - +7.05
     - -0.09
     - 65
     - 64
   * - 11
     - 1.2823
     - -9.10
     - -9.16
     - -0.06
     - 173
     - 173
   * - 12
     - 0.6367
     - +8.41
     - +8.27
     - -0.11
     - 98
     - 98
   * - 13
     - 1.0380
     - -8.38
     - -8.30
     - +0.06
     - 139
     - 139
   * - 14
     - 0.8904
     - +9.52
     - +9.60
     - +0.09
     - 136
     - 136
   * - 15
     - 0.7810
     - -8.12
     - -8.02
     - +0.07
     - 102
     - 103
   * - 16
     - 1.1450
     - +10.68
     - +10.76
     - +0.09
     - 173
     - 173
   * - 17
     - 0.5349
     - -7.25
     - -7.21
     - -0.00
     - 68
     - 68

At ss_cold (``make dynamic`` on commit 493dbf4, schematic with the extracted comparator against the model), over conversions 2 to 17, the largest code difference is 1 LSB. On transistors the held TOP_P is up to 17.0 LSB off the source at the sampling instant, and the model's held TOP_P differs from the transistors' by at most 0.52 LSB (-0.05 LSB on average).

.. list-table:: Sine at ss_cold, model against transistors (``make dynamic`` on commit 493dbf4)
   :header-rows: 1

   * - Conversion
     - Source (V)
     - Held TOP_P - source, transistors (LSB)
     - Held TOP_P - source, model (LSB)
     - Model - transistors (LSB)
     - Code, transistors
     - Code, model
   * - 2
     - 0.0721
     - -1.90
     - -1.89
     - -0.00
     - 9
     - 9
   * - 3
     - 1.5698
     - +1.27
     - +1.31
     - +0.04
     - 248
     - 248
   * - 4
     - 0.0459
     - +1.09
     - +1.06
     - -0.03
     - 8
     - 8
   * - 5
     - 1.5608
     - -2.22
     - -2.35
     - -0.13
     - 243
     - 243
   * - 6
     - 0.0896
     - +4.00
     - +3.91
     - -0.07
     - 18
     - 18
   * - 7
     - 1.4832
     - -5.87
     - -6.11
     - -0.25
     - 228
     - 227
   * - 8
     - 0.1993
     - +6.59
     - +6.42
     - -0.14
     - 38
     - 38
   * - 9
     - 1.3438
     - -9.94
     - -10.31
     - -0.37
     - 202
     - 201
   * - 10
     - 0.3649
     - +8.66
     - +8.43
     - -0.19
     - 66
     - 66
   * - 11
     - 1.1557
     - -14.94
     - -15.46
     - -0.52
     - 167
     - 167
   * - 12
     - 0.5713
     - +10.51
     - +10.46
     - -0.03
     - 100
     - 100
   * - 13
     - 0.9359
     - -11.93
     - -11.46
     - +0.46
     - 135
     - 136
   * - 14
     - 0.7997
     - +17.00
     - +17.27
     - +0.28
     - 143
     - 143
   * - 15
     - 0.7047
     - -9.75
     - -9.52
     - +0.19
     - 101
     - 101
   * - 16
     - 1.0288
     - +13.14
     - +12.98
     - -0.15
     - 175
     - 175
   * - 17
     - 0.4831
     - -8.59
     - -8.45
     - +0.09
     - 67
     - 67

.. end dynamic
