#!/usr/bin/env python3
"""Count the flip-flops, latches and clock gates of a kit-gate SPICE netlist."""
import re
import sys
from collections import Counter
from pathlib import Path

KIT_CELL = re.compile(r"sky130_fd_sc_hd__(\w+?)_(\d+)$")
KINDS = {
    "flip_flops": re.compile(r"s?e?df\w*"),
    "clock_gates": re.compile(r"s?dlclkp"),
    "latches": re.compile(r"dl[xr]\w*"),
}


def count_cells(text):
    """Kit cells of every .subckt instance line in the netlist, by type."""
    text = re.sub(r"\n\+", " ", text)
    cells = Counter()
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        model = [word for word in words[1:] if "=" not in word][-1]
        if not KIT_CELL.fullmatch(model):
            raise ValueError(f"instance {words[0]} is not a kit cell: {model}")
        cells[model] += 1
    if not cells:
        raise ValueError("no kit cell instances")
    return cells


def kinds(cells):
    totals = {kind: 0 for kind in KINDS}
    for model, count in cells.items():
        base = KIT_CELL.fullmatch(model)[1]
        for kind, pattern in KINDS.items():
            if pattern.fullmatch(base):
                totals[kind] += count
                break
    return totals


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: cell_count.py NETLIST", file=sys.stderr)
        return 2
    try:
        cells = count_cells(Path(argv[0]).read_text())
    except (OSError, ValueError) as error:
        print(f"cell_count: {error}", file=sys.stderr)
        return 1
    for kind, count in kinds(cells).items():
        print(f"{kind} = {count}")
    print(f"cells = {sum(cells.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
