#!/usr/bin/env python3
"""The model's static linearity and its SNDR against input frequency at each corner, and its SNDR over
the comparator mismatch samples."""

import argparse
import concurrent.futures
import json
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))
import modelmeasure  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
STEPS_PER_LSB = 32
SINE_COUNT = 4096
SINE_CYCLES = 1949
SNDR_LINE = 46.0
MODEL_JOBS = 3

# coherent sines of 4096 conversions at 2 MS/s, odd cycle counts: 10.3 kHz,
# 100.1 kHz and 0.95 MHz for the table, and the points between for the plot
FREQUENCY_CYCLES = (21, 205, 411, 819, 1229, 1639, 1949)
TABLE_CYCLES = (21, 205, 1949)
BEGIN = ".. begin linearity"
END = ".. end linearity"


def corner_supply(header):
    """VDD of a run from its header's .param vdd line."""
    match = re.search(r"^\.param vdd=([0-9.eE+-]+)\s*$", Path(header).read_text(), re.MULTILINE)
    if not match:
        raise ValueError(f"{header}: no .param vdd line")
    return float(match.group(1))


def transitions(inputs, codes, lsb):
    """Transition levels T(1)..T(255) of a rising ramp, in LSB: first input whose code reaches k."""
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes)
    if np.any(np.diff(inputs) <= 0):
        raise ValueError("the ramp does not rise")
    levels = []
    for code in range(1, 256):
        reached = np.nonzero(codes >= code)[0]
        if reached.size == 0:
            raise ValueError(f"code {code} never reached")
        levels.append(inputs[reached[0]] / lsb)
    return np.array(levels)


def linearity(levels):
    """DNL of codes 1..254 and INL of codes 1..255 against the end-point line, in LSB."""
    width = np.diff(levels)
    step = (levels[-1] - levels[0]) / (len(levels) - 1)
    dnl = width / step - 1
    line = levels[0] + step * np.arange(len(levels))
    inl = (levels - line) / step
    return dnl, inl


def run_name(target):
    """The make target and the commit it ran on, for the record."""
    commit = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    if commit.returncode != 0:
        raise RuntimeError(f"no commit to name the run by: {commit.stdout.strip()}")
    status = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no"],
                            stdout=subprocess.PIPE, text=True, check=True)
    changed = ", with uncommitted changes" if status.stdout.strip() else ""
    return f"``{target}`` on commit {commit.stdout.strip()}{changed}"


def frequency(cycles):
    return cycles / SINE_COUNT * modelmeasure.CONVERSION_RATE


def holds_to(points, line=SNDR_LINE):
    """Highest input frequency up to which the SNDR stays at or above line.

    points are (hertz, dB) in rising frequency. Between the last point at or
    above the line and the first below it the crossing is interpolated in log
    frequency. None if the lowest point is already below; the highest
    frequency if no point is.
    """
    if not points:
        raise ValueError("no SNDR points")
    if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
        raise ValueError("SNDR points are not in rising frequency")
    if points[0][1] < line:
        return None
    for (f0, s0), (f1, s1) in zip(points, points[1:]):
        if s1 < line:
            share = (s0 - line) / (s0 - s1)
            return math.exp(math.log(f0) + share * (math.log(f1) - math.log(f0)))
    return points[-1][0]


def time_constants(parameters):
    """(volts, tau in s) of TOP_P from a parameter file's source resistance and tracking rows, (R_S + R_gate + R_plate) C."""
    source = None
    rows = []
    for line in parameters.splitlines():
        words = line.split()
        if words[:1] == ["source"] and len(words) == 2:
            source = float(words[1])
        elif words[:1] == ["tracking"]:
            if len(words) != 5:
                raise ValueError(f"cannot read {line!r}")
            volts, gate, plate, farads = (float(word) for word in words[1:])
            rows.append((volts, gate + plate, farads))
    if source is None or len(rows) < 2:
        raise ValueError("the parameter file has no source resistance or tracking table")
    return [(volts, (source + ohms) * farads) for volts, ohms, farads in rows]


def mismatch_trips(path):
    """{common mode: trip in V} of one sample kept by `make mismatch`."""
    trips = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != 2:
            raise ValueError(f"{path}: cannot read {line!r}")
        trips[float(words[0])] = float(words[1]) * 1e-3
    if len(trips) < 2:
        raise ValueError(f"{path}: fewer than two trip points")
    return trips


def with_trips(parameters, trips):
    """A parameter file's text with its trip table replaced."""
    kept = [line for line in parameters.splitlines() if not line.startswith("trip ")]
    kept += [f"trip {common:.6g} {trip:.6g}" for common, trip in sorted(trips.items())]
    return "\n".join(kept) + "\n"


def run_model(image, folder, name, vref, parameters, inputs=None, sine=None):
    (folder / f"{name}_parameters.txt").write_text(parameters)
    return modelmeasure.run_model(image, folder, name, vref, folder / f"{name}_parameters.txt", inputs=inputs,
                                  sine=sine)


def record(results, mismatch, text, name="``make linearity``"):
    """The page's text with the block between its markers rewritten."""
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise ValueError("the page needs one pair of linearity markers")
    rows = ["", f".. list-table:: Model linearity and SNDR at 0.95 MHz (model, {name})", "   :header-rows: 1", "",
            "   * - Corner", "     - VDD (V)", "     - DNL (LSB)", "     - INL (LSB)",
            "     - Missing codes", "     - SNDR (dB)"]
    for corner, result in results.items():
        rows += [f"   * - {corner}", f"     - {result['vdd']:.2f}",
                 f"     - {result['dnl_min']:+.2f} / {result['dnl_max']:+.2f}",
                 f"     - {result['inl_min']:+.2f} / {result['inl_max']:+.2f}",
                 f"     - {result['missing']}", f"     - {result['sndr_db']:.2f}"]
    rows += ["", f".. list-table:: TOP_P's time constant with 1 kOhm, in ns (model bench, {name})",
             "   :header-rows: 1", "", "   * - Source voltage"] + [f"     - {corner}" for corner in results]
    for fraction, label in ((0.0, "0"), (0.25, "VDD/4"), (0.5, "VDD/2"), (0.75, "3 VDD/4"), (1.0, "VDD")):
        rows.append(f"   * - {label}")
        for result in results.values():
            volts, taus = zip(*result["tau"])
            rows.append(f"     - {np.interp(fraction * result['vdd'], volts, taus) * 1e9:.1f}")
    rows.append("   * - Largest")
    for result in results.values():
        volts, tau = max(result["tau"], key=lambda point: point[1])
        rows.append(f"     - {tau * 1e9:.1f} at {volts:.2f} V")
    rows += ["", f".. list-table:: Model SNDR against input frequency, -0.5 dBFS, 4096 conversions ({name})",
             "   :header-rows: 1", "", "   * - Input (kHz)"] + [f"     - {corner} (dB)" for corner in results]
    for cycles in TABLE_CYCLES:
        rows.append(f"   * - {frequency(cycles) / 1e3:.1f}")
        rows += [f"     - {dict(result['frequencies'])[frequency(cycles)]:.2f}" for result in results.values()]
    rows.append("   * - 46 dB held up to (kHz)")
    for result in results.values():
        top = result["holds_to"]
        if top is None:
            rows.append("     - below 46 dB at 10 kHz")
        elif top >= frequency(FREQUENCY_CYCLES[-1]):
            rows.append(f"     - beyond {top / 1e3:.0f}")
        else:
            rows.append(f"     - {top / 1e3:.0f}")
    rows += ["", f"The crossing of 46 dB is interpolated in log frequency between the sines of "
             f"{', '.join(f'{frequency(cycles) / 1e3:.0f}' for cycles in FREQUENCY_CYCLES)} kHz.", ""]
    if mismatch:
        values = np.array(mismatch)
        rows += [f"With the trip tables of the {len(values)} comparator mismatch samples of ``make mismatch`` "
                 f"(typical corner, noise as at tt, 0.95 MHz), the model's SNDR spans {values.min():.2f} to "
                 f"{values.max():.2f} dB, median {np.median(values):.2f} dB.", ""]
    else:
        rows += ["No mismatch trip tables were found, so the SNDR spread over mismatch was not run.", ""]
    head = text[:text.index(BEGIN) + len(BEGIN)]
    tail = text[text.index(END):]
    return head + "\n" + "\n".join(rows) + "\n" + tail


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="folder with one model bench run per corner")
    parser.add_argument("trips", type=Path, help="folder of comparator trip tables from make mismatch")
    parser.add_argument("page", type=Path, help="page whose linearity block is rewritten")
    args = parser.parse_args()

    image = args.runs / "tb_trova_model.vvp"
    try:
        modelmeasure.build_image(image)
    except RuntimeError as error:
        sys.exit(str(error))

    results = {}
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=MODEL_JOBS)
    for corner in CORNERS:
        run = args.runs / corner / "spec" / "model" / corner
        for name in ("trova_analog_quiet.txt", "trova_analog.txt", "header.spice"):
            if not (run / name).is_file():
                sys.exit(f"{run / name} is missing: the model bench did not finish at {corner}")
        vdd = corner_supply(run / "header.spice")
        lsb = vdd / 256
        ramp = np.arange(1, 256 * STEPS_PER_LSB) * lsb / STEPS_PER_LSB
        noisy = (run / "trova_analog.txt").read_text()
        ramp_run = pool.submit(run_model, image, run, "ramp", vdd, (run / "trova_analog_quiet.txt").read_text(),
                               inputs=ramp)
        sines = {cycles: pool.submit(run_model, image, run, f"sine_{cycles}", vdd, noisy,
                                     sine=modelmeasure.sine_source(vdd, SINE_COUNT, cycles))
                 for cycles in FREQUENCY_CYCLES}
        codes = ramp_run.result()
        dnl, inl = linearity(transitions(ramp, codes, lsb))
        points = [(frequency(cycles), modelmeasure.sndr_db(sines[cycles].result(), cycles))
                  for cycles in FREQUENCY_CYCLES]
        results[corner] = {
            "vdd": vdd, "dnl_min": float(dnl.min()), "dnl_max": float(dnl.max()),
            "inl_min": float(inl.min()), "inl_max": float(inl.max()),
            "missing": int(np.sum(np.bincount(codes, minlength=256) == 0)),
            "sndr_db": dict(points)[frequency(SINE_CYCLES)], "frequencies": points, "holds_to": holds_to(points),
            "tau": time_constants(noisy),
            "dnl": dnl.tolist(), "inl": inl.tolist(), "sine_codes": sines[SINE_CYCLES].result(),
        }
        print(f"{corner}: DNL {dnl.min():+.2f}/{dnl.max():+.2f}, INL {inl.min():+.2f}/{inl.max():+.2f} LSB, "
              + ", ".join(f"{hz / 1e3:.0f} kHz {sndr:.2f} dB" for hz, sndr in points))

    run = args.runs / "tt" / "spec" / "model" / "tt"
    base = (run / "trova_analog.txt").read_text()
    vdd = results["tt"]["vdd"]
    samples = sorted(args.trips.glob("sample_*.txt")) if args.trips.is_dir() else []
    sine = modelmeasure.sine_source(vdd, SINE_COUNT, SINE_CYCLES)
    spread = [pool.submit(run_model, image, run, f"mismatch_{sample.stem}", vdd,
                          with_trips(base, mismatch_trips(sample)), sine=sine) for sample in samples]
    mismatch = [modelmeasure.sndr_db(future.result(), SINE_CYCLES) for future in spread]
    pool.shutdown()
    if mismatch:
        print(f"mismatch: SNDR {min(mismatch):.2f} to {max(mismatch):.2f} dB over {len(mismatch)} samples")

    (args.runs / "linearity.json").write_text(json.dumps({"corners": results, "mismatch_sndr_db": mismatch}))
    args.page.write_text(record(results, mismatch, args.page.read_text(), run_name("make linearity")))
    return 0


if __name__ == "__main__":
    sys.exit(main())
