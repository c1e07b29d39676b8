#!/usr/bin/env python3
"""Comparator trip point at mid-supply, one mismatch sample per run."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))
import cmp_cm  # noqa: E402
import cmpmeasure  # noqa: E402


def main():
    header, netlist, directory, vdd = cmp_cm.environment()
    common = round(vdd / 2, 4)
    lines = cmp_cm.run_ngspice(directory, "cmp_offset", cmp_cm.trip_deck(header, netlist, vdd, [common]))
    searches = cmpmeasure.parse_search(lines, vdd)
    if list(searches) != [round(common, 6)]:
        raise RuntimeError(f"search lines for {sorted(searches)}, expected {common} V only")
    trip = cmpmeasure.trip_point(searches[round(common, 6)], cmp_cm.RESOLUTION)
    print(f"offset_mv = {trip * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
