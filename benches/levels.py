"""Codes and errors of the eight-level conversion run (post script of adc_levels)."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))
from adcmeasure import DATA_BITS, check_cosim_log, level_error_lsb, level_vin, pin_step_delays, read_wrdata, run_codes  # noqa: E402

ORDER = [0, 7, 1, 6, 2, 5, 3, 4]
BITS = DATA_BITS
TCLK = 1 / 24e6


def evaluate(conversions, vdd, order=ORDER):
    """Per-level (code, error) from the DONE codes, the levels converted in the given order."""
    if len(conversions) != len(order):
        raise ValueError(f"{len(conversions)} DONE pulses, {len(order)} conversions expected")
    results = {}
    for level, (_, code) in zip(order, conversions):
        results[level] = (code, level_error_lsb(level_vin(level, vdd), vdd, code))
    return results


def check_pin(time, pin, sample, vdd):
    """Each frame but the last must see the pin move to the next level before its first decision."""
    instants, delays = pin_step_delays(time, pin, sample, vdd)
    if len(instants) != len(ORDER):
        raise ValueError(f"SAMPLE falls {len(instants)} times, {len(ORDER)} conversions expected")
    for instant, delay in zip(instants[:-1], delays[:-1]):
        if delay is None or not 2e-9 <= delay <= TCLK / 2:
            moved = "does not move" if delay is None else f"moves {delay * 1e9:.1f} ns after it"
            raise ValueError(f"the pin {moved}, for the sampling instant at {instant * 1e9:.1f} ns")
    return delays[:-1]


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
    check_cosim_log(folder / "run.log")
    top = read_wrdata(folder / "levels_top.txt", ["v(vin)", "v(lsample)"])
    delays = check_pin(top["time"], top["v(vin)"], top["v(lsample)"], vdd)
    print(f"pin step {min(delays) * 1e9:.1f} to {max(delays) * 1e9:.1f} ns after the sampling instants",
          file=sys.stderr)
    for line in report(evaluate(run_codes(folder / "levels.txt", vdd), vdd)):
        print(line)


if __name__ == "__main__":
    main()
