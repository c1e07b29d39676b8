Model linearity and SNDR
========================

These figures come from the behavioural model (``model/trova_analog.sv`` around ``rtl/trova_sar.sv`` in Icarus), not from transistors. ``make linearity`` first runs the model bench at each corner, which measures the blocks on transistors and writes the model's parameter file, and then drives the model with those files:

- a ramp from 1/32 LSB to full scale in steps of 1/32 LSB, without comparator noise, for the transition levels, DNL and end-point INL;
- coherent sines of 4096 conversions at -0.5 dBFS from 10 kHz to 0.95 MHz (21 to 1949 cycles), with the comparator's noise estimate and trip table, for the SNDR against input frequency;
- the 0.95 MHz sine at tt with the trip table of each comparator mismatch sample that ``make mismatch`` keeps, for the SNDR's spread over mismatch.

The sines drive the model's source continuously. While SAMPLE is high, TOP_P follows the source through the 1 kOhm source resistance and the sampling gate with a time constant of (1 kOhm + R_gate(V)) C(V), where R_gate is the gate's on-resistance and C the plate's capacitance at plate voltage V. The model bench measures both on transistors at its corner, with one AC point of the tracking network at each of 37 source voltages. Because the time constant changes with the input, TOP_P lags a fast sine by an amount that depends on where the sine is, which distorts it. The gate's error at the instant it opens is a separate table, measured at the eight levels with TOP_P settled and applied to the tracked voltage. The ramp changes its input 5 ns after each sampling instant, as the eight-level runs do, so tracking leaves it alone.

The comparator noise in the model is an estimate from ``.noise`` of the comparator frozen where its latch lets go (ngspice has no periodic noise analysis), so the SNDR is an estimate too. The tables below are written by ``sweeps/linearity.py`` between the markers.

.. begin linearity

.. list-table:: Model linearity and SNDR at 0.95 MHz (model, ``make linearity`` on commit a996da4)
   :header-rows: 1

   * - Corner
     - VDD (V)
     - DNL (LSB)
     - INL (LSB)
     - Missing codes
     - SNDR (dB)
   * - tt
     - 1.80
     - -0.09 / +0.10
     - -0.03 / +0.47
     - 0
     - 40.94
   * - ss_cold
     - 1.62
     - -0.03 / +0.03
     - -0.01 / +0.35
     - 0
     - 33.60
   * - ff_hot
     - 1.98
     - -0.21 / +0.14
     - +0.00 / +0.86
     - 0
     - 43.67

.. list-table:: TOP_P's time constant with 1 kOhm, in ns (model bench, ``make linearity`` on commit a996da4)
   :header-rows: 1

   * - Source voltage
     - tt
     - ss_cold
     - ff_hot
   * - 0
     - 11.5
     - 13.5
     - 9.7
   * - VDD/4
     - 11.5
     - 13.6
     - 9.7
   * - VDD/2
     - 11.9
     - 15.6
     - 10.0
   * - 3 VDD/4
     - 14.7
     - 18.6
     - 12.1
   * - VDD
     - 13.6
     - 16.3
     - 11.5
   * - Largest
     - 15.4 at 1.20 V
     - 26.9 at 0.94 V
     - 12.1 at 1.49 V

.. list-table:: Model SNDR against input frequency, -0.5 dBFS, 4096 conversions (``make linearity`` on commit a996da4)
   :header-rows: 1

   * - Input (kHz)
     - tt (dB)
     - ss_cold (dB)
     - ff_hot (dB)
   * - 10.3
     - 47.74
     - 48.62
     - 46.65
   * - 100.1
     - 47.51
     - 46.97
     - 46.68
   * - 951.7
     - 40.94
     - 33.60
     - 43.67
   * - 46 dB held up to (kHz)
     - 306
     - 128
     - 433

The crossing of 46 dB is interpolated in log frequency between the sines of 10, 100, 201, 400, 600, 800, 952 kHz.

No mismatch trip tables were found, so the SNDR spread over mismatch was not run.

.. end linearity

Model against transistors on a sine
-----------------------------------

``make dynamic`` runs the whole converter on transistors (``benches/adc_sine.sp``, trova_core with trova_sar through d_cosim as in adc_levels) on the same 0.95 MHz sine at -0.5 dBFS through 1 kOhm for 17 conversions at tt and ss_cold. It then runs the model on that sine with the noiseless parameter file of the same corner from ``make linearity``, with the sine's phase set so that both sample it at the same points. For every conversion but the first it compares the codes, TOP_P's lag behind the source at the sampling instant (SAMPLE falling through VDD/2), and the held TOP_P 15 ns later, before the first P step. The first conversion is left out because it tracks for only 3.5 cycles, from wherever TOP_P rested in power-down, which the model does not know. ``sweeps/dynamic.py`` writes the block below.

.. begin dynamic

.. end dynamic
