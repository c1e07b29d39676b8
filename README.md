# TROVA

TROVA is an 8-bit, 2 MS/s single-ended SAR ADC hard macro for SKY130 (sky130A). It converts a ground-referred input anywhere from 0 to the supply for a housekeeping monitor, using the supply itself as its reference, so codes are ratiometric. The input is sampled on the top plate of a binary MIM array and resolved by monotonic switching against a second array whose top plate starts at VREF. Because both top plates only move down, the comparator sees a common mode that sweeps from mid-supply to near ground within each conversion. The comparator is therefore a double-tail latch whose NMOS main preamplifier is paralleled by an LVT PMOS sub-preamplifier, whose outputs drive NMOS devices beside the main pair so that a decision still develops when the NMOS pair is cut off. The control logic is SystemVerilog and runs on a supply that is switched off in power-down.

```
        VIN --1k--+                                            VDD
                  |                                             |
           [trova_tgate]--TOP_P--+------------ INP --[trova_comparator]--OUTP/OUTN--[trova_srlatch]--CMP--+
                                 |             INN ------^        ^ CMPCLK                              |
   VREF --[trova_tie]--TOP_N--+  |              |                 |                                     v
                              |  |              |        +----------------+     +-------------------------+
                 [trova_cdac N] [trova_cdacp P] |        | trova_aon      |<--->| trova_sar (SystemVerilog)|
                              |  |              |        | header, clamps,|     | on the switched supply  |
              [trova_dacdrv N] [trova_dacdrv P] <--------| reset sync,    |     +-------------------------+
                              ^  ^   (from VREF)         | clock gate     |<-- CLK, EN
                      NDN, TIE    PDN, SAMPLE            +----------------+--> DATA[7:0], DONE
```

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V for the comparator, latch, always-on cells and, through the header, the logic |
| VREF | supply | the same supply through its own source impedance, for the DAC bottom plates and the TOP_N reset |
| VSS | ground | |
| VIN | analog input | 0 to VREF, from a source of 1 Ohm to 1 kOhm; it may move anywhere in its range from 5 ns after each sampling instant |
| CLK | input | 24 MHz conversion clock, 12 cycles a conversion; it may keep running in power-down |
| EN | input | asynchronous enable; low is power-down and clears the logic; must be low while VDD ramps up |
| DATA[7:0] | output | code of the last completed conversion, straight binary; low in power-down |
| DONE | output | high for one cycle when DATA takes a new code, and never for a conversion cut short by EN |

After EN rises the logic leaves reset two clock edges later and starts a frame. Its first DONE carries the code of that first frame. TOP_P tracks VIN for 167 ns, from the falling edge of c11 to the falling edge of c3, where the N array takes its first step. TOP_N is let go half a cycle earlier, at the rising edge of c3, so that VREF does not refill that step. The first frame after EN tracks for about 145 ns (3.5 cycles), since it starts at a rising edge. The eight decisions take one cycle each from c4 to c11.

The source driving VIN may have from 1 Ohm to 1 kOhm, and VIN may move anywhere in its range during a conversion, as a multiplexed monitor moves it. The sampling gate is a plain transmission gate of LVT devices (NMOS 28/0.25 um in four fingers with a 7/0.25 um NMOS dummy, PMOS 21/0.5 um in two fingers), sized so that TOP_P settles within 0.25 LSB of the source after a step from either rail at every corner, with as little channel charge and off leakage as that allows. Its PMOS must be LVT to carry mid-supply at ss_cold, so at 110 C it leaks toward a pin that has moved to VREF after the sampling instant, about 0.8 uA into a plate near ground at ff_hot. An always-off copy of that PMOS, 4/0.42 um in two fingers, sits between the pin and TOP_N and leaks into TOP_N what the gate leaks into TOP_P, so the held plates move together and the comparator, which sees only their difference, does not see the leakage. The P array's never-switched capacitor (127 units) has its bottom plate on VSS, so that TOP_P, like TOP_N, holds 256 units and does not follow VREF within a conversion.

TROVA has no feedback amplifier and no self-biased block. The comparator is dynamic, the reference is the supply and no bias current is drawn, so no stability or start-up row applies.

## Results

The figures below are from `signoff run signoff/trova.toml` in the CI run (`.ci/run`, clean clone, 8 cores) of commit 597dd46, at each corner the row names: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C) and ff_hot (ff, 1.98 V, 110 C). The comparator is simulated from its extracted layout (Magic, capacitance only) everywhere, and every other block from its schematic (xschem leaf cells and kit standard cells as transistors, with estimated wire loads). The logic runs in Icarus through d_cosim in adc_levels and in the model bench, and as kit gates in adc_power, adc_powerdown and adc_levels_gates, where the netlist is the one that the OpenROAD flow placed and routed, with its decap and tap cells and each net's extracted capacitance. The datasheet (`doc/datasheet.md`) gives every row at each corner in the usual form.

| Figure | Limit | Result | View | Bench, corner |
|---|---|---|---|---|
| Eight levels, worst error, typical | at most 1 LSB | 0.84 LSB | schematic, extracted comparator | adc_levels, tt |
| Eight levels, worst error, every corner | at most 2 LSB | 0.84 / 0.73 / 0.84 LSB | schematic, extracted comparator | adc_levels, tt / ss_cold / ff_hot |
| Inputs a quarter LSB inside codes 0 to 2 and 253 to 255, pin stepped to 0.98 or 0.02 VREF after sampling, typical | at most 1 LSB | 0.75 LSB | schematic, extracted comparator | adc_ends, tt |
| The same, at the corners where it binds | at most 2 LSB | 0.75 / 0.75 LSB | schematic, extracted comparator | adc_ends, tt / ff_hot |
| Eight levels, pin stepped to 0 V or VREF 5 ns after each sampling instant (the rail opposite each level, and the one nearer it), 1 Ohm and 1 kOhm source | at most 2 LSB | 0.84 LSB | schematic, extracted comparator | adc_rails, ff_hot |
| First conversion after EN rises, pin stepped to VREF after sampling (level 0 or 7), 1 Ohm and 1 kOhm source | at most 2 LSB | 0.62 LSB | schematic, extracted comparator | adc_rails, ff_hot |
| Supply current at 2 MS/s (VDD 21.95 uA, VREF 20.40 uA) | at most 60 uA | 42.36 uA | schematic, extracted comparator | adc_power, tt |
| Power-down current, CLK running | at most 2 uA | 0.50 uA | schematic, extracted comparator | adc_powerdown, ff_hot |
| First conversion after EN rises (levels 0 and 7) | at most 2 LSB | 0.62 LSB | schematic, extracted comparator | adc_powerdown, ff_hot |
| Comparator wrong decisions at +-2 mV, 0.03 V to VDD - 0.03 V | 0 | 0 at every corner | extracted | cmp_cm, all; also `signoff/trova_comparator.toml` |
| Comparator trip-point spread over common mode, nominal matching | at most 3 mV | 0.4 mV | extracted | cmp_cm, tt |
| Comparator offset sigma at VDD/2, 30 fixed-seed samples | at most 4 mV | 2.82 mV | extracted | cmp_offset, tt |
| Comparator trip-point sigma at 30 mV and 0.2 V of common mode, 30 samples (design limit) | at most 7 mV | 6.61 / 6.09 mV | extracted | cmp_trip_cm, tt |
| Comparator trip-point sigma at 0.45 V and VDD/2, 30 samples (design limit) | at most 4 mV | 6.06 mV, unmet / 2.82 mV | extracted | cmp_trip_cm, tt |
| Comparator trip-point sigma at VDD - 0.4 V and VDD - 0.03 V, 30 samples (printed only) | 4 mV | 5.17 / 7.08 mV | extracted | cmp_trip_cm, tt |
| Comparator input capacitance in reset, each input, in array units (design limit) | at most 0.77 u | 0.56 to 0.68 u | extracted | cmp_cin, all |
| Comparator nominal trip point at 15 mV, 20 mV, 0.39 V and 0.52 V (design limit) | within 1 mV | -0.1 to 0.2 mV | extracted | cmp_cm, tt |
| Comparator decision time for 1 mV (design limit) | at most 10 ns | 4.3 to 8.2 ns | extracted | cmp_cm, all |
| Tracking after a step from either rail, 1 kOhm source (design limit) | at most 0.25 LSB | 0.194 LSB | schematic, extracted comparator | tracking, all (worst at ss_cold) |
| Fixed part of TOP_N in units (design limit) | 0.7 to 1.3 u | 0.95 to 1.25 u | schematic, extracted comparator | top_cap, all |
| Fixed part of TOP_P in units (design limit) | 0.7 to 1.3 u | 0.75 to 1.24 u | schematic, extracted comparator | top_cap, all |
| Change of TOP_P - TOP_N with VREF 5 mV lower after the sampling instant (design limit) | at most 0.5 LSB | 0.345 LSB | schematic, extracted comparator | vref_step, tt |
| Model against transistors, eight levels, largest code difference | at most 1 LSB | 0 / 0 / 1 LSB | model and schematic, extracted comparator | model, tt / ss_cold / ff_hot |
| Model SNDR, 0.95 MHz sine at -0.5 dBFS, 4096 conversions, with the model's input bandwidth (stretch) | at least 46 dB | 39.5 / 32.4 / 42.3 dB, missed | model, parameterised by transistor runs | model, tt / ss_cold / ff_hot |
| Failed checks of the logic testbench | 0 | 0 | RTL with the model | logic (Icarus) |
| Unknown outputs after reset | 0 | 0 | RTL | logic (Icarus) |
| Routing, antenna and DRC violations of the logic | 0 | 0 | routed layout | flow (OpenROAD, slow and fast) |
| Setup / hold slack of the logic, 5 % derate | at least 0 ns | 6.684 / 0.243 ns | routed layout | flow (OpenROAD, worst of slow and fast) |
| Flip-flops of the logic (design limit) | at most 24 | 24 | netlist | adc_power, tt |
| Drop of the logic supply VSW (design limit) | at most 30 mV | 9.1 / 17.3 mV | schematic | adc_power, ss_cold / ff_hot |
| Hold droop of the top plates, pin stepped to 0.98 or 0.02 VREF, levels 0, 3, 4 and 7 (design limit) | at most 0.1 LSB | 0.338 / 0.347 LSB, out of reach | schematic, extracted comparator | sw_hold, ff_hot at 1.62 / 1.98 V |
| Charge injection of the sampling switches (design limit) | at most 0.1 LSB | 0.79 LSB, out of reach | schematic, extracted comparator | sw_hold, tt |

The comparator's trip-point rows and its spread over common mode read 0 mV on the schematic, where the two halves are identical, and mean something only on the extracted netlist, which is what they are judged on. The drawn comparator measures 17.2 x 26.45 um (455 um2, from `signoff run signoff/trova_comparator.toml`), and `signoff run signoff/trova_comparator.toml` judges it alone: DRC, LVS against the schematic, and the window row at all three corners on its extracted netlist, with two planted layout faults.

The codes of the eight levels (VIN = (0.02 + 0.96 k/7) VREF), converted in the order 0, 7, 1, 6, 2, 5, 3, 4 with the pin moved to the next level 5 ns after each sampling instant, were as follows. The ff_hot codes and the ff_hot levels figure hold for that order, since at 110 C the held plates leak toward the level that follows: with the pin moved from level 0 to 0.98 VREF, level 7's voltage, TOP_P - TOP_N drifts by -0.35 LSB before the last decision at ff_hot, against 0.001 LSB with the pin still (sw_hold, CI run of commit 597dd46). adc_ends read its inputs at 0.25, 1.25 and 2.25 LSB as 0, 0, 1 and those at 253.75, 254.75 and 255.75 LSB as 254, 255, 255 at tt and ff_hot. With the pin stepped to 0 V or VREF instead (adc_rails), every code at ff_hot is within one of the ff_hot row below. With adc_ends' steps moved from 0.98 and 0.02 VREF to VREF and 0 V themselves, its inputs read the same codes at ff_hot through 1 kOhm, and 0, 1, 2 and 254, 255, 255 through 1 Ohm, 0.75 LSB at worst (`signoff sim signoff/trova.toml adc_ends --corner ff_hot` on a scratch copy of commit 8356ae3 with only the two step levels changed, not kept).

| Level k | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| VIN / LSB | 5.12 | 40.23 | 75.34 | 110.45 | 145.55 | 180.66 | 215.77 | 250.88 |
| code, tt | 4 | 39 | 74 | 110 | 145 | 180 | 216 | 251 |
| code, ss_cold | 4 | 39 | 75 | 110 | 145 | 180 | 215 | 251 |
| code, ff_hot | 4 | 39 | 74 | 110 | 145 | 181 | 216 | 251 |
| code, ff_hot, kit-gate logic from the routed netlist (`make levels_gates` on the build of commit 4f0f67c, with the comparator before its resize and the sampling gate before the present one; not rerun since) | 5 | 40 | 75 | 110 | 145 | 181 | 216 | 252 |

The sampling gate sets most of the remaining error, and it is a plain transmission gate, so its sizes are a trade. It must track a full-scale step within 0.25 LSB in 167 ns through 1 kOhm at ss_cold, where neither device has much overdrive near 1 V; its channel charge moves the held TOP_P at the sampling instant; and at ff_hot its off PMOS leaks toward a pin that moves during the conversion. The sizes keep the first two inside the converter's rows without a trim that depends on the code, and the replica on TOP_N takes up the third. At tt a still input at the bottom of the range reads up to 0.79 LSB low, from the NMOS's charge that a 1 kOhm source leaves on the plate, and one at the top up to 0.77 LSB high, from the PMOS's (sw_hold at tt, CI run of commit 597dd46). The replica matches the gate's leakage with the pin at VREF, which keeps every code of adc_rails at ff_hot within one of adc_levels' there, where without it they read up to four codes high. Its shorter channel leaks 1.2 times the gate's with the pin at 0.98 VREF, so there TOP_P - TOP_N drifts by -0.35 LSB before the last decision at ff_hot (sw_hold, the same run), and its mismatch leaves the cancelled leakage with a sigma of 101 nA, about 0.46 LSB over the hold at ff_hot (`make gate_leakage` on commit 9a2477f, 100 samples). The design limits of 0.1 LSB on injection and on that droop are out of reach for a plain gate that still tracks at ss_cold, and both stand in `signoff/pending` as unmet, with their recorded attempts in the rows and in `doc/failures.rst`; every levels and ends row held with them at every crossing from 1 Ohm to 1 kOhm of source with the gate before its replica (`make crossings` on commit 271c982, `doc/crossings.rst`). With the replica, adc_rails reads within 0.84 LSB at tt and at ff_hot with 1.62 V, and TOP_N's fixed part stays in its window at the crossings, up to 1.29 u at ss_cold_rc_low (`signoff sim sweeps/crossings.toml adc_rails` and `top_cap` on the netlists of commit 9a2477f); the rest of `make crossings` has not been rerun with it. With the never-switched capacitor on VSS, TOP_P's fixed part is back in its window (0.75 to 1.24 u) and a VREF step of 5 mV after the sampling instant moves TOP_P - TOP_N by 0.345 LSB. The comparator's offset sigma at 0.45 V is the third open item. `doc/design_review.rst` maps each review finding to the run that covers it. Under mismatch (`make mismatch` on commit 9a2477f, ten fixed-seed samples at tt) every sample kept every level within 2 LSB and one within 1 LSB, and the worst, whose level 4 reads 147 against 145.55 LSB, is 1.95 LSB off. The specification's rows are at nominal matching, so this is a recorded yield figure, not a gate (`doc/crossings.rst`).

The comparator holds its offset where the conversion takes its threshold-setting decisions, between about 20 mV and VDD/2 (`doc/comparator.rst`). Over 30 fixed-seed samples at tt its trip point has a sigma of 6.61 mV at 30 mV of common mode, 6.09 mV at 0.2 V, 6.06 mV at 0.45 V and 2.82 mV at VDD/2, against 13.24, 7.09, 5.71 and 3.21 mV before the parallel devices and the sub pair were enlarged. Each input then takes 0.68 u of TOP_N's fixed part at ff_hot, against a budget of 0.77 u. The 4 mV design line at 0.45 V is missed, because the LVT sub pair decides alone there and would need twice the area that the input capacitance allows.

## Behavioural model, logic and flow

`model/trova_analog.sv` is a real-number model of the analog core with the logic side's ports, and with `rtl/trova_sar.sv` around it converts as the macro does. While SAMPLE is high TOP_P follows the source through the 1 kOhm source resistance and the sampling gate, with a time constant that depends on the plate's voltage, so the model has the input bandwidth of the real gate. It keeps each top plate's charge from the instant the plate is let go, solves the plate voltages from their capacitance against voltage, adds the leakage into each plate against the pin's voltage and its own (the off gate into TOP_P, its replica and the tie into TOP_N), and decides on the plates' difference less the comparator's trip point at the common mode of the moment, plus Gaussian noise. The model bench measures every one of those figures on transistors at its own corner (the comparator's trip points where the eight levels take their decisions and at the span's ends, its noise, the sampling gate's on-resistance and its error at the eight levels, and the plates' capacitance and leakage), reruns the eight levels on transistors, and compares the model's codes with them. It also gives the model's SNDR for a 0.95 MHz sine at -0.5 dBFS over 4096 conversions, driven continuously through the tracking state. `make linearity` adds the SNDR from 10 kHz to 0.95 MHz at each corner, and `make dynamic` compares the model with the converter on transistors, code for code and plate for plate, on the 0.95 MHz sine (`doc/linearity.rst`). The gate's on-resistance rises where neither device has much overdrive, so TOP_P's time constant through 1 kOhm peaks at 16.7 ns near 1.15 V at tt and 29.3 ns near 0.94 V at ss_cold, and a fast sine is sampled with a lag that depends on where it is. The model's SNDR for the 0.95 MHz sine is 39.5, 32.4 and 42.3 dB at tt, ss_cold and ff_hot, under the stretch line of 46 dB, which holds up to 293, 113 and 348 kHz of input (`make linearity` on the model bench runs of the CI run of commit 597dd46). On the same sine the converter on transistors and the model agree within 1 code at tt and ss_cold, and their held TOP_P within 0.15 and 0.60 LSB (`make dynamic` on commit 0e118f9). The comparator's noise is an estimate, since ngspice has no periodic noise analysis: `.noise` of the comparator frozen where its latch lets go, with each preamplifier stage's current noise weighted by its own integration window.

The logic bench runs trova_sar with the model in Icarus and checks every code against an ideal quantiser of the voltage the model held at its sampling instant, for a ramp over every code and 400 random inputs. Beside the codes it checks the order and side of the DAC switching, the frame's timing, and that DONE comes once for each completed frame and never for one that EN cuts. The reset test checks every output bit of trova_sar for x and z at each CLK edge while EN is low and for 40 cycles after it rises, once from power-up and once after EN is dropped inside a frame and raised mid-cycle.

`flow/` runs the kit's stock OpenROAD flow (ORFS, sky130hd) on trova_sar from `make all`, timed at the slow and fast Liberty corners with a 5 % derate, and the flow bench reads its reports. The kit-gate netlist of the converter benches is written from the flow's routed netlist.

## Testbenches

| Bench | Purpose | View | Corners | Time (longest corner) |
|---|---|---|---|---|
| adc_levels | eight levels in the order 0, 7, 1, 6, 2, 5, 3, 4, the pin moved to the next level 5 ns after each sampling instant; logic in Icarus | schematic, extracted comparator | all | 10.6 min |
| adc_ends | inputs a quarter LSB inside codes 0 to 2 and 253 to 255, each followed 5 ns after its sampling instant by a step to 0.98 or 0.02 VREF, whichever is farther from it; logic in Icarus | schematic, extracted comparator | tt, ff_hot | 7.9 min |
| adc_rails | the eight levels, each followed 5 ns after its sampling instant by a step to 0 V or VREF, once to the rail opposite it and once to the one nearer it, from 1 Ohm and 1 kOhm; its first conversion after EN has the pin then at VREF; logic in Icarus | schematic, extracted comparator | ff_hot (tt and ff_hot at 1.62 V in `make crossings`) | 11.7 min |
| vref_step | levels 0 and 7, each with VREF steady and 5 mV lower from 5 ns after the sampling instant, and the change of TOP_P - TOP_N at the decisions before the first bit that differs | schematic, extracted comparator | tt | 6.7 min |
| adc_carries | inputs at 127.25, 127.75, 251.25 and 251.75 LSB, where the arrays' largest weights change hands (`make crossings` only) | schematic, extracted comparator | tt, ff_hot | not recorded |
| adc_levels_gates | the same eight levels with the logic as kit gates from the routed netlist (`make levels_gates`, not in CI) | schematic, extracted comparator | ff_hot | 19.6 min at 0.1 ns (beside `make linearity`) |
| adc_power | average VDD and VREF current over whole frames, logic as kit gates; VSW droop | schematic, extracted comparator | tt, ss_cold, ff_hot | 15.4 min |
| adc_powerdown | power-down current with CLK running, and the first code after EN rises | schematic, extracted comparator | ff_hot | 18.9 min |
| cmp_cm | comparator and latch: trip point from 15 mV to VDD - 0.03 V, decisions at +-2 and +-1 mV | extracted | all | 13.8 min (21.8 min in the comparator's sign-off, on its one core) |
| cmp_offset | comparator trip point at VDD/2, 30 fixed-seed mismatch samples | extracted | tt | 0.2 min a sample |
| sw_hold | at levels 0, 3, 4 and 7: the gate's injection with the pin still, and the droop of the held plates from the sampling instant to the last decision with the pin stepped to 0.98 or 0.02 VREF, whichever is farther from the level, 5 ns after it | schematic, extracted comparator | tt, ff_hot at 1.62 and 1.98 V | 6.3 min |
| top_cap | fixed capacitance of TOP_N and TOP_P in units | schematic, extracted comparator | all | 0.8 min |
| tracking | TOP_P against the open-circuit source after steps from either rail to 35 to 80 % of VDD | schematic, extracted comparator | all | 4.4 min |
| vsw_droop | logic supply droop over two frames (`make crossings` only) | schematic, extracted comparator | crossings | about 3 min at 0.1 ns |
| gate_devices | the sampling gate's LVT devices per um: off leakage with the pin moved, on-conductance near 1 V and channel charge (`make gate_devices` only) | schematic | tt, ss_cold, ff_hot, ff_hot at 1.62 V | not recorded |
| gate_leakage | the gate's leakage into TOP_P against its replica's into TOP_N, pin at VREF and both plates at 0.04 V, 100 fixed-seed mismatch samples (`make gate_leakage` only) | schematic | ff_hot | about 2 min |
| cmp_trip_cm | comparator trip point at six common modes, 0.03 V to VDD - 0.03 V, 30 fixed-seed mismatch samples; also in `make mismatch` | extracted | tt | 0.6 min a sample |
| cmp_cin | each comparator input's capacitance in reset, stepped from VDD to VDD/2, in array units | extracted | all | under 0.1 min |
| cmp_shares | each device pair's share of the comparator's offset at 0.03, 0.45 V and VDD/2, from 1 mV in series with one gate (`make shares` only) | extracted | tt | about 2 min |
| model | the comparator's trip points and noise, the sampling gate's error, on-resistance and tracking time constant, the plates' capacitance and leakage, and the eight levels on transistors, then the model in Icarus on the same levels and on a sine | extracted comparator, schematic, model | all | 19.4 min |
| adc_sine | the converter on a 0.95 MHz sine through 1 kOhm for 17 conversions, logic in Icarus (`make dynamic` only) | schematic, extracted comparator | tt, ss_cold | 8.9 min at 0.5 ns (tt and ss_cold side by side, beside `make mismatch`) |
| logic | self-checking testbench of trova_sar around the model (ramp, 400 random inputs, four EN cuts), and the reset test | RTL with the ideal model | none (Icarus) | 0.3 min |
| flow | reports of the OpenROAD flow of trova_sar: routing, antenna and DRC violations, and setup and hold slack at the slow and fast corners | routed layout | none | under 0.1 min (the flow itself runs in `make all`) |

Times are the longest run of each bench in the CI run of commit 597dd46 (59 min in all, against an aim of 30; with the model bench's larger leakage tables and adc_rails' four runs the machine carries more processes than cores for most of the run, so every bench ran two to three times as long as in the CI run of commit a46b955, 21 min in all), where `signoff run` of the converter and of the comparator run side by side on seven and one of the 8 cores, so each bench shares the machine; the runs outside CI are from their own make targets. The converter benches take a largest time step of 0.25 ns (doc/failures.rst, CI time with the sampling network's benches). The tests of the logic and of every measurement script run with `make test`.

## Source

| Path | Contents |
|---|---|
| xschem/ | leaf cells: trova_tgate, trova_tie, trova_cdac, trova_cdacp (the P array), trova_dacdrv (with its generator), trova_comparator, trova_srlatch |
| spice/ | trova_core (hand-written, joins the leaves), trova_aon (always-on kit cells and header), trova_sar_cosim (the logic through d_cosim) |
| rtl/ | trova_sar control logic and its d_cosim wrapper |
| model/ | the real-number model of the analog core and the testbench that converts a list of inputs or a sine with it |
| flow/ | the OpenROAD flow's design configuration, constraints and hooks for trova_sar, and its make fragment |
| logic/ | the generator of the logic's SPICE netlist from the flow's routed netlist and extracted capacitance |
| benches/ | ngspice testbenches, the post scripts that read them, and the command benches that write and run their own decks |
| measure/ | the measurement libraries that the benches, sweeps and datasheet share: reading ngspice output, codes and errors, trip-point searches, the model's tables and SNDR |
| layout/ | the comparator's Magic Tcl layout script (`make layout`) and its make fragment; `make layout_png` renders doc/trova_comparator.png |
| signoff/ | sign-off configurations of the converter and of the drawn comparator, the copies of the specification's limits, and the list of open items |
| sweeps/ | crossing corners, mismatch runs, the model's linearity and its comparison with the converter on a sine, the comparator's offset shares and the decision common modes, all outside CI (`make crossings`, `make mismatch`, `make linearity`, `make dynamic`, `make shares`, `make decisions`), and the scripts that record them in doc/crossings.rst and doc/linearity.rst |
| tests/ | pytest tests of the logic, the model and every measurement script; the logic testbench and reset test under tests/logic/; planted faults under tests/faults/ |
| doc/ | the datasheet with its plots and their generator, the records of the attempts at the two design limits that are out of reach (doc/attempts/), the comparator's design notes (where it decides, its offset shares and its input-capacitance budget), design review, the log of design failures, the crossing and mismatch record, the model's linearity record, and the comparator's layout picture |

## Getting started

TROVA needs the tools of the `chip` machine on its PATH (xschem, Magic, ngspice 45 with the d_cosim Icarus runner, Icarus Verilog, Yosys, the OpenROAD flow scripts under `$FLOW_HOME` with OpenROAD, Python 3 with numpy, and KLayout's Python module for the layout picture), the sky130A PDK under `$PDK_ROOT`, and the sign-off command `signoff`, which judges every figure against the specification's limits. Only a verdict of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

The eight input levels at the typical corner, printing the code and error of each:

    make levels

The tests of the logic and of the measurement scripts:

    python3 -m pip install pytest matplotlib && make test

Other targets, none of them part of CI:

    make levels_gates   # the eight levels with the logic as kit gates, at ff_hot
    make crossings      # each block's shortest bench at the crossing corners and source impedances, into doc/crossings.rst
    make mismatch       # the converter (10 samples) and the comparator's trip against common mode (30)
    make linearity      # the model bench at each corner, then the model's DNL, INL and SNDR against frequency, into doc/linearity.rst
    make dynamic        # the converter and the model on one 0.95 MHz sine at tt and ss_cold, after make linearity
    make shares         # each comparator pair's share of the offset at three common modes
    make decisions      # common mode and residue at every decision of the eight levels at tt
    make gate_devices   # the sampling gate's devices per um at four corners: off leakage, on-conductance, channel charge
    make gate_leakage   # the gate's leakage against its replica's at ff_hot, 100 mismatch samples
    make datasheet      # the datasheet's results table and plots, from the last sign-off run and the two above
    make layout_png     # the picture of the comparator layout

CI (`.ci/run`) builds everything from source (cell netlists, the logic through the OpenROAD flow, and the comparator's layout), runs the tests, then runs `signoff run` whole on `signoff/trova.toml` at the three corners (tt; ss_cold: ss, 1.62 V, -20 C; ff_hot: ff, 1.98 V, 110 C) and, side by side with it, on `signoff/trova_comparator.toml` (seven and one of the eight cores), prints the open items, the longest bench and the CI time, and passes when the converter is SIGNOFF OPEN or PASS and the comparator SIGNOFF PASS.
