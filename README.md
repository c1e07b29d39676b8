# TROVA

TROVA is an 8-bit, 2 MS/s single-ended SAR ADC hard macro for SKY130 (sky130A). It converts a ground-referred input anywhere from 0 to the supply for a housekeeping monitor, using the supply itself as its reference, so codes are ratiometric. The input is sampled on the top plate of a binary MIM array and resolved by monotonic switching against a second array whose top plate starts at VREF. Because both top plates only move down, the comparator sees a common mode that sweeps from mid-supply to near ground within each conversion. The comparator is therefore a double-tail latch whose NMOS main preamplifier is paralleled by an LVT PMOS sub-preamplifier, whose outputs drive NMOS devices beside the main pair so that a decision still develops when the NMOS pair is cut off. The control logic is SystemVerilog and runs on a supply that is switched off in power-down.

```
        VIN --1k--+                                            VDD
                  |                                             |
           [trova_tgate]--TOP_P--+------------ INP --[trova_comparator]--OUTP/OUTN--[trova_srlatch]--CMP--+
                                 |             INN ------^        ^ CMPCLK                              |
   VREF --[trova_tie]--TOP_N--+  |              |                 |                                     v
                              |  |              |        +----------------+     +-------------------------+
                  [trova_cdac N] [trova_cdac P] |        | trova_aon      |<--->| trova_sar (SystemVerilog)|
                              |  |              |        | header, clamps,|     | on the switched supply  |
              [trova_dacdrv N] [trova_dacdrv P] <--------| reset sync,    |     +-------------------------+
                              ^  ^   (from VREF)         | clock gate     |<-- CLK, EN
                           NDN    PDN, SAMPLE            +----------------+--> DATA[7:0], DONE
```

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V for the comparator, latch, always-on cells and, through the header, the logic |
| VREF | supply | the same supply through its own source impedance, for the DAC bottom plates and the TOP_N reset |
| VSS | ground | |
| VIN | analog input | 0 to VREF, from a source of up to 1 kOhm |
| CLK | input | 24 MHz conversion clock, 12 cycles a conversion; it may keep running in power-down |
| EN | input | asynchronous enable; low is power-down and clears the logic |
| DATA[7:0] | output | code of the last completed conversion, straight binary; low in power-down |
| DONE | output | high for one cycle when DATA takes a new code, and never for a conversion cut short by EN |

After EN rises the logic leaves reset two clock edges later and starts a frame. Its first DONE carries the code of that first frame. Tracking lasts 146 ns (c11 falling edge to c3 rising edge), and the eight decisions take one cycle each from c4 to c11.

## Results

Every figure below is from the schematic (xschem leaf cells and kit standard cells as transistors, no layout extracted), simulated in ngspice by `signoff run signoff/trova.toml` at each corner the row names. The logic runs in Icarus through d_cosim in adc_levels and as kit gates (Yosys netlist) in adc_power and adc_powerdown. Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C) and ff_hot (ff, 1.98 V, 110 C).

| Figure | Limit | Result | Bench, corner |
|---|---|---|---|
| Eight levels, worst error, typical | at most 1 LSB | 0.73 LSB | adc_levels, tt |
| Eight levels, worst error, every corner | at most 2 LSB | 0.73 / 1.16 / 0.84 LSB | adc_levels, tt / ss_cold / ff_hot |
| Supply current at 2 MS/s (VDD 16.2 uA, VREF 20.5 uA) | at most 60 uA | 36.7 uA | adc_power, tt |
| Power-down current, CLK running | at most 2 uA | 0.49 uA | adc_powerdown, ff_hot |
| First conversion after EN rises (levels 0 and 7) | at most 2 LSB | 1.62 LSB | adc_powerdown, ff_hot |
| Comparator wrong decisions at +-2 mV, 0.03 V to VDD - 0.03 V | 0 | 0 at every corner | cmp_cm, all |
| Comparator trip-point spread over common mode, nominal matching | at most 3 mV | 0 mV (within the 0.1 mV search step) | cmp_cm, tt |
| Comparator offset sigma at VDD/2, 30 fixed-seed samples | at most 4 mV | 2.74 mV | cmp_offset, tt |
| Comparator decision time for 1 mV (design limit) | at most 10 ns | 3.7 to 6.5 ns | cmp_cm, all |
| Fixed part of TOP_N / TOP_P in units (design limit) | 0.7 to 1.3 u | 0.95 to 1.18 / 0.95 to 1.23 u | top_cap, all |
| Flip-flops of the logic (design limit) | at most 24 | 24 | adc_power, tt |
| Drop of the logic supply VSW (design limit) | at most 30 mV | 20.1 mV | adc_power, ss_cold |
| Hold droop of the top plates, levels 0, 3, 4 and 7 (design limit) | at most 0.1 LSB | 0.41 LSB, unmet | sw_hold, ff_hot at 1.62 V |
| Charge injection of the sampling switches (design limit) | at most 0.1 LSB | 0.67 LSB, unmet | sw_hold, tt |

The codes of the eight levels (VIN = (0.02 + 0.96 k/7) VREF) were as follows.

| Level k | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| VIN / LSB | 5.12 | 40.23 | 75.34 | 110.45 | 145.55 | 180.66 | 215.77 | 250.88 |
| code, tt | 4 | 39 | 75 | 110 | 145 | 180 | 216 | 251 |
| code, ss_cold | 5 | 40 | 75 | 110 | 144 | 179 | 215 | 250 |
| code, ff_hot | 5 | 39 | 74 | 110 | 145 | 181 | 216 | 251 |

The sampling switch sets most of the remaining error. Its PMOS injects charge that grows with the input (-0.26 LSB at level 0 to +0.67 LSB at level 7 at tt), which is why the outer levels read one code out at tt. At ss_cold the switch tracks slowly near 1 V, where both of its devices are weak, so levels 4 and 5 read one code low. Two design limits of the switch are not met and are listed in `signoff/pending`, together with the parts not built yet: the behavioural model, the logic testbench and reset test, the OpenROAD flow, the drawn comparator and the four planted faults. `doc/failures.rst` records the attempts, and `doc/design_review.rst` maps each review finding to the run that covers it.

## Source

| Path | Contents |
|---|---|
| xschem/ | leaf cells: trova_tgate, trova_tie, trova_cdac, trova_dacdrv (with its generator), trova_comparator, trova_srlatch |
| spice/ | trova_core (hand-written, joins the leaves), trova_aon (always-on kit cells and header), trova_sar_cosim (the logic through d_cosim) |
| rtl/ | trova_sar control logic and its d_cosim wrapper |
| logic/ | synthesis to sky130_fd_sc_hd and the generator of the logic's SPICE netlist |
| benches/ | ngspice testbenches and their Python measurement scripts |
| signoff/ | sign-off configuration, the copy of the specification's limits, and the list of open items |
| tests/ | pytest tests of the logic and of every measurement script |
| doc/ | design review and the log of design failures |

## Getting started

TROVA needs the tools of the `chip` machine on its PATH (xschem, ngspice 45 with the d_cosim Icarus runner, Icarus Verilog, Yosys, Python 3 with numpy), the sky130A PDK under `$PDK_ROOT`, and the sign-off command `signoff`, which judges every figure against the specification's limits. Only a verdict of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

The eight input levels at the typical corner, printing the code and error of each:

    make levels

The tests of the logic and of the measurement scripts:

    python3 -m pip install pytest matplotlib && make test

CI (`.ci/run`) builds everything from source, runs the tests, then runs `signoff run signoff/trova.toml` whole at the three corners (tt; ss_cold: ss, 1.62 V, -20 C; ff_hot: ff, 1.98 V, 110 C) and prints the open items.
