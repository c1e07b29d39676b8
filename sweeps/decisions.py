#!/usr/bin/env python3
"""Common mode and residue at each comparator decision of an adc_levels run."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))
from adcmeasure import crossings, read_wrdata  # noqa: E402

ORDER = [0, 7, 1, 6, 2, 5, 3, 4]
BITS = 8
COLUMNS = ["v(xcore.topp)", "v(xcore.topn)", "v(lcmpclk)", "v(lsample)"]
BEFORE = 0.2e-9


def decisions(time, topp, topn, cmpclk, sample, vdd, before=BEFORE):
    """(frame, bit, common mode, residue in LSB) just before each CMPCLK rise.

    Frames start where SAMPLE falls; each must hold eight decisions, b7 first.
    """
    time = np.asarray(time, dtype=float)
    half = vdd / 2
    rises = crossings(time, cmpclk, half, rising=True)
    starts = crossings(time, sample, half, rising=False)
    if not len(starts):
        raise ValueError("SAMPLE never falls")
    lsb = vdd / 256
    found = []
    for frame, start in enumerate(starts):
        stop = starts[frame + 1] if frame + 1 < len(starts) else np.inf
        edges = rises[(rises > start) & (rises < stop)]
        if len(edges) != BITS:
            raise ValueError(f"frame {frame} at {start:.4g} s has {len(edges)} decisions, {BITS} expected")
        for bit, edge in zip(range(BITS - 1, -1, -1), edges):
            instant = edge - before
            p = float(np.interp(instant, time, topp))
            n = float(np.interp(instant, time, topn))
            found.append((frame, bit, (p + n) / 2, (p - n) / lsb))
    return found


def summary(found, small=2.0):
    """Lowest and highest common mode of the decisions taken within small LSB of a threshold."""
    close = [common for _, _, common, residue in found if abs(residue) < small]
    if not close:
        raise ValueError(f"no decision within {small} LSB")
    return min(close), max(close)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="levels_top.txt of an adc_levels run")
    parser.add_argument("--vdd", type=float, required=True)
    arguments = parser.parse_args(argv)
    table = read_wrdata(arguments.table, COLUMNS)
    found = decisions(table["time"], *(table[name] for name in COLUMNS), arguments.vdd)
    if len(found) != len(ORDER) * BITS:
        raise ValueError(f"{len(found)} decisions, {len(ORDER) * BITS} expected")
    print("level bit common_mode_v residue_lsb")
    for frame, bit, common, residue in found:
        print(f"{ORDER[frame]} b{bit} {common:.4f} {residue:+.2f}")
    low, high = summary(found)
    print(f"decisions within 2 LSB of a threshold: common mode {low:.4f} to {high:.4f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
