"""Codes and errors of the inputs of adc_ends and adc_carries (post script of both)."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))
from adcmeasure import check_cosim_log, input_errors, pin_step_delays, read_wrdata, run_codes  # noqa: E402

# inputs in LSB in conversion order, as the decks set them
INPUTS = {
    "ends": [0.25, 255.75, 1.25, 254.75, 2.25, 253.75],
    "carries": [127.25, 251.25, 127.75, 251.75],
}
TCLK = 1 / 24e6


def figure_name(value):
    return f"{value:g}".replace(".", "p")


def check_pin(time, pin, sample, vdd, count):
    """Every frame's pin must move between 2 ns after its sampling instant and its first decision."""
    instants, delays = pin_step_delays(time, pin, sample, vdd)
    if len(instants) != count:
        raise ValueError(f"SAMPLE falls {len(instants)} times, {count} conversions expected")
    for instant, delay in zip(instants, delays):
        if delay is None or not 2e-9 <= delay <= TCLK / 2:
            moved = "does not move" if delay is None else f"moves {delay * 1e9:.1f} ns after it"
            raise ValueError(f"the pin {moved}, for the sampling instant at {instant * 1e9:.1f} ns")
    return delays


def report(inputs, results):
    """Figure lines, each input in rising order and then the worst error."""
    lines = []
    for value, (code, error) in sorted(zip(inputs, results)):
        lines.append(f"code_{figure_name(value)} = {code}")
        lines.append(f"err_{figure_name(value)} = {error:.3f}")
    lines.append(f"err_lsb = {max(error for _, error in results):.3f}")
    return lines


def main(argv):
    if len(argv) != 1 or argv[0] not in INPUTS:
        raise SystemExit(f"usage: ends.py {'|'.join(INPUTS)}")
    name = argv[0]
    inputs = INPUTS[name]
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    check_cosim_log(folder / "run.log")

    top = read_wrdata(folder / f"{name}_top.txt", ["v(vin)", "v(lsample)"])
    delays = check_pin(top["time"], top["v(vin)"], top["v(lsample)"], vdd, len(inputs))
    print(f"pin step {min(delays) * 1e9:.1f} to {max(delays) * 1e9:.1f} ns after the sampling instants",
          file=sys.stderr)

    results = input_errors(inputs, run_codes(folder / f"{name}.txt", vdd))
    for line in report(inputs, results):
        print(line)


if __name__ == "__main__":
    main(sys.argv[1:])
