"""Codes and errors of the eight levels with the pin stepped to a rail after each sampling instant
(post script of adc_rails)."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))
from adcmeasure import check_cosim_log, crossings, level_vin, read_wrdata, run_codes  # noqa: E402
from levels import evaluate as levels_evaluate, report  # noqa: E402

OPPOSITE = [0, 7, 1, 6, 2, 5, 3, 4]
NEARER = [7, 0, 6, 1, 5, 2, 4, 3]
TCLK = 1 / 24e6


def order(nearer):
    """Levels in conversion order for the deck's parameter nearer (0 or 1)."""
    if nearer not in (0, 1):
        raise ValueError(f"nearer = {nearer}, 0 or 1 expected")
    return NEARER if nearer else OPPOSITE


def rail(index, vdd):
    """The rail that conversion index steps its pin to: VREF for even, 0 V for odd."""
    return vdd if index % 2 == 0 else 0.0


def check_pin(time, pin, sample, levels, vdd):
    """The pin must hold its level 1 ns before each sampling instant and be at its rail by the
    first decision, half a cycle later. Level and rail are 0.02 VDD apart for the nearer rail,
    so each is read within 0.01 VDD."""
    instants = crossings(time, sample, vdd / 2, rising=False)
    if len(instants) != len(levels):
        raise ValueError(f"SAMPLE falls {len(instants)} times, {len(levels)} conversions expected")
    for index, (instant, level) in enumerate(zip(instants, levels)):
        held = float(np.interp(instant - 1e-9, time, pin))
        if abs(held - level_vin(level, vdd)) > 0.01 * vdd:
            raise ValueError(f"conversion {index}: the pin holds {held:.3f} V at its sampling instant, "
                             f"level {level} is {level_vin(level, vdd):.3f} V")
        after = float(np.interp(instant + TCLK / 2, time, pin))
        if abs(after - rail(index, vdd)) > 0.01 * vdd:
            raise ValueError(f"conversion {index}: the pin is at {after:.3f} V at the first decision, "
                             f"not at {rail(index, vdd):.3f} V")


def evaluate(conversions, levels, vdd):
    """Per-level (code, error) and the first conversion's error, from the DONE codes in order."""
    results = levels_evaluate(conversions, vdd, levels)
    return results, results[levels[0]][1]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    levels = order(int(float(os.environ["SIGNOFF_NEARER"])))
    check_cosim_log(folder / "run.log")

    top = read_wrdata(folder / "rails_top.txt", ["v(vin)", "v(lsample)"])
    check_pin(top["time"], top["v(vin)"], top["v(lsample)"], levels, vdd)

    results, first = evaluate(run_codes(folder / "rails.txt", vdd), levels, vdd)
    for line in report(results):
        print(line)
    print(f"first_err_lsb = {first:.3f}")


if __name__ == "__main__":
    main()
