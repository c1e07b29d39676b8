#!/usr/bin/env python3
"""The converter on transistors and the model on the same 0.95 MHz sine, code for code and plate for plate."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))
sys.path.insert(0, str(ROOT / "sweeps"))
import modelmeasure  # noqa: E402
from adcmeasure import check_cosim_log, codes_at_done, read_wrdata  # noqa: E402
from linearity import corner_supply, run_name  # noqa: E402

CORNERS = ("tt", "ss_cold")
BITS = [f"v(data{bit})" for bit in range(7, -1, -1)]
CYCLES = 1949
COUNT = 4096
DECK = ROOT / "benches/adc_sine.sp"
BEGIN = ".. begin dynamic"
END = ".. end dynamic"

# The first conversion tracks for 3.5 cycles from wherever TOP_P rested in
# power-down, which the model does not know, so the comparison starts at the second
SKIPPED = 1


def deck_phase(path):
    """The sine's phase at time zero in the deck, in radians."""
    match = re.search(r"\bphase=([0-9.]+)", Path(path).read_text())
    if not match:
        raise ValueError(f"{path}: no phase parameter")
    return math.radians(float(match.group(1)))


def transistor_run(run, vdd):
    """Codes, sampling instants, source and TOP_P of one adc_sine run."""
    check_cosim_log(run / "run.log")
    table = read_wrdata(run / "sine.txt", ["v(done)"] + BITS)
    codes = [code for _, code in codes_at_done(table["time"], table["v(done)"], [table[name] for name in BITS],
                                               vdd / 2)]
    top = read_wrdata(run / "sine_top.txt", ["v(vinsrc)", "v(xcore.topp)", "v(xcore.sample)"])
    instants, _, held = modelmeasure.plate_at_sampling(top["time"], top["v(xcore.topp)"], top["v(xcore.sample)"], vdd)
    if len(instants) != len(codes):
        raise ValueError(f"{len(instants)} sampling instants and {len(codes)} codes")
    source = np.interp(instants, top["time"], top["v(vinsrc)"])
    return {"codes": codes, "instants": instants, "source": source, "held": held}


def model_run(image, folder, parameters, vdd, count, spice_first):
    """The model on the same sine, its phase set so that it samples where the transistors do."""
    phase = deck_phase(DECK)
    hz = CYCLES / COUNT * modelmeasure.CONVERSION_RATE
    sine = modelmeasure.sine_source(vdd, COUNT, CYCLES, phase=phase, conversions=count)
    modelmeasure.run_model(image, folder, "timing", vdd, parameters, sine=sine, samples=True)
    first = modelmeasure.read_samples(folder / "timing_samples.txt", count)["time_ns"][0] * 1e-9
    aligned = modelmeasure.aligned_phase(phase, hz, spice_first, first)
    sine = modelmeasure.sine_source(vdd, COUNT, CYCLES, phase=aligned, conversions=count)
    codes = modelmeasure.run_model(image, folder, "sine", vdd, parameters, sine=sine, samples=True)
    samples = modelmeasure.read_samples(folder / "sine_samples.txt", count)
    return {"codes": codes, "source": samples["source_v"], "held": samples["held_v"]}


def compare(spice, model, vdd):
    """Rows of each compared conversion and the figures over them, in LSB."""
    lsb = vdd / 256
    kept = slice(SKIPPED, None)
    source_error = np.abs(spice["source"][kept] - model["source"][kept]).max() / lsb
    if source_error > 0.05:
        raise ValueError(f"the model's source is {source_error:.2f} LSB off the transistors' at the sampling "
                         "instants, so the two sines are not aligned")
    rows = []
    for k in range(SKIPPED, len(spice["codes"])):
        rows.append({"conversion": k + 1, "source": float(spice["source"][k]),
                     "held_spice": float((spice["held"][k] - spice["source"][k]) / lsb),
                     "held_model": float((model["held"][k] - model["source"][k]) / lsb),
                     "held_difference": float((model["held"][k] - spice["held"][k]) / lsb),
                     "code_spice": int(spice["codes"][k]), "code_model": int(model["codes"][k])})
    return {"rows": rows, "code_difference": max(abs(row["code_model"] - row["code_spice"]) for row in rows),
            "held_worst": max(abs(row["held_difference"]) for row in rows),
            "held_mean": float(np.mean([row["held_difference"] for row in rows])),
            "lag_largest": max(abs(row["held_spice"]) for row in rows)}


def record(results, failures, name, text):
    """The page's text with the block between its markers rewritten."""
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise ValueError("the page needs one pair of dynamic markers")
    lines = [""]
    for corner in CORNERS:
        if corner in failures:
            lines += [f"At {corner} the comparison gave no result ({name}): {failures[corner]}", ""]
            continue
        result = results[corner]
        rows = result["rows"]
        lines += [f"At {corner} ({name}, schematic with the extracted comparator against the model), over "
                  f"conversions {rows[0]['conversion']} to {rows[-1]['conversion']}, the largest code difference "
                  f"is {result['code_difference']} LSB. On transistors the held TOP_P is up to "
                  f"{result['lag_largest']:.1f} LSB off the source at the sampling instant, and the model's held "
                  f"TOP_P differs from the transistors' by at most {result['held_worst']:.2f} LSB "
                  f"({result['held_mean']:+.2f} LSB on average).", "",
                  f".. list-table:: Sine at {corner}, model against transistors ({name})", "   :header-rows: 1", "",
                  "   * - Conversion", "     - Source (V)", "     - Held TOP_P - source, transistors (LSB)",
                  "     - Held TOP_P - source, model (LSB)", "     - Model - transistors (LSB)",
                  "     - Code, transistors", "     - Code, model"]
        for row in rows:
            lines += [f"   * - {row['conversion']}", f"     - {row['source']:.4f}", f"     - {row['held_spice']:+.2f}",
                      f"     - {row['held_model']:+.2f}", f"     - {row['held_difference']:+.2f}",
                      f"     - {row['code_spice']}", f"     - {row['code_model']}"]
        lines.append("")
    head = text[:text.index(BEGIN) + len(BEGIN)]
    tail = text[text.index(END):]
    return head + "\n" + "\n".join(lines) + "\n" + tail


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="folder with one adc_sine run per corner")
    parser.add_argument("linearity", type=Path, help="folder with one model bench run per corner (make linearity)")
    parser.add_argument("page", type=Path, help="page whose dynamic block is rewritten")
    args = parser.parse_args()

    image = args.runs / "tb_trova_model.vvp"
    try:
        modelmeasure.build_image(image)
    except RuntimeError as error:
        sys.exit(str(error))

    results = {}
    failures = {}
    for corner in CORNERS:
        run = args.runs / corner / "spec" / "adc_sine" / corner
        parameters = args.linearity / corner / "spec" / "model" / corner / "trova_analog_quiet.txt"
        try:
            if not parameters.is_file():
                raise ValueError(f"{parameters} is missing: run make linearity first")
            vdd = corner_supply(run / "run.sp")
            if vdd != corner_supply(parameters.parent / "header.spice"):
                raise ValueError(f"the model bench at {corner} ran at another supply")
            spice = transistor_run(run, vdd)
            folder = args.runs / corner
            model = model_run(image, folder, parameters, vdd, len(spice["codes"]), spice["instants"][0])
            results[corner] = compare(spice, model, vdd)
        except (OSError, ValueError, RuntimeError) as error:
            failures[corner] = str(error)
            print(f"{corner}: {error}", file=sys.stderr)
            continue
        print(f"{corner}: code difference {results[corner]['code_difference']} LSB, held TOP_P within "
              f"{results[corner]['held_worst']:.2f} LSB of the transistors'")

    (args.runs / "dynamic.json").write_text(json.dumps({"results": results, "failures": failures}))
    args.page.write_text(record(results, failures, run_name("make dynamic"), args.page.read_text()))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
