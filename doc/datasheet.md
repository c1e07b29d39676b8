# TROVA: 8-bit, 2 MS/s SAR ADC for SKY130

TROVA is a successive-approximation ADC hard macro for the SKY130 process (sky130A). It converts a ground-referred input anywhere from 0 to VREF in 12 clock cycles of a 24 MHz clock, and VREF is the supply itself, so its codes are ratiometric. The input is sampled on the top plate of a binary MIM array and resolved by monotonic switching against a second array whose top plate starts at VREF. A double-tail comparator with a PMOS sub-preamplifier decides from about 20 mV of common mode up to mid-supply. The control logic is SystemVerilog and runs on a supply that a header switches off in power-down.

- 8 bits, 2 MS/s from a 24 MHz clock, straight binary output with a DONE strobe
- input 0 to VREF from a source of 1 Ohm to 1 kOhm, free to move anywhere in that range, rails included, from 5 ns after the sampling instant
- 42.4 uA at 2 MS/s at the typical corner and 0.50 uA in power-down at the fast, hot corner (schematic with the extracted comparator, CI run of commit 597dd46)
- no bias current, no reference buffer, no amplifier
- behavioural model in SystemVerilog with real-number ports, parameterised from the transistors at each corner

![Layout of the comparator](trova_comparator.png)

The drawn comparator (trova_comparator, without the set-reset latch), 17.2 x 26.45 um, 455 um2 (`make layout`, rendered by `doc/datasheet.py`; area from `signoff run signoff/trova_comparator.toml`).

## Pins

| Pin | Type | Description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V: comparator, latch, always-on cells and, through the header, the logic |
| VREF | supply | the same supply through its own source impedance: DAC bottom plates and the TOP_N reset |
| VSS | ground | |
| VIN | analog input | 0 to VREF |
| CLK | digital input | conversion clock, 24 MHz; may keep running in power-down |
| EN | digital input | asynchronous enable; low is power-down and clears the logic; must be low while VDD ramps up |
| DATA[7:0] | digital output | code of the last completed conversion; low in power-down |
| DONE | digital output | high for one clock cycle when DATA takes a new code; never for a conversion that EN cut short |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD, VREF (one supply, each through its own impedance) | 1.62 | 1.8 | 1.98 | V |
| Junction temperature | -20 | 27 | 110 | C |
| CLK frequency | | 24 | 24 | MHz |
| CLK and EN edges (10 to 90 %) | | 0.5 | | ns |
| VIN | 0 | | VREF | V |
| Source resistance at VIN | | | 1 | kOhm |
| Load on each DATA pin and DONE | | | one kit inverter and 10 fF | |

The three corners of the sign-off are tt (typical, 1.8 V, 27 C), ss_cold (slow, 1.62 V, -20 C, high passives) and ff_hot (fast, 1.98 V, 110 C, low passives).

## Electrical characteristics

Each row gives the specification's limit and the result at each corner of the sign-off, and from mismatch where a mismatch run gives one. The view says what was simulated: "schematic" is the xschem leaf cells and kit standard cells as transistors with estimated wire loads, "extracted" is the drawn comparator's layout (Magic, capacitance only), "model" is the behavioural model, and the logic is either RTL in Icarus (through d_cosim) or kit gates from the routed netlist. Rows marked "design limit" are the project's own budget lines.

<!-- begin results: written by doc/datasheet.py -->

Min and max are the specification's limits, and typ is the result at tt. Results are from the CI run (`.ci/run`, clean clone, 8 cores) of commit 597dd46 for the corners, `make mismatch` on commit 9a2477f and `make linearity` on the CI's model bench runs for the mismatch column. A blank corner is one that the row does not name.

| Parameter | Condition | Min | Typ | Max | Unit | tt | ss_cold | ff_hot | Mismatch | View | Bench |
|---|---|---|---|---|---|---|---|---|---|---|---|
| **Conversion** | | | | | | | | | | | |
| Code error, eight levels | 0.02 to 0.98 VREF, 1 kOhm source, the pin moved 5 ns after each sampling instant to the next level in the order 0, 7, 1, 6, 2, 5, 3, 4, tt |  | 0.837 | 1 | LSB | 0.837 |  |  | worst 1.95, 1 of 10 samples within 1 LSB (tt, make mismatch) | schematic, extracted comparator, RTL logic | adc_levels |
| Code error, eight levels | as above, every corner |  | 0.837 | 2 | LSB | 0.837 | 0.729 | 0.837 |  | schematic, extracted comparator, RTL logic | adc_levels |
| Code error at the ends of the range | 0.25 to 2.25 and 253.75 to 255.75 LSB, pin stepped to 0.98 or 0.02 VREF after sampling, tt |  | 0.75 | 1 | LSB | 0.75 |  |  |  | schematic, extracted comparator, RTL logic | adc_ends |
| Code error at the ends of the range | as above, tt and ff_hot |  | 0.75 | 2 | LSB | 0.75 |  | 0.75 |  | schematic, extracted comparator, RTL logic | adc_ends |
| Code error, eight levels, pin at a rail | pin stepped to 0 V or VREF 5 ns after each sampling instant, the rail opposite each level and the one nearer it, 1 Ohm and 1 kOhm source |  |  | 2 | LSB |  |  | 0.837 (nearer=0 rsource=1) / 0.837 (nearer=0 rsource=1000) / 0.729 (nearer=1 rsource=1) / 0.837 (nearer=1 rsource=1000) |  | schematic, extracted comparator, RTL logic | adc_rails |
| Code error of the first conversion | after EN rises, levels 0 and 7 |  |  | 2 | LSB |  |  | 0.62 |  | schematic, extracted comparator, kit-gate logic | adc_powerdown |
| Code error of the first conversion, pin at a rail | after EN rises, level 0 or 7, pin stepped to VREF 5 ns after the sampling instant, 1 Ohm and 1 kOhm source |  |  | 2 | LSB |  |  | 0.38 (nearer=0 rsource=1) / 0.62 (nearer=0 rsource=1000) / 0.62 (nearer=1 rsource=1) / 0.62 (nearer=1 rsource=1000) |  | schematic, extracted comparator, RTL logic | adc_rails |
| Model against transistors | largest code difference, eight levels |  | 0 | 1 | LSB | 0 | 0 | 1 |  | model and schematic | model |
| SNDR (stretch) | model, 0.95 MHz at -0.5 dBFS, 2 MS/s, estimated noise | 46 | 39.5 |  | dB | 39.5 | 32.4 | 42.3 | 38.8 to 39.6 dB over 30 trip tables (model, make linearity) | model | model |
| **Supply** | | | | | | | | | | | |
| Supply current | VDD and VREF together, 2 MS/s |  | 42.4 | 60 | uA | 42.4 |  |  |  | schematic, extracted comparator, kit-gate logic | adc_power |
| Power-down current | EN low, CLK running |  |  | 2 | uA |  |  | 0.502 |  | schematic, extracted comparator, kit-gate logic | adc_powerdown |
| Logic supply drop (design limit) | VSW below VDD over whole frames |  |  | 30 | mV |  | 9.15 | 17.3 |  | schematic, kit-gate logic | adc_power |
| **Comparator** | | | | | | | | | | | |
| Wrong decisions | +-2 mV about the trip point, 0.03 V to VDD - 0.03 V |  | 0 | 0 | decisions | 0 | 0 | 0 |  | extracted | cmp_cm |
| Trip-point spread over common mode | 0.03 V to VDD - 0.03 V, nominal matching |  | 0.4 | 3 | mV | 0.4 |  |  |  | extracted | cmp_cm |
| Offset, sigma | VDD/2, 30 fixed-seed mismatch samples |  | 2.82 (sigma of 30 samples) | 4 | mV | 2.82 (sigma of 30 samples) |  |  |  | extracted | cmp_offset |
| Trip point, sigma (design limit) | 30 mV common mode, 30 fixed-seed mismatch samples |  | 6.61 (sigma of 30 samples) | 7 | mV | 6.61 (sigma of 30 samples) |  |  |  | extracted | cmp_trip_cm |
| Trip point, sigma (design limit) | 0.2 V common mode, 30 samples |  | 6.09 (sigma of 30 samples) | 7 | mV | 6.09 (sigma of 30 samples) |  |  |  | extracted | cmp_trip_cm |
| Trip point, sigma (design limit) | 0.45 V common mode, 30 samples |  | 6.06 (sigma of 30 samples) | 4 | mV | 6.06 (sigma of 30 samples) |  |  |  | extracted | cmp_trip_cm |
| Trip point, sigma (design limit) | VDD/2, 30 samples |  | 2.82 (sigma of 30 samples) | 4 | mV | 2.82 (sigma of 30 samples) |  |  |  | extracted | cmp_trip_cm |
| Trip point, sigma (printed only) | VDD - 0.4 V, 30 samples; no threshold is decided there |  | 5.17 (sigma of 30 samples) | 4 | mV | 5.17 (sigma of 30 samples) |  |  |  | extracted | cmp_trip_cm |
| Trip point, sigma (printed only) | VDD - 0.03 V, 30 samples; no threshold is decided there |  | 7.08 (sigma of 30 samples) | 4 | mV | 7.08 (sigma of 30 samples) |  |  |  | extracted | cmp_trip_cm |
| Input capacitance, INN (design limit) | in reset, step from VDD to VDD/2, in array units |  | 0.615 | 0.77 | u | 0.615 | 0.56 | 0.681 |  | extracted | cmp_cin |
| Input capacitance, INP (design limit) | as above |  | 0.616 | 0.77 | u | 0.616 | 0.561 | 0.682 |  | extracted | cmp_cin |
| Trip point (design limit) | 15 mV common mode, nominal | -1 | 0.2 | 1 | mV | 0.2 |  |  |  | extracted | cmp_cm |
| Trip point (design limit) | 20 mV common mode, nominal | -1 | 0.2 | 1 | mV | 0.2 |  |  |  | extracted | cmp_cm |
| Trip point (design limit) | 0.39 V common mode, nominal | -1 | -0.1 | 1 | mV | -0.1 |  |  |  | extracted | cmp_cm |
| Trip point (design limit) | 0.52 V common mode, nominal | -1 | 0 | 1 | mV | 0 |  |  |  | extracted | cmp_cm |
| Decision time (design limit) | CLK rising to CMP settled, 1 mV input |  | 5.06 | 10 | ns | 5.06 | 8.2 | 4.29 |  | extracted | cmp_cm |
| **Sampling** | | | | | | | | | | | |
| Tracking error (design limit) | TOP_P against the source after a step from either rail, 1 kOhm |  | 0.00469 | 0.25 | LSB | 0.00469 | 0.194 | 0.077 |  | schematic, extracted comparator | tracking |
| Charge injection (design limit) | differential, levels 0, 3, 4 and 7 |  | 0.79 | 0.1 | LSB | 0.79 |  |  |  | schematic, extracted comparator | sw_hold |
| Hold droop (design limit) | sampling instant to last decision, pin stepped to 0.98 or 0.02 VREF, levels 0, 3, 4 and 7 |  |  | 0.1 | LSB |  |  | 0.337 (vdd=1.62) / 0.347 (vdd=1.98) |  | schematic, extracted comparator | sw_hold |
| Sensitivity to a VREF step (design limit) | VREF 5 mV lower after the sampling instant, levels 0 and 7 |  | 0.345 | 0.5 | LSB | 0.345 |  |  |  | schematic, extracted comparator, RTL logic | vref_step |
| Fixed part of TOP_N (design limit) | tie, the gate's leakage replica, comparator input, wiring | 0.7 | 1.06 | 1.3 | u | 1.06 | 0.948 | 1.25 |  | schematic, extracted comparator | top_cap |
| Fixed part of TOP_P (design limit) | beside its never-switched capacitor, less 255 units | 0.7 | 0.963 | 1.3 | u | 0.963 | 0.746 | 1.24 |  | schematic, extracted comparator | top_cap |
| **Logic** | | | | | | | | | | | |
| Failed checks | testbench of trova_sar around the model |  | 0 | 0 | checks | 0 |  |  |  | RTL in Icarus | logic |
| Unknown outputs after reset | EN low, then 40 cycles; EN cut mid-frame |  | 0 | 0 | outputs | 0 |  |  |  | RTL in Icarus | logic |
| Flip-flops (design limit) | routed netlist |  | 24 | 24 | flops | 24 |  |  |  | routed netlist | adc_power |
| Routing, antenna and DRC violations | OpenROAD flow, sky130hd |  | 0 | 0 | violations | 0 |  |  |  | routed layout | flow |
| Setup slack | worst of slow and fast Liberty, 5 % derate | 0 | 6.68 |  | ns | 6.68 |  |  |  | routed layout | flow |
| Hold slack | worst of slow and fast Liberty, 5 % derate | 0 | 0.243 |  | ns | 0.243 |  |  |  | routed layout | flow |

<!-- end results -->

Codes are straight binary: code k covers VIN from k to k + 1 LSB, with 1 LSB = VREF/256, and the error of a level is |VIN/LSB - (code + 0.5)|. The comparator's noise is an estimate: ngspice has no periodic noise analysis, so the model bench takes it from `.noise` of the comparator frozen where its latch lets go, with each preamplifier stage's current noise weighted by its own integration window.

## Conversion timing

A conversion frame is 12 cycles of CLK, numbered c0 to c11 from a rising edge.

```
cycle    c0  c1  c2  c3  c4  c5  c6  c7  c8  c9  c10 c11 c0
CLK      --__--__--__--__--__--__--__--__--__--__--__--__--__
SAMPLE   --------------________________________________------
TIE      ------------__________________________________------
CMPCLK   ________________--__--__--__--__--__--__--__--______
DONE     ----____________________________________________----
DATA     X===============================================X===
```

SAMPLE, TIE and CMPCLK are internal. TOP_P tracks VIN from the falling edge of c11 to the falling edge of c3 (167 ns), which is the sampling instant. TOP_N is let go from VREF half a cycle earlier, and the N array takes its first step at the sampling instant. The comparator decides in the first half of c4 to c11 and the logic reads it and switches one bottom plate at each falling edge. DATA takes the code at the next rising edge of c0, and DONE is high for that cycle.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Conversion time | | 12 | | CLK cycles |
| Sampling rate | | 2 | | MS/s |
| Tracking time | | 167 | | ns |
| Tracking time of the first frame after EN rises | | 145 | | ns |
| Latency, sampling instant to DONE rising | | 8.5 | | CLK cycles |
| EN rising to the first frame | | 2 | | CLK rising edges |

The rows above are the frame of `rtl/trova_sar.sv`. The logic bench (row logic_bench, RTL in Icarus) checks the tracking windows of the first and later frames, the TIE, CMPCLK, DAC and DATA edges and the N array's first step at the sampling instant in every frame it runs.

After EN rises the logic leaves reset at the second rising edge of CLK and starts a frame, and the first DONE carries the code of that frame. When EN falls the logic is cleared at once: DATA and DONE go low, and a frame that EN cuts is never reported. The logic is cleared only while EN is low, so EN must be low while VDD ramps up. After a power-up with EN high, the reset synchroniser and the six-bit Johnson frame counter keep whatever state their flip-flops took, and the counter, a twisted ring without correction, never reaches its 12-state frame from any of its 52 other states, so DONE and DATA are wrong until EN has been low (from the structure of `rtl/trova_sar.sv`; the reset test of the logic bench starts with EN low).

## Analog input

VIN is sampled on TOP_P, which the source charges through the sampling gate while SAMPLE is high (167 ns in every frame, 145 ns in the first after EN rises). The source sees the plate's capacitance, 10.15 to 10.23 pF over the input range at tt (model bench, AC of the tracking network, schematic, `make linearity` on commit 331542f), with a time constant of 11.7 ns near ground, 12.9 ns at 0.9 V and 16.7 ns near 1.15 V through 1 kOhm at tt (the same runs). At the start of each window TOP_P still holds the previous sample, so the source takes up the charge of the difference, about 10.2 pC for each volt that VIN moved since the last sampling instant (18.4 pC for a step across the range at 1.8 V), plus the gate's own channel charge of at most about 0.2 pC (28 um x 3.2 fC/um of NMOS and 21 um x 4.7 fC/um of PMOS at tt, `make gate_devices` on commit 0b733e4, schematic devices). A source of up to 1 kOhm settles it within the window: TOP_P ends within 0.194 LSB of the source after a step from either rail at ss_cold, the slowest corner (row tracking, schematic with the extracted comparator, CI run of commit 597dd46).

| Parameter | Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|---|
| Input range | | 0 | | VREF | V |
| Sampling capacitance | tracking, tt | | 10.2 | | pF |
| Charge taken at the start of tracking | per volt of input change since the last sample | | 10.2 | | pC/V |
| Source resistance | levels and ends rows hold from 1 Ohm, 300 Ohm and 1 kOhm (`make crossings` on commit 271c982, schematic), rails rows from 1 Ohm and 1 kOhm (adc_rails, CI run of commit 597dd46) | 0.001 | | 1 | kOhm |
| Input change during a conversion | from 5 ns after the sampling instant, to any voltage from 0 V to VREF itself, levels, ends and rails rows hold | 0 | | VREF | V |

The input may move anywhere in its range from 5 ns after the sampling instant, as a multiplexed monitor moves it, up to 0 V or VREF itself, and every conversion row holds with it (adc_levels, adc_ends, adc_rails). At 110 C the gate's off PMOS leaks toward a pin at VREF, about 0.8 uA into a held plate near ground at ff_hot, and an always-off replica of it leaks the same into TOP_N, so both plates move together. With the pin stepped to 0 V or VREF after every sampling instant the eight levels read within 0.84 LSB at ff_hot from 1 Ohm and from 1 kOhm, and the first conversion after EN within 0.62 LSB (adc_rails, schematic with the extracted comparator, CI run of commit 597dd46). The inputs a quarter LSB inside codes 0 to 2 and 253 to 255 read within 0.75 LSB at ff_hot from 1 Ohm and from 1 kOhm with the pin stepped to the rail farther from each (adc_ends with its steps moved from 0.98 and 0.02 VREF to the rails, `signoff sim` on a scratch copy of commit 8356ae3, not kept, schematic with the extracted comparator). Off the rail the two leakages part a little: with the pin at 0.98 VREF, TOP_P - TOP_N drifts by -0.35 LSB at ff_hot before the last decision (sw_hold, the same run), against a design limit of 0.1 LSB (doc/failures.rst). Under mismatch the cancelled leakage has a sigma of 101 nA at ff_hot, about 0.46 LSB over the hold, with the pin at VREF (100 fixed-seed samples, `make gate_leakage` on commit 9a2477f, schematic devices). While the plates track, the replica also draws about 0.6 uA from TOP_N, tied to VREF, into a pin below it at ff_hot, which a 1 kOhm source turns into 0.08 LSB of tracking error. The gate's own charge sets the error band of a still input: at tt the lowest codes read up to 0.79 LSB low (the NMOS's charge from a 1 kOhm source) and the highest up to 0.77 LSB high (the PMOS's charge), and at ff_hot 0.85 LSB low and 1.18 LSB high (sw_hold, the same run). A stiff source takes back most of the NMOS's charge, so the low end reads higher from it: with 1 Ohm in place of 1 kOhm the inputs at 0.25 and 2.25 LSB read one code higher at ff_hot (1.25 LSB, adc_ends, `make crossings` on commit 271c982, schematic with the extracted comparator), and every levels and ends row still holds from 1 Ohm to 1 kOhm.

## Reference

VREF is the supply itself, fed through its own source impedance. The benches feed VDD and VREF from one ideal source through 10 Ohm each, and VREF supplies the bottom plates and the TOP_N reset, so its largest draw is the N array's first step at the sampling instant, when the other 127 units of that array take VREF/2 (about 4.5 pC at 1.8 V with the 39.6 fF unit of the model bench at tt, schematic, `make linearity` on commit 331542f). Both top plates hold their charge against VREF from the sampling instant, so a change of VREF during a conversion moves threshold T by d (T - 128)/256 (the never-switched P capacitor sits on VSS, so no threshold follows VREF at mid-scale). A step 5 mV lower from 5 ns after the sampling instant to the next window moves the decisions of levels 0 and 7 by 0.345 LSB (vref_step at tt, schematic with the extracted comparator, CI run of commit 597dd46; design limit 0.5 LSB), so a reference source should hold VREF within a few mV over a conversion. A change between conversions is ratiometric and moves no code.

## Power

The supply current over two frames at tt shows the comparator's evaluation in each decision cycle and the bottom plates' charge drawn from VREF at each step, with the largest step at the sampling instant.

![Supply current](supply_current.png)

## Transfer characteristics

The eight levels on transistors at each corner:

![Code error of the eight levels](levels_error.png)

The model's static linearity and spectrum, from `make linearity` (model, parameterised at each corner by the model bench; see doc/linearity.rst):

![Model DNL and INL](model_linearity.png)

![Model spectrum](model_spectrum.png)

The model's SNDR against input frequency at each corner, with TOP_P tracking the source through 1 kOhm and the sampling gate (model, `make linearity`; the figures are in doc/linearity.rst):

![Model SNDR against input frequency](model_sndr_frequency.png)

| SNDR, -0.5 dBFS, 2 MS/s | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| 10 kHz input | 48.5 | 48.8 | 47.5 | dB |
| 100 kHz input | 48.2 | 46.6 | 47.4 | dB |
| 0.95 MHz input (row model_sndr, stretch, at least 46) | 39.5 | 32.4 | 42.3 | dB |
| Highest input frequency for 46 dB | 293 | 113 | 348 | kHz |

These are the model's (`make linearity` on the model bench runs of the CI run of commit 597dd46), with its tracking state and the comparator's estimated noise. TOP_P's time constant through 1 kOhm peaks where neither device of the gate has much overdrive (16.7 ns near 1.15 V at tt, 29.3 ns near 0.94 V at ss_cold, against 11.7 and 13.8 ns near ground), so a fast sine is sampled with a lag that depends on where it is, and the second harmonic sets the SNDR above about 300 kHz. The gate was sized for its injection and hold leakage within the conversion rows, and a flatter on-resistance would cost both (doc/failures.rst).

## Comparator

The comparator's trip point against common mode, nominal at each corner from the model bench (extracted comparator) and the 30 mismatch samples at tt from `make mismatch`:

![Comparator trip point](comparator_trip.png)

## Behavioural model

`model/trova_analog.sv` is a real-number model of the analog core with the logic side's ports (vin and vref as `real`, sample, tie, cmp_clk, p_dn[6:0], n_dn[7:0] in, cmp out). Around `rtl/trova_sar.sv` it converts as the macro does. It keeps each top plate's charge from its sampling instant, solves the plate voltages from their capacitance against voltage, adds the off switches' leakage, and decides on the difference less the comparator's trip point at the moment's common mode, plus Gaussian noise. While SAMPLE is high TOP_P tracks the source through the 1 kOhm source, the gate and the array's own series resistance, with a time constant against voltage from the model bench. Without a parameter file its blocks are ideal. The model bench (`benches/model.py`) writes a parameter file from transistor runs at one corner, and the model is given it with `+trova_analog=FILE`.

## Limits not met

Three design limits of the project's own budget are not met, and stay open in `signoff/pending` with their attempts in `doc/failures.rst`. The first two are out of reach for a plain transmission gate that still tracks a full-scale step within 0.25 LSB in 167 ns at ss_cold, and each row carries its recorded attempts:

| Design limit | Limit | Best figure | Reason |
|---|---|---|---|
| Hold droop of the held top plates, pin stepped to 0.98 or 0.02 VREF | 0.1 LSB | 0.347 LSB at level 0, ff_hot, 1.98 V (sw_hold, schematic, CI run of commit 597dd46) | the replica on TOP_N matches the gate's leakage with the pin at VREF, but its shorter channel leaks 1.2 times as much at 0.98 VREF; one of the gate's own length does not fit TOP_N's capacitance, and a longer gate PMOS cannot track at ss_cold |
| Charge injection of the sampling switches | 0.1 LSB | 0.79 LSB at level 0, tt (sw_hold, schematic, CI run of commit 597dd46) | the NMOS's channel charge that a 1 kOhm source leaves on the plate near ground, and the PMOS's near VDD; a PMOS dummy cancels it but bends the transfer curve |
| Comparator trip-point sigma at 0.45 V | 4 mV | 6.06 mV (extracted; 5.13 mV on the schematic with a larger sub pair) | the LVT sub pair decides alone at 0.45 V, and 4 mV needs about twice the area that the input capacitance allows (doc/comparator.rst) |

The converter's rows hold with both: the conditions under which they do are the input's (source from 1 Ohm to 1 kOhm, VIN free to move anywhere from 0 V to VREF from 5 ns after the sampling instant), given under Analog input. The specification's own limits are all met at every corner they name. Its one stretch line, the model's SNDR of at least 46 dB for a 0.95 MHz sine, is not met with the model's tracking state: 39.5, 32.4 and 42.3 dB at tt, ss_cold and ff_hot (model, `make linearity` on the model bench runs of the CI run of commit 597dd46), and 46 dB holds up to 293, 113 and 348 kHz of input.
