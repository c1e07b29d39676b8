Model linearity and SNDR
========================

These figures come from the behavioural model (``model/trova_analog.sv`` around ``rtl/trova_sar.sv`` in Icarus), not from transistors. ``make linearity`` first runs the model bench at each corner, which measures the blocks on transistors and writes the model's parameter file, and then drives the model with those files:

- a ramp from 1/32 LSB to full scale in steps of 1/32 LSB, without comparator noise, for the transition levels, DNL and end-point INL;
- a coherent sine of 1949 cycles in 4096 conversions (0.95 MHz at 2 MS/s) at -0.5 dBFS, with the comparator's noise estimate and trip table, for the SNDR;
- the same sine at tt with the trip table of each comparator mismatch sample that ``make mismatch`` keeps, for the SNDR's spread over mismatch.

The comparator noise in the model is an estimate from ``.noise`` of the comparator frozen where its latch lets go (ngspice has no periodic noise analysis), so the SNDR is an estimate too. The table below is written by ``sweeps/linearity.py`` between the markers.

.. begin linearity

.. list-table:: Model linearity and SNDR (model, make linearity)
   :header-rows: 1

   * - Corner
     - VDD (V)
     - DNL (LSB)
     - INL (LSB)
     - Missing codes
     - SNDR (dB)
   * - tt
     - 1.80
     - -0.44 / +0.44
     - -0.08 / +0.36
     - 0
     - 47.61
   * - ss_cold
     - 1.62
     - -0.50 / +0.50
     - -0.26 / +0.35
     - 0
     - 48.47
   * - ff_hot
     - 1.98
     - -0.37 / +0.36
     - +0.00 / +0.74
     - 0
     - 46.13

With the trip tables of the 30 comparator mismatch samples of ``make mismatch`` (typical corner, noise as at tt), the model's SNDR spans 43.28 to 48.49 dB, median 47.88 dB.

.. end linearity
