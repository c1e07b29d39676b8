#!/usr/bin/env python3
"""Comparator trip point and decisions across the input common mode."""

import os
import subprocess
import sys

import cmpmeasure
from adcmeasure import read_wrdata

PERIOD = 1 / 24e6
EVALUATE = 20.8e-9
SLOT = 4 * PERIOD
FIRST_EDGE = 5e-9
STEP = 50e-12

# The search points sit half a step off the 0.1 mV grid, so the nominal circuit
# is never run at exactly zero input, where it would stay metastable.
RESOLUTION = 0.1e-3
HALF_WIDTH = 3.2e-3
WIDEN = 12.8e-3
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
    levels = []
    points = []
    for k, offset in enumerate(SEQUENCE):
        term = f"pulses*order*{abs(offset):g}"
        difference = f"(base + {term})" if offset > 0 else f"(base - {term})"
        levels.append(f".param inp{k} = {{vcm + {difference}/2}} inn{k} = {{vcm - {difference}/2}}")
        if k == 0:
            points.append("0 {NODE0}")
        else:
            change = FIRST_EDGE + (k - 1) * SLOT + EVALUATE + 4e-9
            points.append(f"{change:.6g} {{NODE{k - 1}}} {change + 1e-9:.6g} {{NODE{k}}}")
    wave = " ".join(points)
    levels = "\n".join(levels)
    return f"""* TROVA comparator bench
.include {header}
.include {netlist}

.param vcm=0.9 base=0 pulses=0 order=1
{levels}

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


def search_block(common, vdd):
    """Control lines that find the trip point at one common mode by bisection."""
    half = vdd / 2
    stop = FIRST_EDGE + EVALUATE + 2e-9
    run = f"""  reset
  tran {STEP:.3g} {stop:.6g}
  meas tran qv find v(q) when v(clk)={half:.6g} fall=1"""
    return f"""
* common mode {common}
alterparam vcm = {common}
alterparam pulses = 0
let lo = center - {HALF_WIDTH}
let hi = center + {HALF_WIDTH}
let tries = 0
let high = 1
while high
  alterparam base = $&lo
{run}
  echo "search {common} $&lo $&qv"
  let high = qv gt {half:.6g}
  if high
    let hi = lo
    let lo = lo - {WIDEN}
  end
  destroy all
  let tries = tries + 1
  if tries gt 4
    echo "search_failed {common}"
    quit 1
  end
end
let tries = 0
let low = 1
while low
  alterparam base = $&hi
{run}
  echo "search {common} $&hi $&qv"
  let low = qv lt {half:.6g}
  if low
    let lo = hi
    let hi = hi + {WIDEN}
  end
  destroy all
  let tries = tries + 1
  if tries gt 4
    echo "search_failed {common}"
    quit 1
  end
end
while hi - lo gt {RESOLUTION * 1.0001:.6g}
  let mid = (lo + hi) / 2
  alterparam base = $&mid
{run}
  echo "search {common} $&mid $&qv"
  if qv gt {half:.6g}
    let hi = mid
  else
    let lo = mid
  end
  destroy all
end
let trip = (lo + hi) / 2
let center = lo
"""


def sequence_block(common, sign, path):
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
    errors = [line for line in lines
              if line.lower().startswith("error") or "search_failed" in line]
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
    design = [0.015, 0.02]

    control = ["", ".control", "set wr_vecnames", "set wr_singlescale",
               "save v(clk) v(q)", f"let center = {RESOLUTION / 2}", "let trip = 0"]
    for common in design:
        control.append(search_block(common, vdd))
    files = {}
    for index, common in enumerate(span):
        sign = 1 if index % 2 == 0 else -1
        path = os.path.join(directory, f"sequence_{index:02d}.txt")
        files[common] = (sign, path)
        control.append(search_block(common, vdd))
        control.append(sequence_block(common, sign, path))
    control += [".endc", ".end", ""]

    lines = run_ngspice(directory, "cmp_cm", circuit(header, netlist, vdd) + "\n".join(control))
    searches = cmpmeasure.parse_search(lines, vdd)
    trips = {}
    for common in design + span:
        if round(common, 6) not in searches:
            raise RuntimeError(f"no search at {common} V")
        trips[common] = cmpmeasure.trip_point(searches[round(common, 6)], RESOLUTION)

    wrong = 0
    slowest = 0.0
    unsettled = []
    for common, (sign, path) in files.items():
        data = read_wrdata(path, ["v(clk)", "v(q)"])
        offsets = [sign * offset for offset in SEQUENCE]
        count, settle, late = cmpmeasure.sequence_figures(
            data["time"], data["v(clk)"], data["v(q)"], vdd, offsets, WINDOW, DECIDE)
        wrong += count
        if settle is not None:
            slowest = max(slowest, settle)
        unsettled += [f"{common} V, {offsets[k] * 1e3:+.0f} mV" for k in late]

    print(f"wrong = {wrong}")
    print(f"shift_mv = {cmpmeasure.shift(trips, span[0], span[-1]) * 1e3:.4f}")
    print(f"trip_0p39_mv = {trips[0.39] * 1e3:.4f}")
    print(f"trip_0p52_mv = {trips[0.52] * 1e3:.4f}")
    print(f"trip_15mv_mv = {trips[0.015] * 1e3:.4f}")
    print(f"trip_20mv_mv = {trips[0.02] * 1e3:.4f}")
    if unsettled:
        print("Q never settled at the right level for " + "; ".join(unsettled), file=sys.stderr)
        return 1
    print(f"decide_ns = {slowest * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
