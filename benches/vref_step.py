"""Shift of the top-plate difference and codes with a VREF step (post script of vref_step)."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))
from adcmeasure import check_cosim_log, decision_shift, frame_decisions, read_wrdata, run_codes  # noqa: E402

LEVELS = [7, 0, 7, 0, 7]
# (level, frame with VREF steady, frame with VREF stepped)
PAIRS = [(0, 1, 3), (7, 2, 4)]


def evaluate(codes, residues, lsb):
    """Per level: (steady code, stepped code, shift in LSB)."""
    if len(codes) != len(LEVELS) or len(residues) != len(LEVELS):
        raise ValueError(f"{len(codes)} codes and {len(residues)} frames, {len(LEVELS)} expected")
    results = {}
    for level, steady, stepped in PAIRS:
        shift = decision_shift(codes[steady], residues[steady], codes[stepped], residues[stepped])
        results[level] = (codes[steady], codes[stepped], shift / lsb)
    return results


def report(results):
    lines = []
    for level in sorted(results):
        steady, stepped, shift = results[level]
        lines.append(f"code_level{level} = {steady}")
        lines.append(f"code_level{level}_step = {stepped}")
        lines.append(f"shift_level{level} = {shift:.3f}")
    lines.append(f"shift_lsb = {max(shift for _, _, shift in results.values()):.3f}")
    return lines


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    check_cosim_log(folder / "run.log")
    codes = [code for _, code in run_codes(folder / "vref.txt", vdd)]
    columns = ["v(xcore.topp)", "v(xcore.topn)", "v(lcmpclk)", "v(lsample)"]
    top = read_wrdata(folder / "vref_top.txt", columns)
    residues = frame_decisions(top["time"], *(top[name] for name in columns), vdd)
    for line in report(evaluate(codes, residues, vdd / 256)):
        print(line)


if __name__ == "__main__":
    main()
