"""Codes and errors of the eight-level conversion run (post script of adc_levels)."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))
from adcmeasure import codes_at_done, level_error_lsb, level_vin, read_wrdata  # noqa: E402

ORDER = [0, 7, 1, 6, 2, 5, 3, 4]
BITS = [f"v(data{bit})" for bit in range(7, -1, -1)]


def evaluate(conversions, vdd):
    """Per-level (code, error) from the DONE codes in conversion order."""
    if len(conversions) != len(ORDER):
        raise ValueError(f"{len(conversions)} DONE pulses, {len(ORDER)} conversions expected")
    results = {}
    for level, (_, code) in zip(ORDER, conversions):
        results[level] = (code, level_error_lsb(level_vin(level, vdd), vdd, code))
    return results


def report(results):
    """Figure lines, each level in turn and then the worst error."""
    lines = []
    for level in sorted(results):
        code, error = results[level]
        lines.append(f"code_level{level} = {code}")
        lines.append(f"err_level{level} = {error:.3f}")
    lines.append(f"err_lsb = {max(error for _, error in results.values()):.3f}")
    return lines


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = read_wrdata(folder / "levels.txt", ["v(done)"] + BITS)
    conversions = codes_at_done(table["time"], table["v(done)"], [table[name] for name in BITS], vdd / 2)
    for line in report(evaluate(conversions, vdd)):
        print(line)


if __name__ == "__main__":
    main()
