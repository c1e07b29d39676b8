"""Power-down current and the first code after each EN rise (post script of adc_powerdown)."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))
from adcmeasure import (codes_at_done, corner_vdd, crossings, level_error_lsb,  # noqa: E402
                        level_vin, mean_current, read_wrdata, run_file)

BITS = [f"v(data{bit})" for bit in range(7, -1, -1)]
COLUMNS = ["i(vivdd)", "i(vivref)", "v(en)", "v(clk)", "v(done)"] + BITS

# EN rises twice: just before a CLK rising edge with level 0, then mid-cycle with level 7
RISES = (("edge", 0), ("mid", 7))

# The power-down window starts after the clock's first edges. The operating point
# holds the power-down state, so the current is steady from the start (0.50 uA at
# ff_hot in every 50 ns from 0 to 0.75 us)
SETTLE = 0.1e-6


def powerdown_window(time, en, clk, vdd):
    """Whole clock cycles after SETTLE and before EN first rises."""
    threshold = vdd / 2
    rises = crossings(time, en, threshold, rising=True)
    if len(rises) == 0:
        raise ValueError("EN never rises")
    edges = crossings(time, clk, threshold, rising=True)
    edges = edges[(edges >= SETTLE) & (edges < rises[0] - 1e-9)]
    if len(edges) < 6:
        raise ValueError(f"{len(edges)} CLK edges in power-down, CLK must keep running")
    start, stop = edges[0], edges[-1]
    inside = (time >= start) & (time <= stop)
    if np.max(en[inside]) > 0.1 * vdd:
        raise ValueError("EN is not low throughout the power-down window")
    return start, stop


def first_codes(time, en, done, bits, threshold):
    """The code at the first DONE after each EN rise, in order of the rises."""
    rises = crossings(time, en, threshold, rising=True)
    if len(rises) != len(RISES):
        raise ValueError(f"EN rises {len(rises)} times, {len(RISES)} expected")
    conversions = codes_at_done(time, done, bits, threshold)
    if conversions and conversions[0][0] < rises[0]:
        raise ValueError(f"DONE pulsed at {conversions[0][0]:.4e} s, before EN rose")

    codes = []
    for rise, end in zip(rises, list(rises[1:]) + [np.inf]):
        after = [code for instant, code in conversions if rise < instant < end]
        if not after:
            raise ValueError(f"no DONE after EN rose at {rise:.4e} s")
        codes.append(after[0])
    return codes


def powerdown_figures(table, vdd):
    threshold = vdd / 2
    time = table["time"]
    start, stop = powerdown_window(time, table["v(en)"], table["v(clk)"], vdd)
    current = table["i(vivdd)"] + table["i(vivref)"]
    figures = {"i_pd_ua": mean_current(time, current, start, stop) * 1e6}

    codes = first_codes(time, table["v(en)"], table["v(done)"],
                        [table[name] for name in BITS], threshold)
    errors = []
    for (name, level), code in zip(RISES, codes):
        error = level_error_lsb(level_vin(level, vdd), vdd, code)
        figures[f"code_{name}"] = code
        figures[f"err_{name}_lsb"] = error
        errors.append(error)
    figures["first_err_lsb"] = max(errors)
    return figures


def main():
    table = read_wrdata(run_file("powerdown.txt"), COLUMNS)
    for name, value in powerdown_figures(table, corner_vdd()).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
