#!/usr/bin/env python3
"""Comparator trip point and decisions across the input common mode."""

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))
import cmpmeasure  # noqa: E402
from adcmeasure import read_wrdata  # noqa: E402

PERIOD = 1 / 24e6
EVALUATE = 20.8e-9
SLOT = 4 * PERIOD
FIRST_EDGE = 5e-9
STEP = 50e-12

RESOLUTION = 0.1e-3
# under half the resolution, so that a moved midpoint stays inside its bracket
REPROBE_FRACTION = 0.25
REPROBE_STEP = RESOLUTION * REPROBE_FRACTION
HALF_WIDTH = 3.2e-3
MAX_HALF_WIDTH = 51.2e-3
WINDOW = 2e-3
DECIDE = 1e-3

# Offsets from the trip point, pulse by pulse. The +-2 mV pair is the window
# check and the +-1 mV pair gives the decision time, each flipping Q.
SEQUENCE = (WINDOW, -WINDOW, DECIDE, -DECIDE)


def common_modes(vdd):
    """Grid from 0.03 V to VDD - 0.03 V: 50 mV steps, 25 mV from 0.4 to 0.9 V."""
    top = round(vdd - 0.03, 4)
    grid = {0.03, top}
    level = 0.03
    while level < top:
        if not 0.4 <= level <= 0.9:
            grid.add(round(level, 4))
        level += 0.05
    grid.update(round(0.4 + 0.025 * k, 4) for k in range(21))
    grid.update((0.39, 0.52))
    return sorted(grid)


def circuit(header, netlist, vdd):
    """Comparator and latch with their sources and loads, shared by both benches."""
    params = []
    points = []
    for k, offset in enumerate(SEQUENCE):
        term = f"pulses*order*{abs(offset):g}"
        difference = f"(base + {term})" if offset > 0 else f"(base - {term})"
        params.append(f".param inp{k} = {{vcm + {difference}/2}} inn{k} = {{vcm - {difference}/2}}")
        if k == 0:
            points.append("0 {NODE0}")
        else:
            change = FIRST_EDGE + (k - 1) * SLOT + EVALUATE + 4e-9
            points.append(f"{change:.6g} {{NODE{k - 1}}} {change + 1e-9:.6g} {{NODE{k}}}")
    wave = " ".join(points)
    params = "\n".join(params)
    return f"""* TROVA comparator bench
.include {header}
.include {netlist}

.param vcm=0.9 base=0 pulses=0 order=1
{params}

* supply through 10 Ohm
vsupply supply 0 {vdd}
rvdd supply vdd 10

* array and source impedance on each input
vinp inpsrc 0 pwl({wave.replace('NODE', 'inp')})
vinn innsrc 0 pwl({wave.replace('NODE', 'inn')})
rinp inpsrc inp 1k
rinn innsrc inn 1k
cinp inp 0 10p
cinn inn 0 10p

* CMPCLK as the always-on clamp drives it
vclock clocksrc 0 pulse(0 {vdd} {FIRST_EDGE:.6g} 0.5n 0.5n {EVALUATE - 0.5e-9:.6g} {SLOT:.6g})
rclock clocksrc clockin 50
xclock clockin vdd 0 0 vdd vdd clk sky130_fd_sc_hd__and2_0
cwclk clk 0 5f

xcmp inp inn clk outp outn vdd 0 trova_comparator
xlatch outp outn q vdd 0 trova_srlatch

* logic input and wire on CMP
xload q 0 0 vdd vdd qb sky130_fd_sc_hd__inv_1
cwq q 0 10f
"""


# Vectors that the search keeps across runs. They must exist before the first
# tran, or `let` puts them in that run's plot and `destroy all` loses them.
SEARCH_VECTORS = [f"let {name} = 0" for name in ("trip", "width", "lo", "hi", "mid", "dlo", "dhi", "dmid")]


def search_block(common, vdd, resolution=RESOLUTION):
    """Control lines that find the trip point at one common mode by bisection.

    The bracket doubles until its ends decide differently, whichever way round,
    so that a comparator with inverted polarity still gets a trip point and its
    wrong decisions are counted rather than stopping the run.

    A probe that lands almost exactly on the trip point can leave the latch
    metastable at the clock edge. Such a probe echoes `unresolved`, moves up by
    a quarter of the resolution and runs again, and the search goes on from the
    moved value. The step is under half the resolution, so a moved midpoint
    stays inside its bracket; a re-probe that is still unresolved is echoed as
    it is and fails the parse.
    """
    half = vdd / 2
    step = resolution * REPROBE_FRACTION
    stop = FIRST_EDGE + EVALUATE + 2e-9

    def probe(value, indent):
        lines = [f"alterparam base = $&{value}",
                 "reset",
                 f"tran {STEP:.3g} {stop:.6g}",
                 f"meas tran qv find v(q) when v(clk)={half:.6g} fall=1"]
        return "\n".join(indent + line for line in lines)

    def run(value, decision):
        return f"""{probe(value, "  ")}
  if qv gt {0.1 * vdd:.6g} and qv lt {0.9 * vdd:.6g}
    echo "unresolved {common} $&{value} $&qv"
    destroy all
    let {value} = {value} + {step:.6g}
{probe(value, "    ")}
  end
  echo "search {common} $&{value} $&qv"
  let {decision} = qv gt {half:.6g}
  destroy all"""

    return f"""
* common mode {common}
alterparam vcm = {common}
alterparam pulses = 0
let width = {HALF_WIDTH}
let lo = center - width
let hi = center + width
{run("lo", "dlo")}
{run("hi", "dhi")}
while dlo eq dhi and width lt {MAX_HALF_WIDTH * 0.999:.6g}
  let width = 2 * width
  let lo = center - width
  let hi = center + width
{run("lo", "dlo")}
{run("hi", "dhi")}
end
if dlo eq dhi
  let trip = center
else
  while hi - lo gt {resolution * 1.0001:.6g}
    let mid = (lo + hi) / 2
{run("mid", "dmid")}
    if dmid eq dlo
      let lo = mid
    else
      let hi = mid
    end
  end
  let trip = (lo + hi) / 2
  let center = lo
end
"""


def trip_deck(header, netlist, vdd, commons, resolution=RESOLUTION):
    """The comparator's trip point at each common mode, by bisection to resolution."""
    control = ["", ".control", "set wr_vecnames", "set wr_singlescale", "save v(clk) v(q)",
               f"let center = {resolution / 2}"] + SEARCH_VECTORS
    for common in commons:
        control.append(search_block(common, vdd, resolution))
    control += [".endc", ".end", ""]
    return circuit(header, netlist, vdd) + "\n".join(control)


def sequence_block(sign, path):
    """Control lines that run the pulse sequence about the trip point just found."""
    stop = FIRST_EDGE + (len(SEQUENCE) - 1) * SLOT + EVALUATE + 3e-9
    return f"""alterparam base = $&trip
alterparam pulses = 1
alterparam order = {sign}
reset
tran {STEP:.3g} {stop:.6g}
wrdata {path} v(clk) v(q)
destroy all
"""


def run_ngspice(directory, name, text):
    """Write the deck, run ngspice in batch and return its output lines."""
    deck = os.path.join(directory, name + ".sp")
    log = os.path.join(directory, name + ".log")
    with open(deck, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", deck], cwd=directory,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(log, "w") as handle:
        handle.write(result.stdout)
    lines = result.stdout.splitlines()
    errors = [line for line in lines if line.lower().startswith("error")]
    if result.returncode != 0 or errors:
        detail = "; ".join(errors[:5]) or f"exit status {result.returncode}"
        raise RuntimeError(f"ngspice failed in {log}: {detail}")
    return lines


def environment():
    """Header, netlist, run folder and supply that signoff hands over."""
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        directory = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise RuntimeError(f"{missing} is not set; run this bench through signoff") from None
    return header, netlist, directory, vdd


def main():
    header, netlist, directory, vdd = environment()
    span = common_modes(vdd)
    below_span = [0.015, 0.02]

    # Start half a step off the 0.1 mV grid, so that the nominal circuit is never
    # run at exactly zero input, where it would stay metastable.
    control = ["", ".control", "set wr_vecnames", "set wr_singlescale",
               "save v(clk) v(q)", f"let center = {RESOLUTION / 2}"] + SEARCH_VECTORS
    for common in below_span:
        control.append(search_block(common, vdd))
    files = {}
    for index, common in enumerate(span):
        sign = 1 if index % 2 == 0 else -1
        path = os.path.join(directory, f"sequence_{index:02d}.txt")
        files[common] = (sign, path)
        control.append(search_block(common, vdd))
        control.append(sequence_block(sign, path))
    control += [".endc", ".end", ""]

    lines = run_ngspice(directory, "cmp_cm", circuit(header, netlist, vdd) + "\n".join(control))
    searches = cmpmeasure.parse_search(lines, vdd)
    trips = {}
    missing = []
    for common in below_span + span:
        if round(common, 6) not in searches:
            raise RuntimeError(f"no search at {common} V")
        try:
            trips[common] = cmpmeasure.trip_point(searches[round(common, 6)], RESOLUTION)
        except ValueError as error:
            missing.append(f"{common} V ({error})")

    wrong = 0
    slowest = 0.0
    unsettled = []
    for common, (sign, path) in files.items():
        data = read_wrdata(path, ["v(clk)", "v(q)"])
        offsets = [sign * offset for offset in SEQUENCE]
        count, settle, late = cmpmeasure.sequence_figures(
            data["time"], data["v(clk)"], data["v(q)"], vdd, offsets, WINDOW, DECIDE)
        wrong += count
        slowest = max(slowest, settle)
        unsettled += [f"{common} V at {offsets[k] * 1e3:+.0f} mV" for k in late]

    # A figure whose trip points are missing is left out, so that its row fails.
    print(f"wrong = {wrong}")
    if all(common in trips for common in span):
        print(f"shift_mv = {cmpmeasure.shift(trips, span[0], span[-1]) * 1e3:.4f}")
    for name, common in (("0p39", 0.39), ("0p52", 0.52), ("15mv", 0.015), ("20mv", 0.02)):
        if common in trips:
            print(f"trip_{name}_mv = {trips[common] * 1e3:.4f}")
    print(f"decide_ns = {slowest * 1e9:.4f}")
    if missing:
        print("no trip point at " + "; ".join(missing), file=sys.stderr)
    if unsettled:
        print("decide_ns counts the whole pulse where Q never settled at the right level: "
              + "; ".join(unsettled), file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
