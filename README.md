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

RESULTS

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
