#!/usr/bin/env python3
"""Datasheet plots and results table from a sign-off run of trova.toml, make linearity and make mismatch,
and the picture of the comparator's layout."""

import argparse
import csv
import json
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.ticker  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))
from adcmeasure import read_wrdata  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SIZE = (5.0, 3.2)
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def figures(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def finish(figure, axes, source, path):
    axes.grid(True, alpha=0.3)
    figure.text(0.01, 0.01, source, fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"wrote {path}")


def level_errors(spec, out):
    """Code error of the eight levels at each corner (adc_levels post scripts)."""
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        values = figures(spec / "adc_levels" / corner / "post.log")
        errors = [values[f"err_level{level}"] for level in range(8)]
        axes.plot(range(8), errors, "o-", color=COLOURS[corner], label=corner)
    axes.axhline(1.0, color="k", lw=0.8, ls="--", label="limit at tt")
    axes.axhline(2.0, color="0.5", lw=0.8, ls=":", label="limit at every corner")
    axes.set_xlabel("level k, VIN = (0.02 + 0.96 k/7) VREF")
    axes.set_ylabel("|VIN/LSB - (code + 0.5)| (LSB)")
    axes.legend(fontsize=7)
    finish(figure, axes, "schematic (comparator extracted): adc_levels, signoff run of trova.toml",
           out / "levels_error.png")


def read_table(path, keyword):
    rows = [line.split()[1:] for line in Path(path).read_text().splitlines() if line.startswith(keyword + " ")]
    if not rows:
        raise ValueError(f"{path}: no {keyword} rows")
    return np.array(rows, dtype=float)


def comparator_trip(spec, trips, out):
    """Trip point against common mode: the model bench's nominal tables and the mismatch samples."""
    figure, axes = plt.subplots(figsize=SIZE)
    samples = sorted(trips.glob("sample_*.txt")) if trips.is_dir() else []
    if not samples:
        raise ValueError(f"no trip tables in {trips}: run make mismatch")
    for index, sample in enumerate(samples):
        table = np.loadtxt(sample, comments="#")
        axes.plot(table[:, 0], table[:, 1], color="0.75", lw=0.7,
                  label=f"tt, {len(samples)} mismatch samples" if index == 0 else None)
    for corner in CORNERS:
        table = read_table(spec / "model" / corner / "trova_analog.txt", "trip")
        axes.plot(table[:, 0], table[:, 1] * 1e3, "o-", ms=3, color=COLOURS[corner], label=f"{corner}, nominal")
    axes.set_xlabel("input common mode (V)")
    axes.set_ylabel("trip point INP - INN (mV)")
    axes.legend(fontsize=7)
    finish(figure, axes, "extracted comparator: model bench (signoff run of trova.toml) and make mismatch",
           out / "comparator_trip.png")


def model_linearity(linearity, out):
    """DNL and INL of the model from make linearity's ramp at each corner."""
    record = json.loads((linearity / "linearity.json").read_text())["corners"]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.0, 4.2), sharex=True)
    for corner in CORNERS:
        dnl = np.array(record[corner]["dnl"])
        inl = np.array(record[corner]["inl"])
        upper.plot(np.arange(1, len(dnl) + 1), dnl, lw=0.8, color=COLOURS[corner], label=corner)
        lower.plot(np.arange(1, len(inl) + 1), inl, lw=0.8, color=COLOURS[corner], label=corner)
    upper.set_ylabel("DNL (LSB)")
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    upper.legend(fontsize=7)
    upper.grid(True, alpha=0.3)
    finish(figure, lower, "model: make linearity, ramp of 1/32 LSB steps without noise, end-point INL",
           out / "model_linearity.png")


def model_spectrum(linearity, out):
    """Spectrum of the model's codes for the -0.5 dBFS sine at tt, with noise."""
    record = json.loads((linearity / "linearity.json").read_text())["corners"]["tt"]
    codes = np.array(record["sine_codes"], dtype=float)
    count = codes.size
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    full_scale = (256 / 2) ** 2 * (count / 2) ** 2
    frequency = np.arange(power.size) * 2.0 / count
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(frequency[1:], 10 * np.log10(power[1:] / full_scale + 1e-20), lw=0.6)
    axes.set_ylim(-120, 5)
    axes.set_xlabel("frequency (MHz) at 2 MS/s")
    axes.set_ylabel("power (dBFS)")
    axes.set_title(f"SNDR {record['sndr_db']:.1f} dB, {count} conversions", fontsize=9)
    finish(figure, axes, "model at tt: make linearity, coherent sine at 0.95 MHz, -0.5 dBFS, noise and offset table",
           out / "model_spectrum.png")


def model_sndr_frequency(linearity, out):
    """SNDR of the model against input frequency at each corner, with the 46 dB stretch line."""
    record = json.loads((linearity / "linearity.json").read_text())["corners"]
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        points = np.array(record[corner]["frequencies"])
        top = record[corner]["holds_to"]
        if top is None:
            label = f"{corner}, below 46 dB throughout"
        elif top >= points[-1, 0]:
            label = f"{corner}, 46 dB beyond {points[-1, 0] / 1e3:.0f} kHz"
        else:
            label = f"{corner}, 46 dB up to {top / 1e3:.0f} kHz"
        axes.semilogx(points[:, 0] / 1e3, points[:, 1], "o-", ms=3, color=COLOURS[corner], label=label)
    axes.axhline(46.0, color="k", lw=0.8, ls="--", label="stretch line")
    axes.set_xticks([10, 30, 100, 300, 1000])
    axes.xaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axes.set_xlabel("input frequency (kHz) at 2 MS/s")
    axes.set_ylabel("SNDR (dB)")
    axes.legend(fontsize=7)
    finish(figure, axes, "model: make linearity, -0.5 dBFS through 1 kOhm, tracking, noise and offset tables",
           out / "model_sndr_frequency.png")


def supply_current(spec, out):
    """VDD and VREF currents over two conversions at tt (adc_power)."""
    table = read_wrdata(spec / "adc_power" / "tt" / "power.txt", ["i(vivdd)", "i(vivref)", "v(lsample)"])
    time = table["time"]
    frame = 12 / 24e6
    start = time[-1] - 2 * frame
    keep = time >= start
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot((time[keep] - start) * 1e9, table["i(vivdd)"][keep] * 1e6, lw=0.6, label="VDD")
    axes.plot((time[keep] - start) * 1e9, table["i(vivref)"][keep] * 1e6, lw=0.6, label="VREF")
    axes.set_xlabel("time (ns), two conversion frames")
    axes.set_ylabel("supply current (uA)")
    axes.legend(fontsize=7)
    finish(figure, axes, "schematic, logic as kit gates: adc_power at tt, signoff run of trova.toml",
           out / "supply_current.png")


def layout_picture(gds, out):
    """The comparator's drawn layout, through KLayout's Python module (doc/layout_png.py)."""
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise ValueError("PYTHON_EXE names no Python with the klayout module")
    if not gds.is_file():
        raise ValueError(f"no layout at {gds}: run make layout")
    subprocess.run([python, str(ROOT / "doc/layout_png.py"), str(gds), str(out / "trova_comparator.png")], check=True)
    print(f"wrote {out / 'trova_comparator.png'}")


BEGIN = "<!-- begin results: written by doc/datasheet.py -->"
END = "<!-- end results -->"

# Rows of the datasheet in its order: section, row, parameter, condition and
# the view (the comparator is always its extracted layout)
ROWS = [
    ("Conversion", "levels_typical", "Code error, eight levels",
     "0.02 to 0.98 VREF, 1 kOhm source, the pin moved 5 ns after each sampling instant to the next level "
     "in the order 0, 7, 1, 6, 2, 5, 3, 4, tt", "schematic, extracted comparator, RTL logic"),
    ("Conversion", "levels_corners", "Code error, eight levels",
     "as above, every corner", "schematic, extracted comparator, RTL logic"),
    ("Conversion", "ends_typical", "Code error at the ends of the range",
     "0.25 to 2.25 and 253.75 to 255.75 LSB, pin stepped to 0.98 or 0.02 VREF after sampling, tt",
     "schematic, extracted comparator, RTL logic"),
    ("Conversion", "ends_corners", "Code error at the ends of the range",
     "as above, tt and ff_hot", "schematic, extracted comparator, RTL logic"),
    ("Conversion", "levels_rails", "Code error, eight levels, pin at a rail",
     "pin stepped to 0 V or VREF 5 ns after each sampling instant, the rail opposite each level and the one "
     "nearer it, 1 Ohm and 1 kOhm source", "schematic, extracted comparator, RTL logic"),
    ("Conversion", "first_conversion", "Code error of the first conversion",
     "after EN rises, levels 0 and 7", "schematic, extracted comparator, kit-gate logic"),
    ("Conversion", "first_conversion_rail", "Code error of the first conversion, pin at a rail",
     "after EN rises, level 0 or 7, pin stepped to VREF 5 ns after the sampling instant, 1 Ohm and 1 kOhm source",
     "schematic, extracted comparator, RTL logic"),
    ("Conversion", "model_agreement", "Model against transistors",
     "largest code difference, eight levels", "model and schematic"),
    ("Conversion", "model_sndr", "SNDR (stretch)",
     "model, 0.95 MHz at -0.5 dBFS, 2 MS/s, estimated noise", "model"),
    ("Supply", "supply_current", "Supply current",
     "VDD and VREF together, 2 MS/s", "schematic, extracted comparator, kit-gate logic"),
    ("Supply", "powerdown_current", "Power-down current",
     "EN low, CLK running", "schematic, extracted comparator, kit-gate logic"),
    ("Supply", "header_droop", "Logic supply drop (design limit)",
     "VSW below VDD over whole frames", "schematic, kit-gate logic"),
    ("Comparator", "comparator_window", "Wrong decisions",
     "+-2 mV about the trip point, 0.03 V to VDD - 0.03 V", "extracted"),
    ("Comparator", "comparator_offset_shift", "Trip-point spread over common mode",
     "0.03 V to VDD - 0.03 V, nominal matching", "extracted"),
    ("Comparator", "comparator_offset_sigma", "Offset, sigma",
     "VDD/2, 30 fixed-seed mismatch samples", "extracted"),
    ("Comparator", "comparator_trip_sigma_30mv", "Trip point, sigma (design limit)",
     "30 mV common mode, 30 fixed-seed mismatch samples", "extracted"),
    ("Comparator", "comparator_trip_sigma_200mv", "Trip point, sigma (design limit)",
     "0.2 V common mode, 30 samples", "extracted"),
    ("Comparator", "comparator_trip_sigma_450mv", "Trip point, sigma (design limit)",
     "0.45 V common mode, 30 samples", "extracted"),
    ("Comparator", "comparator_trip_sigma_900mv", "Trip point, sigma (design limit)",
     "VDD/2, 30 samples", "extracted"),
    ("Comparator", "comparator_trip_sigma_1400mv", "Trip point, sigma (printed only)",
     "VDD - 0.4 V, 30 samples; no threshold is decided there", "extracted"),
    ("Comparator", "comparator_trip_sigma_1770mv", "Trip point, sigma (printed only)",
     "VDD - 0.03 V, 30 samples; no threshold is decided there", "extracted"),
    ("Comparator", "comparator_input_cap_inn", "Input capacitance, INN (design limit)",
     "in reset, step from VDD to VDD/2, in array units", "extracted"),
    ("Comparator", "comparator_input_cap_inp", "Input capacitance, INP (design limit)",
     "as above", "extracted"),
    ("Comparator", "comparator_trip_15mv", "Trip point (design limit)",
     "15 mV common mode, nominal", "extracted"),
    ("Comparator", "comparator_trip_20mv", "Trip point (design limit)",
     "20 mV common mode, nominal", "extracted"),
    ("Comparator", "comparator_trip_0p39", "Trip point (design limit)",
     "0.39 V common mode, nominal", "extracted"),
    ("Comparator", "comparator_trip_0p52", "Trip point (design limit)",
     "0.52 V common mode, nominal", "extracted"),
    ("Comparator", "comparator_decision_time", "Decision time (design limit)",
     "CLK rising to CMP settled, 1 mV input", "extracted"),
    ("Sampling", "tracking", "Tracking error (design limit)",
     "TOP_P against the source after a step from either rail, 1 kOhm", "schematic, extracted comparator"),
    ("Sampling", "sampling_injection", "Charge injection (design limit)",
     "differential, levels 0, 3, 4 and 7", "schematic, extracted comparator"),
    ("Sampling", "hold_droop", "Hold droop (design limit)",
     "sampling instant to last decision, pin stepped to 0.98 or 0.02 VREF, levels 0, 3, 4 and 7",
     "schematic, extracted comparator"),
    ("Sampling", "vref_step", "Sensitivity to a VREF step (design limit)",
     "VREF 5 mV lower after the sampling instant, levels 0 and 7", "schematic, extracted comparator, RTL logic"),
    ("Sampling", "top_plate_n", "Fixed part of TOP_N (design limit)",
     "tie, the gate's leakage replica, comparator input, wiring", "schematic, extracted comparator"),
    ("Sampling", "top_plate_p", "Fixed part of TOP_P (design limit)",
     "beside its never-switched capacitor, less 255 units", "schematic, extracted comparator"),
    ("Logic", "logic_bench", "Failed checks",
     "testbench of trova_sar around the model", "RTL in Icarus"),
    ("Logic", "logic_reset", "Unknown outputs after reset",
     "EN low, then 40 cycles; EN cut mid-frame", "RTL in Icarus"),
    ("Logic", "logic_flops", "Flip-flops (design limit)",
     "routed netlist", "routed netlist"),
    ("Logic", "flow_violations", "Routing, antenna and DRC violations",
     "OpenROAD flow, sky130hd", "routed layout"),
    ("Logic", "flow_setup_slack", "Setup slack",
     "worst of slow and fast Liberty, 5 % derate", "routed layout"),
    ("Logic", "flow_hold_slack", "Hold slack",
     "worst of slow and fast Liberty, 5 % derate", "routed layout"),
]


def limits(configurations):
    """{row: (about, min, max, unit, bench, stretch)} of every [[spec]] row."""
    found = {}
    for path in configurations:
        data = tomllib.loads(Path(path).read_text())
        for row in data.get("spec", []):
            found[row["name"]] = (row.get("about", ""), row.get("min"), row.get("max"), row.get("unit", ""),
                                  row["figure"].split(".")[0], row.get("stretch", False))
    return found


def values(path):
    """{row: {where: value}} from a sign-off run's values.csv."""
    found = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            found.setdefault(record["row"], {})[record["where"]] = float(record["value"])
    if not found:
        raise ValueError(f"{path}: no values")
    return found


def number(value):
    return f"{value:.3g}" if abs(value) < 1000 else f"{value:.0f}"


def level_mismatch(folder):
    """({sample: worst error}, samples run) of make mismatch's adc_levels samples.

    Sign-off records no value of a sampled row when one sample fails, so the
    errors are read from each sample's post log, and the count of sample folders
    says how many were run."""
    runs = sorted((folder / "adc_levels/spec/adc_levels").glob("tt_sample_*"))
    if not runs:
        raise ValueError(f"{folder}: no adc_levels mismatch samples")
    errors = {}
    for run in runs:
        found = figures(run / "post.log") if (run / "post.log").is_file() else {}
        if "err_lsb" in found:
            errors[run.name] = found["err_lsb"]
    if not errors:
        raise ValueError(f"{folder}: no adc_levels mismatch sample gave a figure")
    return errors, len(runs)


def mismatch_column(row, mismatch, linearity):
    """The mismatch result of a row, where a mismatch run gives one."""
    if row == "levels_typical" and mismatch:
        found, ran = mismatch
        errors = sorted(found.values())
        within = sum(error <= 1.0 for error in errors)
        failed = f"; {ran - len(errors)} of {ran} samples gave no figure" if ran > len(errors) else ""
        return (f"worst {number(errors[-1])}, {within} of {len(errors)} samples within 1 LSB{failed} "
                "(tt, make mismatch)")
    if row == "model_sndr" and linearity:
        spread = linearity["mismatch_sndr_db"]
        if spread:
            return f"{min(spread):.1f} to {max(spread):.1f} dB over {len(spread)} trip tables (model, make linearity)"
    return ""


def results_table(configurations, run_values, mismatch, linearity, run_name):
    """The datasheet's results block: one line a row, limits first, then each corner."""
    rows = limits(configurations)
    lines = [BEGIN, "",
             f"Min and max are the specification's limits, and typ is the result at tt. Results are from {run_name}. "
             "A blank corner is one that the row does not name.", "",
             "| Parameter | Condition | Min | Typ | Max | Unit | tt | ss_cold | ff_hot | Mismatch | View | Bench |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    section = None
    for group, row, parameter, condition, view in ROWS:
        if row not in rows:
            raise ValueError(f"row {row} is not in the configurations")
        about, low, high, unit, bench, stretch = rows[row]
        if group != section:
            lines.append(f"| **{group}** | | | | | | | | | | | |")
            section = group
        found = run_values.get(row, {})
        cells = []
        for corner in CORNERS:
            # a row run at more than one condition of a corner ("ff_hot vdd=1.62") names it beside each value
            measured = [(where[len(corner):].strip(" ,"), value) for where, value in found.items()
                        if where == corner or where.startswith(corner + " ") or where.startswith(corner + ",")]
            cells.append(" / ".join(f"{number(value)} ({label})" if label else number(value)
                                    for label, value in measured))
        if not found:
            cells = ["not measured"] * 3
        typical = cells[0] if cells[0] != "not measured" else ""
        lines.append(f"| {parameter} | {condition} | {'' if low is None else number(low)} | {typical} | "
                     f"{'' if high is None else number(high)} | {unit} | {' | '.join(cells)} | "
                     f"{mismatch_column(row, mismatch, linearity)} | {view} | {bench} |")
    lines += ["", END]
    return "\n".join(lines)


def write_results(page, block):
    text = Path(page).read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise ValueError(f"{page} needs one pair of results markers")
    head = text[:text.index(BEGIN)]
    tail = text[text.index(END) + len(END):]
    Path(page).write_text(head + block + tail)
    print(f"wrote the results of {page}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", type=Path, default=ROOT / "build/signoff/trova/spec")
    parser.add_argument("--run-name", default="`signoff run signoff/trova.toml` (CI)")
    parser.add_argument("--linearity", type=Path, default=ROOT / "build/linearity")
    parser.add_argument("--mismatch", type=Path, default=ROOT / "build/mismatch")
    parser.add_argument("--layout", type=Path, default=ROOT / "build/layout/trova_comparator.gds")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("--model-only", action="store_true", help="only the model's plots, from make linearity")
    args = parser.parse_args()
    if args.model_only:
        model_linearity(args.linearity, args.out)
        model_spectrum(args.linearity, args.out)
        model_sndr_frequency(args.linearity, args.out)
        return 0
    trips = args.mismatch / "comparator_trips"
    level_values = level_mismatch(args.mismatch)
    linearity = json.loads((args.linearity / "linearity.json").read_text())
    configurations = [ROOT / "signoff/trova.limits.toml", ROOT / "signoff/trova.toml"]
    block = results_table(configurations, values(args.signoff / "values.csv"), level_values, linearity, args.run_name)
    write_results(args.out / "datasheet.md", block)
    level_errors(args.signoff, args.out)
    comparator_trip(args.signoff, trips, args.out)
    model_linearity(args.linearity, args.out)
    model_spectrum(args.linearity, args.out)
    model_sndr_frequency(args.linearity, args.out)
    supply_current(args.signoff, args.out)
    layout_picture(args.layout, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
