"""Supply current at 2 MS/s and the logic's flip-flop count (post script of adc_power)."""
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))
from adcmeasure import corner_vdd, crossings, mean_current, read_wrdata, run_file  # noqa: E402

LOGIC = Path(__file__).resolve().parent.parent / "build" / "logic" / "trova_sar.spice"
COLUMNS = ["i(vivdd)", "i(vivref)", "v(lsample)", "v(done)", "v(vdd)", "v(vsw)"]
FRAME = 12 / 24e6
FLIP_FLOP = re.compile(r"sky130_fd_sc_hd__s?e?df\w*_\d+")


def count_flip_flops(text, subckt="trova_sar"):
    """Kit flip-flops instantiated directly in one subcircuit of a SPICE netlist."""
    text = re.sub(r"\n[ \t]*\+", " ", text)
    inside = found = closed = False
    count = 0
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside:
                raise ValueError(f"subcircuit {words[1]} opens inside {subckt}")
            inside = len(words) > 1 and words[1] == subckt
            found = found or inside
        elif keyword == ".ends":
            if inside:
                closed = True
            inside = False
        elif inside and keyword.startswith("x"):
            names = [word for word in words[1:] if "=" not in word]
            if not names:
                raise ValueError(f"instance {words[0]} names no subcircuit")
            if FLIP_FLOP.fullmatch(names[-1]):
                count += 1
    if not found:
        raise ValueError(f"no subcircuit {subckt}")
    if not closed:
        raise ValueError(f"subcircuit {subckt} has no .ends")
    if count == 0:
        raise ValueError(f"subcircuit {subckt} contains no flip-flop")
    return count


def frame_window(time, sample, threshold):
    """Start, stop and count of the whole frames after the first one.

    Frames are bounded by the sampling instants (SAMPLE falling). The first
    frame after EN rises is left out.
    """
    instants = crossings(time, sample, threshold, rising=False)
    if len(instants) < 3:
        raise ValueError(f"{len(instants)} sampling instants, at least 3 needed")
    periods = np.diff(instants)
    if np.any(np.abs(periods - FRAME) > 0.01 * FRAME):
        raise ValueError("sampling instants are not one frame apart: "
                         + " ".join(f"{period * 1e9:.1f}" for period in periods) + " ns")
    return instants[1], instants[-1], len(instants) - 2


def supply_figures(table, vdd):
    """Average currents over whole frames, in uA, and the worst VSW droop in mV."""
    threshold = vdd / 2
    start, stop, frames = frame_window(table["time"], table["v(lsample)"], threshold)

    # every frame in the window must end with DONE
    done = crossings(table["time"], table["v(done)"], threshold, rising=True)
    pulses = np.count_nonzero((done > start) & (done < stop))
    if pulses != frames:
        raise ValueError(f"{pulses} DONE pulses in {frames} frames")

    i_vdd = mean_current(table["time"], table["i(vivdd)"], start, stop)
    i_vref = mean_current(table["time"], table["i(vivref)"], start, stop)
    inside = (table["time"] >= start) & (table["time"] <= stop)
    droop = np.max(table["v(vdd)"][inside] - table["v(vsw)"][inside])
    return {
        "i_total_ua": (i_vdd + i_vref) * 1e6,
        "i_vdd_ua": i_vdd * 1e6,
        "i_vref_ua": i_vref * 1e6,
        "vsw_droop_mv": droop * 1e3,
    }


def main():
    table = read_wrdata(run_file("power.txt"), COLUMNS)
    figures = supply_figures(table, corner_vdd())
    figures["flops"] = count_flip_flops(LOGIC.read_text())
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
