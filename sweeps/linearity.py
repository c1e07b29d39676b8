#!/usr/bin/env python3
"""The model's static linearity at each corner and its SNDR over the comparator mismatch samples."""

import argparse
import json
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
SINE_CYCLES = 1949
SOURCES = [ROOT / "rtl/trova_sar.sv", ROOT / "model/trova_analog.sv", ROOT / "model/tb_trova_model.sv"]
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


def run_model(image, folder, name, inputs, vref, parameters):
    (folder / f"{name}_inputs.txt").write_text("".join(f"{value:.9g}\n" for value in inputs))
    (folder / f"{name}_parameters.txt").write_text(parameters)
    result = subprocess.run(["vvp", "-n", str(Path(image).resolve()), f"+vref={vref:.9g}", f"+inputs={name}_inputs.txt",
                             f"+codes={name}_codes.txt", f"+trova_analog={name}_parameters.txt"],
                            cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0 or "$finish called" not in result.stdout:
        raise RuntimeError(f"model run {name} failed: {result.stdout.strip()[-400:]}")
    return modelmeasure.read_codes(folder / f"{name}_codes.txt", len(inputs))


def record(results, mismatch, text):
    """The page's text with the block between its markers rewritten."""
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise ValueError("the page needs one pair of linearity markers")
    rows = ["", ".. list-table:: Model linearity and SNDR (model, make linearity)", "   :header-rows: 1", "",
            "   * - Corner", "     - VDD (V)", "     - DNL (LSB)", "     - INL (LSB)",
            "     - Missing codes", "     - SNDR (dB)"]
    for corner, result in results.items():
        rows += [f"   * - {corner}", f"     - {result['vdd']:.2f}",
                 f"     - {result['dnl_min']:+.2f} / {result['dnl_max']:+.2f}",
                 f"     - {result['inl_min']:+.2f} / {result['inl_max']:+.2f}",
                 f"     - {result['missing']}", f"     - {result['sndr_db']:.2f}"]
    if mismatch:
        values = np.array(mismatch)
        rows += ["", f"With the trip tables of the {len(values)} comparator mismatch samples of ``make mismatch`` "
                 f"(typical corner, noise as at tt), the model's SNDR spans {values.min():.2f} to "
                 f"{values.max():.2f} dB, median {np.median(values):.2f} dB.", ""]
    else:
        rows += ["", "No mismatch trip tables were found, so the SNDR spread over mismatch was not run.", ""]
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
    build = subprocess.run(["iverilog", "-g2012", "-s", "tb_trova_model", "-o", str(image)] + [str(s) for s in SOURCES],
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if build.returncode != 0:
        sys.exit(f"iverilog failed: {build.stdout}")

    results = {}
    for corner in CORNERS:
        run = args.runs / corner / "spec" / "model" / corner
        for name in ("trova_analog_quiet.txt", "trova_analog.txt", "header.spice"):
            if not (run / name).is_file():
                sys.exit(f"{run / name} is missing: the model bench did not finish at {corner}")
        vdd = corner_supply(run / "header.spice")
        lsb = vdd / 256
        ramp = np.arange(1, 256 * STEPS_PER_LSB) * lsb / STEPS_PER_LSB
        codes = run_model(image, run, "ramp", ramp, vdd, (run / "trova_analog_quiet.txt").read_text())
        dnl, inl = linearity(transitions(ramp, codes, lsb))
        sine = modelmeasure.sine_inputs(vdd, cycles=SINE_CYCLES)
        sine_codes = run_model(image, run, "sine", sine, vdd, (run / "trova_analog.txt").read_text())
        results[corner] = {
            "vdd": vdd, "dnl_min": float(dnl.min()), "dnl_max": float(dnl.max()),
            "inl_min": float(inl.min()), "inl_max": float(inl.max()),
            "missing": int(np.sum(np.bincount(codes, minlength=256) == 0)),
            "sndr_db": modelmeasure.sndr_db(sine_codes, SINE_CYCLES),
            "dnl": dnl.tolist(), "inl": inl.tolist(), "sine_codes": sine_codes,
        }
        print(f"{corner}: DNL {dnl.min():+.2f}/{dnl.max():+.2f}, INL {inl.min():+.2f}/{inl.max():+.2f} LSB, "
              f"SNDR {results[corner]['sndr_db']:.2f} dB")

    mismatch = []
    samples = sorted(args.trips.glob("sample_*.txt")) if args.trips.is_dir() else []
    run = args.runs / "tt" / "spec" / "model" / "tt"
    base = (run / "trova_analog.txt").read_text()
    vdd = results["tt"]["vdd"]
    sine = modelmeasure.sine_inputs(vdd, cycles=SINE_CYCLES)
    for sample in samples:
        parameters = with_trips(base, mismatch_trips(sample))
        codes = run_model(image, run, f"mismatch_{sample.stem}", sine, vdd, parameters)
        mismatch.append(modelmeasure.sndr_db(codes, SINE_CYCLES))
    if mismatch:
        print(f"mismatch: SNDR {min(mismatch):.2f} to {max(mismatch):.2f} dB over {len(mismatch)} samples")

    (args.runs / "linearity.json").write_text(json.dumps({"corners": results, "mismatch_sndr_db": mismatch}))
    args.page.write_text(record(results, mismatch, args.page.read_text()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
