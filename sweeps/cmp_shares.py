#!/usr/bin/env python3
"""Offset share of each comparator device pair at three common modes, nominal matching."""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import cmp_cm  # noqa: E402
import cmpmeasure  # noqa: E402

SHIFT = 1e-3
RESOLUTION = 10e-6
TABLE = "shares.txt"
CELL = "trova_comparator"

# Pelgrom threshold coefficients of the kit, mV um, for one device; a pair
# differs by that times sqrt(2 / WL)
PELGROM = {
    "nfet_01v8": 3.4,
    "pfet_01v8": 5.9,
    "nfet_01v8_lvt": 5.5,
    "pfet_01v8_lvt": 10.9,
}

# One side of each pair: device type, gate net and one channel net
PAIRS = [
    ("main pair", "nfet", "inp", "p1"),
    ("sub pair", "pfet", "inp", "p2"),
    ("parallel devices", "nfet", "q2", "p1"),
    ("latch inputs", "nfet", "p1", "outp"),
    ("latch PMOS", "pfet", "outn", "outp"),
    ("latch NMOS", "nfet", "outn", "outp"),
    ("precharge", "pfet", "clk", "p1"),
    ("reset", "nfet", "clkb", "p2"),
]

MODEL = re.compile(r"^sky130_fd_pr__(\w+)$", re.IGNORECASE)


def common_modes(vdd):
    return [0.03, 0.45, round(vdd / 2, 4)]


def subcircuit_span(lines, cell=CELL):
    """Indices of the .subckt and .ends lines of one cell."""
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            if start is not None:
                raise ValueError(f"two subcircuits named {cell}")
            start = index
        elif words[0].lower() == ".ends" and start is not None and index > start:
            return start, index
    raise ValueError(f"no complete subcircuit {cell}")


def joined(lines, start, stop):
    """Device statements of lines[start:stop] with their continuation lines joined."""
    statements = []
    for index in range(start, stop):
        line = lines[index]
        if line.startswith("+"):
            if not statements:
                raise ValueError(f"continuation line without a statement: {line.strip()}")
            statements[-1] = (statements[-1][0], statements[-1][1] + " " + line[1:].strip())
        elif line.strip() and not line.lstrip().startswith("*"):
            statements.append((index, line.strip()))
    return statements


def parameters(words):
    values = {}
    for word in words:
        key, equals, value = word.partition("=")
        if equals:
            values[key.lower()] = value.strip("'")
    return values


def devices(lines, cell=CELL):
    """MOS devices of the cell: name, drain, gate, source, model, W, L and m."""
    start, stop = subcircuit_span(lines, cell)
    found = []
    for index, statement in joined(lines, start + 1, stop):
        words = statement.split()
        if not words[0].lower().startswith("x"):
            continue
        positional = [word for word in words[1:] if "=" not in word]
        if len(positional) < 5:
            raise ValueError(f"device line with {len(positional)} nodes and model: {statement}")
        match = MODEL.match(positional[4])
        if not match:
            continue
        values = parameters(words[1:])
        try:
            width = float(values["w"])
            length = float(values["l"])
            multiplier = float(values.get("m", 1)) * float(values.get("mult", 1))
        except (KeyError, ValueError):
            raise ValueError(f"device line without numeric W and L: {statement}") from None
        found.append({
            "line": index,
            "name": words[0],
            "drain": positional[0].lower(),
            "gate": positional[1].lower(),
            "source": positional[2].lower(),
            "model": match.group(1).lower(),
            "w": width * multiplier,
            "l": length,
        })
    if not found:
        raise ValueError(f"no MOS devices in {cell}")
    return found


def side(found, kind, gate, channel):
    """Devices of one side of a pair: the type, gate net and a drain or source on channel."""
    chosen = [device for device in found
              if device["model"].startswith(kind) and device["gate"] == gate
              and channel in (device["drain"], device["source"])]
    if not chosen:
        raise ValueError(f"no {kind} with gate {gate} on {channel}")
    models = {device["model"] for device in chosen}
    lengths = {device["l"] for device in chosen}
    if len(models) != 1 or len(lengths) != 1:
        raise ValueError(f"{kind} on gate {gate} mixes {sorted(models)} and lengths {sorted(lengths)}")
    return chosen


def pair_sigma(model, width, length):
    """Threshold sigma between two devices of this size, in volts."""
    if model not in PELGROM:
        raise ValueError(f"no matching coefficient for {model}")
    if not (width > 0 and length > 0):
        raise ValueError(f"size {width} / {length} is not positive")
    return PELGROM[model] * 1e-3 * math.sqrt(2 / (width * length))


def shifted(lines, kind, gate, channel, shift, cell=CELL):
    """Netlist lines with shift volts in series with the gate of one side of a pair."""
    found = devices(lines, cell)
    chosen = side(found, kind, gate, channel)
    node = f"{gate}_shifted"
    out = list(lines)
    for device in chosen:
        index = device["line"]
        words = out[index].split()
        # nodes come in order drain, gate, source, bulk on the first line
        if len(words) < 3 or words[2].lower() != gate:
            raise ValueError(f"gate of {device['name']} is not on its first line")
        words[2] = node
        out[index] = " ".join(words)
    _, stop = subcircuit_span(out, cell)
    spelt = lines[chosen[0]["line"]].split()[2]
    out.insert(stop, f"vshift_{gate} {node} {spelt} {shift:.6g}")
    return out


def gain(nominal, moved, shift=SHIFT):
    """Trip-point shift per volt of gate shift."""
    return (moved - nominal) / shift


def shares(rows, modes):
    """Share of each pair at each common mode, and their root sum of squares."""
    table = []
    for label, sigma, gains in rows:
        if len(gains) != len(modes):
            raise ValueError(f"{label}: {len(gains)} gains for {len(modes)} common modes")
        table.append((label, sigma, gains, [abs(value) * sigma for value in gains]))
    total = [math.sqrt(sum(row[3][k] ** 2 for row in table)) for k in range(len(modes))]
    return table, total


def write_table(path, modes, table, total, comment):
    with open(path, "w") as handle:
        handle.write(f"# {comment}\n")
        heads = " ".join(f"gain_{common * 1e3:.0f}mv share_{common * 1e3:.0f}mv_mv" for common in modes)
        handle.write(f"# pair area_um2 sigma_mv {heads}\n")
        for label, area, sigma, gains, parts in table:
            cells = " ".join(f"{value:.4f} {part * 1e3:.4f}" for value, part in zip(gains, parts))
            handle.write(f"{label.replace(' ', '_')} {area:.3f} {sigma * 1e3:.3f} {cells}\n")
        cells = " ".join(f"- {value * 1e3:.4f}" for value in total)
        handle.write(f"root_sum_of_squares - - {cells}\n")


def trips(header, netlist_path, directory, name, vdd, modes):
    deck = cmp_cm.trip_deck(header, netlist_path, vdd, modes, RESOLUTION)
    lines = cmp_cm.run_ngspice(directory, name, deck)
    searches = cmpmeasure.parse_search(lines, vdd)
    return [cmpmeasure.trip_point(searches[round(common, 6)], RESOLUTION) for common in modes]


def main():
    header, netlist, directory, vdd = cmp_cm.environment()
    modes = common_modes(vdd)
    with open(netlist) as handle:
        lines = handle.read().splitlines()
    found = devices(lines)

    nominal = trips(header, netlist, directory, "nominal", vdd, modes)
    rows = []
    for label, kind, gate, channel in PAIRS:
        chosen = side(found, kind, gate, channel)
        model = chosen[0]["model"]
        width = sum(device["w"] for device in chosen)
        length = chosen[0]["l"]
        path = os.path.join(directory, f"{label.replace(' ', '_')}.spice")
        with open(path, "w") as handle:
            handle.write("\n".join(shifted(lines, kind, gate, channel, SHIFT)) + "\n")
        moved = trips(header, path, directory, label.replace(" ", "_"), vdd, modes)
        rows.append((label, width * length, pair_sigma(model, width, length),
                     [gain(a, b) for a, b in zip(nominal, moved)]))

    table, total = shares([(label, sigma, gains) for label, _, sigma, gains in rows], modes)
    table = [(label, area, sigma, gains, parts)
             for (label, area, _, _), (_, sigma, gains, parts) in zip(rows, table)]
    write_table(os.path.join(directory, TABLE), modes, table, total,
                f"offset shares, {os.environ.get('SIGNOFF_CORNER', 'unknown corner')}, VDD {vdd} V")
    for common, trip in zip(modes, nominal):
        print(f"nominal_{common * 1e3:.0f}mv_mv = {trip * 1e3:.4f}")
    for label, area, sigma, gains, parts in table:
        key = label.replace(" ", "_")
        for common, value, part in zip(modes, gains, parts):
            print(f"gain_{key}_{common * 1e3:.0f}mv = {value:.4f}")
            print(f"share_{key}_{common * 1e3:.0f}mv_mv = {part * 1e3:.4f}")
    for common, value in zip(modes, total):
        print(f"rss_{common * 1e3:.0f}mv_mv = {value * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
