#!/usr/bin/env python3
"""Tables of the crossing and mismatch runs for doc/crossings.rst."""

import argparse
import csv
import math
import re
import shutil
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import ends  # noqa: E402

BLOCKS = {
    "sw_hold": "sampling gate and tie",
    "sw_hold_source": "sampling gate and tie",
    "tracking": "sampling gate and tie",
    "top_cap": "arrays",
    "cmp_cm": "comparator and latch",
    "vsw_droop": "header and logic",
    "adc_levels": "whole converter",
    "adc_levels_source": "whole converter",
    "adc_ends": "whole converter",
    "adc_ends_source": "whole converter",
    "adc_carries": "whole converter",
}
LEVELS = range(8)
LEVEL_BENCHES = ["adc_levels", "adc_levels_source"]
ENDS_BENCHES = ["adc_ends", "adc_ends_source"]
CARRY_BENCHES = ["adc_carries"]
# words and unit for a row's changed condition
CONDITIONS = {"rsource": ("source", "Ohm")}
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


# configuration

def load_config(path):
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    for key in ("corner", "bench", "spec"):
        if not config.get(key):
            raise ValueError(f"{path}: no [[{key}]] entries")
    return config


def row_bench(row):
    bench, _, figure = row["figure"].partition(".")
    if not figure:
        raise ValueError(f"row {row['name']}: figure {row['figure']} names no bench")
    return bench


def row_corners(config, row):
    return row.get("corners") or [corner["name"] for corner in config["corner"]]


def row_conditions(row):
    """The row's changed conditions (at), one value each, as sorted (name, value) pairs."""
    pairs = []
    for name, value in sorted((name.lower(), value) for name, value in row.get("at", {}).items()):
        if isinstance(value, list):
            if len(value) != 1:
                raise ValueError(f"row {row['name']}: at.{name} has {len(value)} values; "
                                 "write one row for each, so that each gets its own status")
            value = value[0]
        pairs.append((name, value))
    return tuple(pairs)


def run_where(corner, conditions):
    """signoff's name of a run at a corner with some conditions changed."""
    return " ".join([corner] + [f"{name}={value}" for name, value in conditions])


def run_folder(where):
    """The folder that signoff gives a run of that name."""
    return re.sub(r"[^\w.+-]", "_", where)


def conditions_label(conditions):
    words = []
    for name, value in conditions:
        if name in CONDITIONS:
            word, unit = CONDITIONS[name]
            words.append(f"{word} {value:g} {unit}")
        else:
            words.append(f"{name} = {value}")
    return ", ".join(words)


def crossing_pairs(config, benches=None):
    """(bench, corner) pairs that the rows need, in the configuration's order."""
    known = [bench["name"] for bench in config["bench"]]
    for bench in benches or []:
        if bench not in known:
            raise ValueError(f"no bench {bench} in the configuration")
    wanted = set()
    for row in config["spec"]:
        for corner in row_corners(config, row):
            wanted.add((row_bench(row), corner))
    return [(bench, corner["name"]) for bench in known if not benches or bench in benches
            for corner in config["corner"] if (bench, corner["name"]) in wanted]


def corner_label(corner):
    """Process, supply, temperature and passives of a corner, in words."""
    words = [corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C"]
    res, cap = corner.get("res"), corner.get("cap")
    if res and res == cap:
        words.append(f"R and C {res}")
    elif res or cap:
        words.append(f"R {res or 'typical'}, C {cap or 'typical'}")
    else:
        words.append("R and C typical")
    return ", ".join(words)


# signoff's records of one run

def read_values(path):
    """Rows of spec/values.csv: [{row, where, value, unit, netlist}]."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise ValueError(f"{path}: unexpected header {reader.fieldnames}")
        rows = list(reader)
    for line, row in enumerate(rows, start=2):
        try:
            row["value"] = float(row["value"])
        except (TypeError, ValueError):
            raise ValueError(f"{path}:{line}: value is not a number: {row['value']}") from None
        if not math.isfinite(row["value"]):
            raise ValueError(f"{path}:{line}: value is not finite")
    return rows


def table_cells(line):
    """Cells of a Markdown table row, where a pipe inside a cell is escaped as \\|."""
    body = line.strip()
    if not (body.startswith("|") and body.endswith("|") and not body.endswith("\\|")):
        raise ValueError(f"not a table row: {line}")
    return [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", body[1:-1])]


def read_statuses(path):
    """Limit and status of each row of spec/table.md, keyed by the row's about text."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    header = table_cells(lines[0]) if lines else []
    if header[:2] != ["Row", "Limit"] or header[-1:] != ["Status"]:
        raise ValueError(f"{path}: not a spec table")
    found = {}
    for line in lines[2:]:
        cells = table_cells(line)
        if len(cells) != len(header):
            raise ValueError(f"{path}: {len(cells)} cells in a row of {len(header)}: {line}")
        found[cells[0]] = {"limit": cells[1], "status": cells[-1]}
    return found


def read_figures(path):
    """Figures that a run printed as `name = number`, the last value of each name."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return figures


def run_view(folder):
    """The view of a run from the netlists that signoff placed in its out folder.

    signoff names a cell's schematic netlist CELL.schematic.spice and an
    extracted one CELL.spice. Kit standard cells sit in a folder of their own.
    """
    netlists = Path(folder) / "netlists"
    names = sorted(path.name for path in netlists.glob("*.spice"))
    if not names:
        raise ValueError(f"{netlists}: no netlists")
    extracted = [name[:-len(".spice")] for name in names if not name.endswith(".schematic.spice")]
    if not extracted:
        return "schematic"
    return f"extracted {', '.join(extracted)}, schematic elsewhere"


# crossings

def sim_command(config_path, bench, corner):
    return f"signoff sim {config_path} {bench} --corner {corner}"


def crossing_results(config, config_path, folder):
    """One entry for each row at each of its crossings, with what the run gave."""
    folder = Path(folder)
    corners = {corner["name"]: corner for corner in config["corner"]}
    rows_of = {}
    for row in config["spec"]:
        rows_of.setdefault(row_bench(row), []).append(row)

    results = []
    for bench, corner in crossing_pairs(config):
        if bench not in BLOCKS:
            raise ValueError(f"bench {bench} belongs to no block")
        run = folder / bench / corner / "spec"
        values, statuses, trouble = [], {}, None
        try:
            values = read_values(run / "values.csv")
            statuses = read_statuses(run / "table.md")
            view = run_view(folder / bench / corner)
        except ValueError as error:
            trouble = str(error)
        for row in rows_of[bench]:
            if corner not in row_corners(config, row):
                continue
            conditions = row_conditions(row)
            crossing = corner_label(corners[corner])
            if conditions:
                crossing += f"; {conditions_label(conditions)}"
            entry = {
                "block": BLOCKS[bench], "bench": bench, "corner": corner,
                "crossing": crossing, "row": row["name"],
                "unit": row.get("unit", ""), "limit": limit_text(row),
                "command": sim_command(config_path, bench, corner),
                "value": None, "view": None, "status": "not run",
                "stretch": bool(row.get("stretch")),
            }
            if trouble:
                entry["status"] = f"not run ({trouble})"
            else:
                mine = [value for value in values if value["row"] == row["name"]]
                status = statuses.get(row.get("about", row["name"]))
                if status is None:
                    entry["status"] = "not in the run's table"
                else:
                    entry["status"] = status["status"]
                if len(mine) == 1 and mine[0]["where"] == run_where(corner, conditions):
                    entry["value"] = mine[0]["value"]
                    entry["view"] = view
                elif len(mine) > 1:
                    entry["status"] = f"{len(mine)} values for one corner"
                    entry["value"] = None
            results.append(entry)
    return results


def limit_text(row):
    words = []
    if "min" in row:
        words.append(f"at least {row['min']:g}")
    if "max" in row:
        words.append(f"at most {row['max']:g}")
    return ", ".join(words) + (f" {row['unit']}" if row.get("unit") else "")


def measured(entry):
    """A value that signoff judged, met or missed."""
    return entry["value"] is not None and entry["status"].startswith(("met", "missed"))


def stretch(entry):
    return entry["stretch"]


def missed(entry):
    return measured(entry) and entry["status"].startswith("missed")


def verdict(entry):
    """signoff's status without the view, which the run column gives from the netlists."""
    words = entry["status"].split(" on the ")[0]
    return f"{words} (stretch)" if entry["stretch"] and not words.endswith("(stretch)") else words


def crossing_table(results):
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 12 9 20 20 17 22",
        "",
        "   * - Block",
        "     - Bench",
        "     - Crossing",
        "     - Figure (limit)",
        "     - Result",
        "     - Run (view)",
    ]
    for entry in results:
        if measured(entry):
            result = f"{entry['value']:.4g} {entry['unit']}, {verdict(entry)}"
            run = f"``{entry['command']}`` ({entry['view']})"
        else:
            result = entry["status"]
            run = f"``{entry['command']}``"
        lines += [
            f"   * - {entry['block']}",
            f"     - {entry['bench']}",
            f"     - {entry['corner']} ({entry['crossing']})",
            f"     - {entry['row']} ({entry['limit']})",
            f"     - {result}",
            f"     - {run}",
        ]
    return lines


def crossing_summary(results):
    judged = [entry for entry in results if not stretch(entry)]
    recorded = [entry for entry in results if stretch(entry)]
    unmeasured = [entry for entry in results if not measured(entry)]
    misses = [entry for entry in judged if missed(entry)]
    beyond = [entry for entry in recorded if missed(entry)]
    met = [entry for entry in judged if measured(entry) and not missed(entry)]
    lines = [f"Of {len(judged)} judged figures at the crossings, {len(met)} met their limits, "
             f"{len(misses)} missed them and {len(judged) - len(met) - len(misses)} gave no value. "
             f"Of {len(recorded)} figures recorded against a limit stated at the typical corner "
             f"(stretch rows), {len(beyond)} lay outside it and "
             f"{sum(1 for entry in recorded if not measured(entry))} gave no value."]
    if misses:
        lines += ["", "Missed at the crossings:", ""]
        lines += [f"- {entry['row']} at {entry['corner']}: {entry['value']:.4g} {entry['unit']} "
                  f"({entry['limit']})" for entry in misses]
    if unmeasured:
        lines += ["", "No value at the crossings:", ""]
        lines += [f"- {entry['row']} at {entry['corner']}: {entry['status']}" for entry in unmeasured]
    return lines


def code_runs(config, benches):
    """(bench, corner, conditions) of each run of these benches, in the configuration's order.

    A run of a bench at a corner takes every row of that bench, so each set of
    conditions among the bench's rows is run at each of its corners.
    """
    runs = []
    for bench, corner in crossing_pairs(config):
        if bench in benches:
            rows = [row for row in config["spec"] if row_bench(row) == bench]
            for conditions in dict.fromkeys(row_conditions(row) for row in rows):
                runs.append((bench, corner, conditions))
    return runs


def code_cells(config, folder, benches, names):
    """(label, cells) for each run of the benches: the codes of the named figures, or no value."""
    found = []
    for bench, corner, conditions in code_runs(config, benches):
        where = run_where(corner, conditions)
        run = Path(folder) / bench / corner / "spec" / bench / run_folder(where) / "post.log"
        try:
            codes = input_codes(read_figures(run), names)
            cells = [str(codes[name]) for name in names]
        except ValueError:
            cells = ["no value"] * len(names)
        label = ", ".join([corner] + ([conditions_label(conditions)] if conditions else []))
        found.append((label, cells))
    return found


def crossing_codes(config, folder):
    """Lines of a table of the eight codes at each crossing of adc_levels and its source runs."""
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Level k",
    ] + [f"     - {level}" for level in LEVELS]
    lines += ["   * - VIN / LSB"] + [f"     - {level_input_lsb(level):.2f}" for level in LEVELS]
    names = [f"code_level{level}" for level in LEVELS]
    for label, cells in code_cells(config, folder, LEVEL_BENCHES, names):
        lines += [f"   * - {label}"] + [f"     - {cell}" for cell in cells]
    return lines


def input_code_table(config, folder, benches, inputs):
    """Lines of a table of the code of each input in LSB, one row for each run of the benches."""
    ordered = sorted(inputs)
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - VIN / LSB",
    ] + [f"     - {value:g}" for value in ordered]
    names = [f"code_{ends.figure_name(value)}" for value in ordered]
    for label, cells in code_cells(config, folder, benches, names):
        lines += [f"   * - {label}"] + [f"     - {cell}" for cell in cells]
    return lines


# mismatch

def sample_folders(folder, corner, count):
    """Run folders of samples 1 to count, which must all be there."""
    folders = [Path(folder) / f"{corner}_sample_{index}" for index in range(1, count + 1)]
    missing = [path.name for path in folders if not path.is_dir()]
    if missing:
        raise ValueError(f"{folder}: no run folder for {', '.join(missing)}")
    return folders


def input_codes(figures, names):
    """The named codes from one run's figures, each an 8-bit code."""
    codes = {}
    for name in names:
        if name not in figures:
            raise ValueError(f"no {name} in the run's figures")
        value = figures[name]
        if value != int(value) or not 0 <= value <= 255:
            raise ValueError(f"{name} = {value} is not an 8-bit code")
        codes[name] = int(value)
    return codes


def level_codes(figures):
    """Codes of the eight levels from one run's figures."""
    codes = input_codes(figures, [f"code_level{level}" for level in LEVELS])
    return {level: codes[f"code_level{level}"] for level in LEVELS}


def level_input_lsb(level):
    return (0.02 + 0.96 * level / 7) * 256


def levels_record(samples):
    """Per level: codes seen, worst |error| and spread over the samples.

    samples is a list of {level: code}. The error of a code is the input's
    distance from the code's centre in LSB, signed.
    """
    if len(samples) < 2:
        raise ValueError(f"{len(samples)} samples, at least 2 needed")
    record = []
    for level in LEVELS:
        codes = np.array([sample[level] for sample in samples])
        errors = level_input_lsb(level) - (codes + 0.5)
        record.append({
            "level": level, "input_lsb": level_input_lsb(level),
            "low": int(codes.min()), "high": int(codes.max()),
            "worst_lsb": float(np.max(np.abs(errors))),
            "spread_lsb": float(codes.max() - codes.min()),
            "sigma_lsb": float(np.std(errors, ddof=1)),
        })
    worst = [max(abs(level_input_lsb(level) - (sample[level] + 0.5)) for level in LEVELS)
             for sample in samples]
    return record, worst


def levels_table(record):
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Level k",
        "     - VIN / LSB",
        "     - Codes",
        "     - Worst error (LSB)",
        "     - Spread of codes (LSB)",
        "     - Sigma of error (LSB)",
    ]
    for entry in record:
        codes = (f"{entry['low']}" if entry["low"] == entry["high"]
                 else f"{entry['low']} to {entry['high']}")
        lines += [
            f"   * - {entry['level']}",
            f"     - {entry['input_lsb']:.2f}",
            f"     - {codes}",
            f"     - {entry['worst_lsb']:.2f}",
            f"     - {entry['spread_lsb']:.0f}",
            f"     - {entry['sigma_lsb']:.2f}",
        ]
    return lines


def read_trip_table(path, modes=6):
    """Common mode (V) and trip point (mV) of one sample, in rising common mode."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != 2:
            raise ValueError(f"{path}:{number}: {len(words)} fields, 2 expected")
        try:
            common, trip = (float(word) for word in words)
        except ValueError:
            raise ValueError(f"{path}:{number}: not numeric: {line.strip()}") from None
        if not (math.isfinite(common) and math.isfinite(trip)):
            raise ValueError(f"{path}:{number}: not finite")
        rows.append((common, trip))
    if len(rows) != modes:
        raise ValueError(f"{path}: {len(rows)} common modes, {modes} expected")
    if any(later[0] <= earlier[0] for earlier, later in zip(rows, rows[1:])):
        raise ValueError(f"{path}: common modes do not rise")
    return rows


def trip_record(tables):
    """Spread over common mode of each sample, its worst and sigma, and each mode's statistics.

    tables is a list of samples, each [(common mode, trip mV)] at the same
    common modes. The spread of a sample is its largest minus smallest trip.
    """
    if len(tables) < 2:
        raise ValueError(f"{len(tables)} samples, at least 2 needed")
    modes = [common for common, _ in tables[0]]
    for index, table in enumerate(tables, start=1):
        if [common for common, _ in table] != modes:
            raise ValueError(f"sample {index} has other common modes")
    trips = np.array([[trip for _, trip in table] for table in tables])
    spreads = trips.max(axis=1) - trips.min(axis=1)
    worst = int(np.argmax(spreads))
    return {
        "modes": modes,
        "spreads": [float(value) for value in spreads],
        "worst_spread": float(spreads[worst]),
        "worst_sample": worst + 1,
        "mean_spread": float(np.mean(spreads)),
        "sigma_spread": float(np.std(spreads, ddof=1)),
        "mean_trip": [float(value) for value in trips.mean(axis=0)],
        "sigma_trip": [float(value) for value in trips.std(axis=0, ddof=1)],
    }


def trip_table(record):
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Common mode (V)",
        "     - Mean trip point (mV)",
        "     - Sigma of trip point (mV)",
    ]
    for common, mean, sigma in zip(record["modes"], record["mean_trip"], record["sigma_trip"]):
        lines += [f"   * - {common:.2f}", f"     - {mean:+.2f}", f"     - {sigma:.2f}"]
    return lines


# doc sections

def replace_section(text, name, lines):
    """Put lines between the `.. begin NAME` and `.. end NAME` comments of text."""
    begin, end = f".. begin {name}", f".. end {name}"
    document = text.splitlines()
    starts = [index for index, line in enumerate(document) if line.strip() == begin]
    stops = [index for index, line in enumerate(document) if line.strip() == end]
    if len(starts) != 1 or len(stops) != 1 or stops[0] < starts[0]:
        raise ValueError(f"the document needs one '{begin}' and one '{end}', in that order")
    body = document[:starts[0] + 1] + [""] + list(lines) + [""] + document[stops[0]:]
    return "\n".join(body) + "\n"


def update_doc(path, sections):
    path = Path(path)
    text = path.read_text()
    for name, lines in sections.items():
        text = replace_section(text, name, lines)
    path.write_text(text)


# commands

def command_pairs(arguments):
    """Pairs with the longest benches first, so that the parallel runs end together."""
    config = load_config(arguments.config)
    minutes = {bench["name"]: bench.get("minutes", 0) for bench in config["bench"]}
    pairs = crossing_pairs(config, arguments.benches)
    for bench, corner in sorted(pairs, key=lambda pair: -minutes[pair[0]]):
        print(bench, corner)
    return 0


def command_crossings(arguments):
    config = load_config(arguments.config)
    results = crossing_results(config, arguments.config, arguments.folder)
    update_doc(arguments.doc, {
        "crossings": crossing_table(results),
        "crossings summary": crossing_summary(results),
        "crossings codes": crossing_codes(config, arguments.folder),
        "crossings ends codes": input_code_table(config, arguments.folder, ENDS_BENCHES, ends.INPUTS["ends"]),
        "crossings carry codes": input_code_table(config, arguments.folder, CARRY_BENCHES,
                                                  ends.INPUTS["carries"]),
    })
    for line in crossing_summary(results):
        print(line)
    return 1 if any(not measured(entry) for entry in results) else 0


def sampled_row(config, bench):
    rows = [row for row in config["spec"] if row_bench(row) == bench and row.get("samples")]
    if len(rows) != 1:
        raise ValueError(f"{len(rows)} sampled rows on bench {bench}, 1 expected")
    return rows[0]


def sampled_view(folder, row, corner):
    """View of a sampled run, whose every sample signoff must have recorded."""
    values = [value for value in read_values(Path(folder) / "spec" / "values.csv")
              if value["row"] == row["name"]]
    wanted = {f"{corner} sample {index}" for index in range(1, row["samples"] + 1)}
    found = {value["where"] for value in values}
    if found != wanted or len(values) != len(wanted):
        raise ValueError(f"{folder}: {len(values)} values of {row['name']} for "
                         f"{row['samples']} samples")
    return run_view(folder)


def levels_section(config_path, config, folder, corner):
    row = sampled_row(config, "adc_levels")
    view = sampled_view(folder / "adc_levels", row, corner)
    runs = sample_folders(folder / "adc_levels" / "spec" / "adc_levels", corner, row["samples"])
    samples = [level_codes(read_figures(run / "post.log")) for run in runs]
    levels, worst = levels_record(samples)
    within = sum(1 for value in worst if value <= row["max"])
    return levels_table(levels) + [
        "",
        f"Run: ``signoff sim {config_path} adc_levels --corner {corner}`` "
        f"({len(samples)} fixed-seed samples), {view}. "
        f"{within} of {len(samples)} samples kept every level within {row['max']:g} LSB, "
        f"and the worst level of the worst sample was {max(worst):.2f} LSB off.",
    ]


def trip_section(config_path, config, folder, corner):
    row = sampled_row(config, "cmp_trip_cm")
    view = sampled_view(folder / "cmp_trip_cm", row, corner)
    runs = sample_folders(folder / "cmp_trip_cm" / "spec" / "cmp_trip_cm", corner, row["samples"])
    tables = [read_trip_table(run / "trips.txt") for run in runs]
    trips = trip_record(tables)

    kept = folder / "comparator_trips"
    if kept.exists():
        shutil.rmtree(kept)
    kept.mkdir(parents=True)
    for index, run in enumerate(runs, start=1):
        shutil.copyfile(run / "trips.txt", kept / f"sample_{index:02d}.txt")

    return trip_table(trips) + [
        "",
        f"Run: ``signoff sim {config_path} cmp_trip_cm --corner {corner}`` "
        f"({len(tables)} fixed-seed samples), {view}. "
        f"The worst spread over common mode was {trips['worst_spread']:.2f} mV (sample "
        f"{trips['worst_sample']}). The spread averaged {trips['mean_spread']:.2f} mV "
        f"with a sigma of {trips['sigma_spread']:.2f} mV.",
    ]


def command_mismatch(arguments):
    """Both sections, each written when its runs are complete; any gap fails."""
    config = load_config(arguments.config)
    if len(config["corner"]) != 1:
        raise ValueError("the mismatch configuration must have one corner")
    corner = config["corner"][0]["name"]
    folder = Path(arguments.folder)

    sections, failed = {}, False
    for name, make in (("levels mismatch", levels_section), ("trip mismatch", trip_section)):
        try:
            sections[name] = make(arguments.config, config, folder, corner)
            print(sections[name][-1])
        except ValueError as error:
            print(f"record: {name}: {error}", file=sys.stderr)
            failed = True
    if sections:
        update_doc(arguments.doc, sections)
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    pairs = commands.add_parser("pairs", help="bench and corner of each crossing run")
    pairs.add_argument("config")
    pairs.add_argument("benches", nargs="*")
    pairs.set_defaults(run=command_pairs)
    for name, run in (("crossings", command_crossings), ("mismatch", command_mismatch)):
        sub = commands.add_parser(name)
        sub.add_argument("config")
        sub.add_argument("folder")
        sub.add_argument("doc")
        sub.set_defaults(run=run)
    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments)
    except (ValueError, OSError) as error:
        print(f"record: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
