#!/usr/bin/env python3
"""Model bench: block runs at this corner, the eight levels on transistors, then the model in Icarus."""

import concurrent.futures
import math
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))
import cmp_cm  # noqa: E402
import cmp_noise  # noqa: E402
import cmpmeasure  # noqa: E402
import levels  # noqa: E402
import modelmeasure  # noqa: E402
from adcmeasure import check_cosim_log, codes_at_done, read_wrdata  # noqa: E402

ROOT = Path.cwd()
NOISE_COMMON_MODES = (0.015, 0.03, 0.2, 0.39, 0.6, 0.9)
SINE_CYCLES = 1949
SINE_COUNT = 4096
NOISE_SEED = 7

# sampling run: the tie opens at c3 rising, the gate and the N array's first
# step at c3 falling; the plates are read 15 ns after each is let go
T_START = 10e-9
T_TRACK = 166.7e-9
T_TIE = T_START + T_TRACK - 20.8e-9
T_SAMPLE = T_START + T_TRACK
T_HELD = 15e-9

# capacitance of the held plates at 19 voltages, and their leakage on a 25 mV
# grid of plate voltage, at pin voltages that close in on the rails where the
# gate's leakage changes fastest
GRID_STEP = 0.025
CAP_POINTS = 19
PIN_STEPS = 16
PIN_EDGES = (0.025, 0.05)
# TOP_N follows the pin only through the gate's replica, which leaks into it from a
# pin near VDD and out of it, while it floats at VREF, toward any pin well below, so
# its table closes in on VDD and has one point below
N_PIN_EDGES = (0.05, 0.1, 0.2, 0.4)

# tracking network: the source's resistance as in every converter bench, and
# one AC point a source voltage, near the plate's own pole
R_SOURCE = 1000.0
TRACK_POINTS = 37
TRACK_HZ = 10e6


def pin_voltages(vdd, side="p"):
    if side == "n":
        return sorted({0.0, round(vdd, 6)} | {round(vdd - edge, 6) for edge in N_PIN_EDGES})
    pins = {round(vdd * k / PIN_STEPS, 6) for k in range(PIN_STEPS + 1)}
    pins.update(PIN_EDGES)
    pins.update(round(vdd - edge, 6) for edge in PIN_EDGES)
    return sorted(pins)


def expand(deck, cosim):
    """A signoff deck with its $ROOT includes written out and the logic image linked."""
    lines = []
    for line in (ROOT / deck).read_text().splitlines()[1:]:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith("$ROOT/"):
            text = (ROOT / words[1][len("$ROOT/"):]).read_text()
            lines.append(text.replace("$ROOT/build/logic/trova_sar_cosim.vvp", cosim))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines) + "\n"


def sampling_deck(header, netlist, vdd, level):
    """TOP_P starts on the level and is let go; TOP_N is let go from VREF.

    The plate starts settled, so the error is the gate's own at the instant it
    opens; the model's tracking state carries the lag behind the source.
    """
    frac = modelmeasure.level_vin(level, vdd) / vdd
    return f"""* TROVA model bench, sampling gate at level {level}
.include {header}
.include {netlist}
.include {ROOT}/spice/trova_core.spice
.include {ROOT}/spice/trova_aon.spice

vsupply supply 0 {vdd}
rvdd supply vdd 10
rvref supply vref 10
vin vinsrc 0 {frac * vdd:.6g}
rin vinsrc vin 1k

* two clock edges release the logic reset, then CLK rests low
vclk clksrc 0 pwl(0 0 1n 0 1.2n {vdd} 2n {vdd} 2.2n 0 3n 0 3.2n {vdd} 4n {vdd} 4.2n 0)
rclk clksrc clk 50
ven en 0 {vdd}

* logic-side controls through kit buffers on the switched supply
vtie tiesrc 0 pwl(0 {vdd} {T_TIE:.6g} {vdd} {T_TIE + 0.2e-9:.6g} 0)
vsample samplesrc 0 pwl(0 0 {T_START:.6g} 0 {T_START + 0.2e-9:.6g} {vdd} {T_SAMPLE:.6g} {vdd} {T_SAMPLE + 0.2e-9:.6g} 0)
vn7 n7src 0 pwl(0 0 {T_SAMPLE:.6g} 0 {T_SAMPLE + 0.2e-9:.6g} {vdd})
xbtie tiesrc 0 0 vsw vsw ltie sky130_fd_sc_hd__buf_2
xbsample samplesrc 0 0 vsw vsw lsample sky130_fd_sc_hd__buf_2
xbn7 n7src 0 0 vsw vsw lndn7 sky130_fd_sc_hd__buf_2

* converter core, comparator held in reset, TOP_P on the level
xcore vin vref vdd 0 clk en data7 data6 data5 data4 data3 data2 data1 data0 done
+ vsw lclk lrst_n lcmp lsample ltie 0 0 0 0 0 0 0 0
+ lndn7 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 trova_core
.ic v(xcore.topp)={frac * vdd:.6g}

.control
save v(xcore.topp) v(xcore.topn) v(vref)
tran 0.1n {T_SAMPLE + T_HELD + 1e-9:.6g}
meas tran vref_tie find v(vref) at={T_TIE - 2e-9:.6g}
meas tran vp_held find v(xcore.topp) at={T_SAMPLE + T_HELD:.6g}
meas tran vn_held find v(xcore.topn) at={T_TIE + T_HELD:.6g}
let err_p = vp_held - {frac * vdd:.6g}
let err_n = vn_held - vref_tie
echo "vin_level{level} = {frac * vdd:.6g}"
echo "err_p_level{level} = $&err_p"
echo "err_n_level{level} = $&err_n"
.endc
.end
"""


def tracking_deck(header, netlist, vdd):
    """TOP_P tracking the source through R_SOURCE and the gate, at TRACK_POINTS source voltages.

    Each point is an operating point with SAMPLE and TIE high and every bottom
    plate on VREF, then one AC point of a source of 1.
    """
    latch = {"a_1108_47#": vdd, "a_1283_21#": 0, "a_543_47#": 0, "a_761_289#": vdd}
    nodesets = " ".join(f"v(xcore.xaon.{flop}.{node})={volts}" for flop in ("xsync1", "xsync2")
                        for node, volts in latch.items())
    nodesets += f" v(xcore.xaon.sync)={vdd} v(lrst_n)={vdd}"
    return f"""* TROVA model bench, tracking network
.include {header}
.include {netlist}
.include {ROOT}/spice/trova_core.spice
.include {ROOT}/spice/trova_aon.spice

vvdd vdd 0 {vdd}
vvref vref 0 {vdd}
vin vinsrc 0 0 ac 1
rin vinsrc vin {R_SOURCE:g}
ven en 0 {vdd}
vclk clk 0 0

* SAMPLE and TIE high through kit buffers on the switched supply
vsample samplesrc 0 {vdd}
vtie tiesrc 0 {vdd}
xbsample samplesrc 0 0 vsw vsw lsample sky130_fd_sc_hd__buf_2
xbtie tiesrc 0 0 vsw vsw ltie sky130_fd_sc_hd__buf_2

* converter core, comparator held in reset
xcore vin vref vdd 0 clk en data7 data6 data5 data4 data3 data2 data1 data0 done
+ vsw lclk lrst_n lcmp lsample ltie 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 trova_core

* The reset synchroniser's flops can rest in either state in an operating point.
* Their latch nodes and outputs start as two clock edges leave them, so that LRST_N
* is high; with the latch nodes alone one point of 37 at tt settled with it low.
.nodeset {nodesets}

.control
let k = 0
while k le {TRACK_POINTS - 1}
  let v = {vdd}*k/{TRACK_POINTS - 1}
  alter vin dc = $&v
  op
  let sample = v(xcore.sample)
  echo "sample $&v $&sample"
  setplot const
  ac lin 1 {TRACK_HZ:g} {TRACK_HZ:g}
  let pin_re = real(v(vin))
  let pin_im = imag(v(vin))
  let top_re = real(v(xcore.topp))
  let top_im = imag(v(xcore.topp))
  echo "tracking $&v $&pin_re $&pin_im $&top_re $&top_im"
  let k = k + 1
end
.endc
.end
"""


def unit_capacitor(netlist):
    """The first capacitor of trova_cdac in the cell netlist, as an instance line for the unit."""
    inside = False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "trova_cdac"]:
            inside = True
        elif inside and words and words[0].lower() == ".ends":
            break
        elif inside and len(words) > 3 and "cap_mim" in words[3]:
            return "xunit unit 0 " + " ".join(words[3:])
    raise RuntimeError(f"no MIM capacitor of trova_cdac in {netlist}")


def plates_deck(header, netlist, vdd):
    """Capacitance of each held plate against voltage, then the leakage into it.

    The leakage of each plate (the gate into TOP_P, its replica and the tie into
    TOP_N) is a set of single sweeps, one for each pin voltage, because a nested
    sweep under the kit's HSPICE compatibility takes minutes.

    EN low holds the core as it is between the sampling instants: gate and
    tie off, comparator in reset, every bottom plate on VREF. Each plate is
    driven through its own source, which reads the plate's charge (AC) and the
    current leaking into it (DC).
    """
    top = GRID_STEP * math.ceil(vdd / GRID_STEP - 1e-9)
    lines = []
    for side, source in (("p", "vtopp"), ("n", "vtopn")):
        other = "vtopn" if source == "vtopp" else "vtopp"
        lines += [f"alter {source} acmag = 1", f"alter {other} acmag = 0", "let k = 0",
                  f"while k le {CAP_POINTS - 1}", f"  let v = {vdd}*k/{CAP_POINTS - 1}",
                  f"  alter {source} dc = $&v"]
        if side == "p":
            lines.append("  alter vin dc = $&v")
        lines += ["  ac lin 1 1meg 1meg", f"  let c = -imag(i({source}))/(2*pi*1meg)",
                  f'  echo "capacitance {side} $&v $&c"', "  let k = k + 1", "end"]
    lines += ["ac lin 1 1meg 1meg", "let c = -imag(i(vunit))/(2*pi*1meg)", 'echo "capacitance unit 0 $&c"',
              f"alter vtopn dc = {vdd / 2}"]
    for side in ("p", "n"):
        for index, pin in enumerate(pin_voltages(vdd, side)):
            lines += [f"alter vin dc = {pin}", f"dc vtop{side} 0 {top:.6g} {GRID_STEP}",
                      f"wrdata leak_{side}_{index:02d}.txt i(vtop{side})"]
    control = "\n".join(lines)
    return f"""* TROVA model bench, held plates
.include {header}
.include {netlist}
.include {ROOT}/spice/trova_core.spice
.include {ROOT}/spice/trova_aon.spice

vvdd vdd 0 {vdd}
vvref vref 0 {vdd}
vin vin 0 0
ven en 0 0
vclk clk 0 0
xcore vin vref vdd 0 clk en data7 data6 data5 data4 data3 data2 data1 data0 done
+ vsw lclk lrst_n lcmp 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 trova_core
vtopp xcore.topp 0 0 ac 1
vtopn xcore.topn 0 {vdd} ac 0
{unit_capacitor(netlist)}
vunit unit 0 0 ac 1

.control
set wr_vecnames
{control}
.endc
.end
"""


def levels_deck(header, netlist):
    text = expand("benches/adc_levels.sp", "./cosim.vvp")
    return f"* TROVA model bench, eight levels on transistors\n.include {header}\n.include {netlist}\n" + text


def main():
    header, netlist, directory, vdd = cmp_cm.environment()
    started = time.monotonic()
    os.chdir(directory)
    cosim = Path(directory) / "cosim.vvp"
    if cosim.is_symlink() or cosim.exists():
        cosim.unlink()
    cosim.symlink_to(ROOT / "build/logic/trova_sar_cosim.vvp")

    # the eight levels, the longest run, beside the block runs one after another:
    # two ngspice processes of one thread each, one more than sign-off counts for a bench
    commons = modelmeasure.trip_common_modes(vdd)
    order = modelmeasure.LEVEL_ORDER
    blocks = {"trips": cmp_cm.trip_deck(header, netlist, vdd, commons),
              "plates": plates_deck(header, netlist, vdd),
              "tracking": tracking_deck(header, netlist, vdd)}
    for level in range(8):
        blocks[f"sampling_{level}"] = sampling_deck(header, netlist, vdd, level)
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        levels_run = pool.submit(cmp_cm.run_ngspice, directory, "levels", levels_deck(header, netlist))
        noise = {common: cmp_noise.noise_sigma(header, netlist, directory, vdd, common)["sigma_v"]
                 for common in NOISE_COMMON_MODES}
        outputs = {name: cmp_cm.run_ngspice(directory, name, text) for name, text in blocks.items()}
        levels_run.result()  # the codes are read from levels.txt; this waits, and raises if ngspice failed

    # comparator trip point against common mode, and its noise
    searches = cmpmeasure.parse_search(outputs["trips"], vdd)
    trips = {}
    for common in commons:
        if round(common, 6) not in searches:
            raise RuntimeError(f"no trip search at {common} V")
        trips[common] = cmpmeasure.trip_point(searches[round(common, 6)], cmp_cm.RESOLUTION)
        print(f"trip at {common:.3f} V: {trips[common] * 1e3:+.2f} mV", file=sys.stderr)
    print(f"noise estimate: {cmp_noise.METHOD}", file=sys.stderr)
    for common in NOISE_COMMON_MODES:
        print(f"noise at {common:.3f} V: {noise[common] * 1e6:.0f} uV rms", file=sys.stderr)

    # sampling gate, tracking network, and the held plates' capacitance and leakage
    sampling = modelmeasure.parse_sampling(sum((outputs[f"sampling_{level}"] for level in range(8)), []))
    tracking = modelmeasure.gate_and_plate(modelmeasure.parse_tracking(outputs["tracking"], TRACK_POINTS, vdd),
                                           TRACK_HZ, R_SOURCE)
    for volts, gate, plate, farads in tracking[::6]:
        print(f"tracking at {volts:.2f} V: gate {gate:.0f} Ohm, plate {plate:.0f} Ohm and {farads * 1e12:.2f} pF, "
              f"tau {(R_SOURCE + gate + plate) * farads * 1e9:.1f} ns with {R_SOURCE:.0f} Ohm", file=sys.stderr)
    capacitance = modelmeasure.parse_capacitance(outputs["plates"], CAP_POINTS)
    unit = capacitance["unit"][0][1]
    points = round(math.ceil(vdd / GRID_STEP - 1e-9)) + 1
    leak = {side: [(pin, modelmeasure.read_sweep(Path(directory) / f"leak_{side}_{index:02d}.txt", f"i(vtop{side})",
                                                 GRID_STEP, points)[0])
                   for index, pin in enumerate(pin_voltages(vdd, side))]
            for side in ("p", "n")}
    p_fixed = modelmeasure.never_switched_units(ROOT / "build/xschem/trova_cdacp.spice")
    middle = CAP_POINTS // 2
    print(f"unit {unit * 1e15:.2f} fF; P array's never-switched capacitor {p_fixed} u; fixed parts at VDD/2: "
          f"P {capacitance['p'][middle][1] / unit - 127 - p_fixed:+.2f} u, "
          f"N {capacitance['n'][middle][1] / unit - 255:+.2f} u", file=sys.stderr)
    parameters = Path(directory) / "trova_analog.txt"
    parameters.write_text(modelmeasure.parameter_text(unit, capacitance, GRID_STEP, leak["p"], leak["n"],
                                                      sampling, trips, noise, NOISE_SEED, p_fixed,
                                                      R_SOURCE, tracking))
    quiet = Path(directory) / "trova_analog_quiet.txt"
    quiet.write_text(modelmeasure.parameter_text(unit, capacitance, GRID_STEP, leak["p"], leak["n"],
                                                 sampling, trips, {}, NOISE_SEED, p_fixed, R_SOURCE, tracking))

    # the eight levels on transistors
    check_cosim_log(Path(directory) / "levels.log")
    table = read_wrdata(Path(directory) / "levels.txt", ["v(done)"] + levels.BITS)
    conversions = codes_at_done(table["time"], table["v(done)"], [table[name] for name in levels.BITS], vdd / 2)
    spice = {level: code for level, (code, _) in levels.evaluate(conversions, vdd).items()}

    # the model on the same inputs, without noise as ngspice's transient has none; then a sine
    image = modelmeasure.build_image(Path(directory) / "tb_trova_model.vvp")
    inputs = [modelmeasure.level_vin(level, vdd) for level in order]
    model = dict(zip(order, modelmeasure.run_model(image, directory, "levels_model", vdd, quiet, inputs=inputs)))
    for level in range(8):
        print(f"level {level}: model {model[level]}, transistors {spice[level]}", file=sys.stderr)
    print(f"code_diff_lsb = {modelmeasure.code_difference(model, spice)}")
    sine = modelmeasure.sine_source(vdd, SINE_COUNT, SINE_CYCLES)
    codes = modelmeasure.run_model(image, directory, "sine_model", vdd, parameters, sine=sine)
    print(f"sndr_db = {modelmeasure.sndr_db(codes, SINE_CYCLES):.2f}")
    print(f"model bench time: {(time.monotonic() - started) / 60:.1f} min", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
