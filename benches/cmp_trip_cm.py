#!/usr/bin/env python3
"""Comparator trip point at six common modes, one mismatch sample per run."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))
import cmp_cm  # noqa: E402
import cmpmeasure  # noqa: E402

TABLE = "trips.txt"


def common_modes(vdd):
    """0.03, 0.2 and 0.45 V, mid-supply, and 0.4 V and 0.03 V below the supply."""
    return [0.03, 0.2, 0.45, round(vdd / 2, 4), round(vdd - 0.4, 4), round(vdd - 0.03, 4)]


def trips_from_log(lines, vdd, modes):
    """Trip point in volts at each common mode, from the echoed search lines."""
    searches = cmpmeasure.parse_search(lines, vdd)
    expected = sorted(round(common, 6) for common in modes)
    if sorted(searches) != expected:
        raise ValueError(f"search lines for {sorted(searches)} V, expected {expected} V")
    return [(common, cmpmeasure.trip_point(searches[round(common, 6)], cmp_cm.RESOLUTION))
            for common in modes]


def write_table(path, trips, comment):
    with open(path, "w") as handle:
        handle.write(f"# {comment}\n")
        handle.write("# common_mode_v trip_mv\n")
        for common, trip in trips:
            handle.write(f"{common:.4f} {trip * 1e3:.4f}\n")


def figure_lines(trips):
    """Trip point at each common mode, then their spread, in mV."""
    values = [trip for _, trip in trips]
    lines = [f"trip_{common * 1e3:.0f}mv_mv = {trip * 1e3:.4f}" for common, trip in trips]
    lines.append(f"spread_mv = {(max(values) - min(values)) * 1e3:.4f}")
    return lines


def main():
    header, netlist, directory, vdd = cmp_cm.environment()
    modes = common_modes(vdd)

    lines = cmp_cm.run_ngspice(directory, "cmp_trip_cm", cmp_cm.trip_deck(header, netlist, vdd, modes))
    trips = trips_from_log(lines, vdd, modes)

    corner = os.environ.get("SIGNOFF_CORNER", "unknown corner")
    seed = os.environ.get("SIGNOFF_SEED")
    matching = f"mismatch seed {seed}" if seed else "nominal matching"
    write_table(os.path.join(directory, TABLE), trips,
                f"comparator trip point against common mode, {corner}, VDD {vdd} V, {matching}")
    for line in figure_lines(trips):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
