# The real-number model around trova_sar in Icarus, on parameter files with known answers
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))
sys.path.insert(0, str(ROOT / "benches"))

import modelmeasure  # noqa: E402

VREF = 1.8
LSB = VREF / 256
UNIT = 40e-15


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not installed")
    return modelmeasure.build_image(tmp_path_factory.mktemp("model") / "tb.vvp")


def convert(image, folder, inputs, parameters=None):
    (folder / "inputs.txt").write_text("".join(f"{value:.9g}\n" for value in inputs))
    arguments = ["vvp", "-n", str(image), f"+vref={VREF}", "+inputs=inputs.txt", "+codes=codes.txt"]
    if parameters is not None:
        (folder / "parameters.txt").write_text(parameters)
        arguments.append("+trova_analog=parameters.txt")
    result = subprocess.run(arguments, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0 or "$finish called" not in result.stdout:
        raise RuntimeError(result.stdout)
    return modelmeasure.read_codes(folder / "codes.txt", len(inputs))


def flat(p_units=256.0, n_units=256.0, trip=0.0, extra=""):
    """Constant plate capacitance in units, one trip point, no leakage."""
    lines = [f"unit {UNIT}"]
    for side, units in (("p", p_units), ("n", n_units)):
        lines += [f"cap_{side} 0 {units * UNIT}", f"cap_{side} {VREF} {units * UNIT}"]
    lines += [f"trip 0 {trip}", f"trip {VREF} {trip}"]
    return "\n".join(lines) + "\n" + extra


INPUTS = [(code + 0.3) * LSB for code in (0, 1, 5, 77, 127, 128, 200, 254, 255)]


def test_ideal_model_is_an_ideal_quantiser(image, tmp_path):
    codes = convert(image, tmp_path, INPUTS)
    assert codes == [0, 1, 5, 77, 127, 128, 200, 254, 255]


def test_flat_tables_of_256_units_change_nothing(image, tmp_path):
    assert convert(image, tmp_path, INPUTS, flat()) == [0, 1, 5, 77, 127, 128, 200, 254, 255]


def test_trip_point_shifts_every_code_by_its_size(image, tmp_path):
    # a trip of +1 LSB asks for 1 LSB more on TOP_P, so every code drops by one
    assert convert(image, tmp_path, INPUTS[1:-1], flat(trip=LSB)) == [0, 4, 76, 126, 127, 199, 253]
    assert convert(image, tmp_path, INPUTS[1:-2], flat(trip=-LSB)) == [2, 6, 78, 128, 129, 201]


def test_a_larger_p_plate_takes_smaller_steps(image, tmp_path):
    # 2 units more on TOP_P make its steps 0.8 % smaller, and about 115 units of
    # P steps come to 230 LSB, so the code reads about 0.9 LSB high
    high = (230 + 0.5) * LSB
    assert convert(image, tmp_path, [high], flat(p_units=258.0)) == [231]
    assert convert(image, tmp_path, [high], flat(p_units=254.0)) == [229]


def test_never_switched_units_only_set_the_ideal_p_plate(image, tmp_path):
    # without tables the P plate is 127 + p_fixed + 1 units; 130 fixed units
    # make its steps 1 % smaller, which reads about 1 LSB high near the top
    high = (230 + 0.5) * LSB
    assert convert(image, tmp_path, [high], f"unit {UNIT}\np_fixed 128\n") == [230]
    assert convert(image, tmp_path, [high], f"unit {UNIT}\np_fixed 130\n") == [231]
    assert convert(image, tmp_path, [high], f"unit {UNIT}\np_fixed 126\n") == [229]
    # with a capacitance table the count changes nothing
    assert convert(image, tmp_path, [high], flat(extra="p_fixed 100\n")) == [230]


def test_sampling_error_moves_the_held_input(image, tmp_path):
    rows = f"sampling 0 {2 * LSB} 0\nsampling {VREF} {2 * LSB} 0\n"
    assert convert(image, tmp_path, [(100 + 0.5) * LSB], flat(extra=rows)) == [102]
    rows = f"sampling 0 0 {2 * LSB}\nsampling {VREF} 0 {2 * LSB}\n"
    assert convert(image, tmp_path, [(100 + 0.5) * LSB], flat(extra=rows)) == [98]


def test_leakage_into_top_p_raises_the_late_bits(image, tmp_path):
    # 100 nA into 10.24 pF for about 300 ns is close to 3 mV, or 0.4 LSB
    grid = "leak_grid 2 1.8\n" + "".join(f"leak_p {pin} {j} 1e-07\n" for pin in (0, 1.8) for j in range(2))
    low = (100 + 0.75) * LSB
    assert convert(image, tmp_path, [low], flat(extra=grid)) == [101]
    grid = grid.replace("1e-07", "-1e-07")
    assert convert(image, tmp_path, [(100 + 0.25) * LSB], flat(extra=grid)) == [99]


def test_leakage_into_top_n_lowers_the_late_bits_and_alike_leakage_cancels(image, tmp_path):
    def grid(side, amps):
        return "".join(f"leak_{side} {pin} {j} {amps}\n" for pin in (0, 1.8) for j in range(2))
    low = (100 + 0.25) * LSB
    assert convert(image, tmp_path, [low], flat(extra="leak_grid 2 1.8\n" + grid("n", 1e-07))) == [99]
    both = "leak_grid 2 1.8\n" + grid("p", 1e-07) + grid("n", 1e-07)
    assert convert(image, tmp_path, [low, (100 + 0.75) * LSB], flat(extra=both)) == [100, 100]


def test_leakage_follows_the_pin_after_the_sampling_instant(image, tmp_path):
    # 200 nA into TOP_P only while the pin is above 1 V: a low input followed by
    # a high one reads high, the same input followed by a low one does not
    table = "leak_grid 2 1.8\n" + "".join(f"leak_p {pin} {j} {amps}\n" for pin, amps in
                                         ((0, 0), (1.0, 0), (1.01, 2e-07), (1.8, 2e-07)) for j in range(2))
    low = (20 + 0.5) * LSB
    assert convert(image, tmp_path, [low, 1.5], flat(extra=table))[0] == 21
    assert convert(image, tmp_path, [low, 0.2], flat(extra=table))[0] == 20


def test_noise_is_drawn_from_its_seed(image, tmp_path):
    noisy = flat(extra=f"noise 0 {LSB}\nnoise {VREF} {LSB}\nseed 3\n")
    inputs = [(128 + 0.5) * LSB] * 40
    first = convert(image, tmp_path, inputs, noisy)
    again = convert(image, tmp_path, inputs, noisy)
    assert first == again
    assert len(set(first)) > 1
    assert 127 <= sum(first) / len(first) <= 130


@pytest.mark.parametrize("text, message", [
    ("unit 4e-14\nbogus 1\n", "unknown keyword"),
    ("trip 0.5 0\ntrip 0.4 0\n", "not in rising order"),
    ("cap_p 0\n", "bad numbers"),
    ("leak_grid 2 1.8\nleak_p 0 2 1e-9\n", "off the grid"),
    ("leak_grid 2 1.8\nleak_p 0.9 0 1e-9\nleak_p 0.5 0 1e-9\n", "not in rising order"),
    ("leak_grid 2 1.8\nleak_n 0 2 1e-9\n", "off the grid"),
    ("leak_grid 2 1.8\nleak_n 0.2 0\n", "bad numbers"),
])
def test_a_garbled_parameter_file_stops_the_model(image, tmp_path, text, message):
    with pytest.raises(RuntimeError, match=message):
        convert(image, tmp_path, [0.5], text)


def test_a_missing_parameter_file_stops_the_model(image, tmp_path):
    (tmp_path / "inputs.txt").write_text("0.5\n")
    result = subprocess.run(["vvp", "-n", str(image), f"+vref={VREF}", "+inputs=inputs.txt", "+codes=codes.txt",
                             "+trova_analog=none.txt"], cwd=tmp_path, stdout=subprocess.PIPE, text=True)
    assert result.returncode != 0
    assert "cannot open none.txt" in result.stdout


def tracked(image, folder, parameters, inputs=None, sine=None):
    """The held TOP_P at each sampling instant, and the source there."""
    (folder / "parameters.txt").write_text(parameters)
    modelmeasure.run_model(image, folder, "run", VREF, folder / "parameters.txt", inputs=inputs, sine=sine,
                           samples=True)
    table = modelmeasure.read_samples(folder / "run_samples.txt")
    return table["time_ns"], table["source_v"], table["held_v"]


def tau_rows(points, plate=0.0):
    """Tracking rows of (volts, gate ohms, plate farads), with the plate's series resistance."""
    return "source 1000\n" + "".join(f"tracking {volts} {ohms} {plate} {farads}\n" for volts, ohms, farads in points)


TRACK_NS = 4 * 1000.0 / 24.0


def test_tracking_with_one_time_constant_leaves_its_exponential(image, tmp_path):
    # 1 kOhm and 40 pF: tau is 40 ns, so TOP_P closes all but exp(-166.7/40) of each step
    table = tau_rows([(0, 0, 40e-12), (VREF, 0, 40e-12)])
    _, source, held = tracked(image, tmp_path, flat(extra=table), inputs=[0.2, 1.6, 0.2, 1.6, 0.2])
    left = math.exp(-TRACK_NS / 40.0)
    for k in range(1, 5):
        assert held[k] == pytest.approx(source[k] + (held[k - 1] - source[k]) * left, abs=1e-6)
    # the plate's own series resistance adds to the source's: 500 Ohm with
    # 40 pF and 1 kOhm make 60 ns
    table = tau_rows([(0, 0, 40e-12), (VREF, 0, 40e-12)], plate=500.0)
    _, source, held = tracked(image, tmp_path, flat(extra=table), inputs=[0.2, 1.6, 0.2])
    left = math.exp(-TRACK_NS / 60.0)
    assert held[2] == pytest.approx(source[2] + (held[1] - source[2]) * left, abs=1e-6)
    # 10 ns leaves a residue too small to see
    table = tau_rows([(0, 0, 10e-12), (VREF, 0, 10e-12)])
    _, source, held = tracked(image, tmp_path, flat(extra=table), inputs=[0.2, 1.6, 0.2])
    assert held[1:] == pytest.approx(source[1:], abs=1e-6)


def test_tracking_takes_tau_at_the_plate_voltage(image, tmp_path):
    # the gate is slow below 0.9 V only: a rise from 0.2 V starts slowly and a
    # fall from 1.6 V ends slowly, which Euler steps of 1 ps reproduce
    points = [(0.0, 4000.0, 10e-12), (0.9, 4000.0, 10e-12), (0.95, 0.0, 10e-12), (VREF, 0.0, 10e-12)]
    volts = np.array([row[0] for row in points])
    taus = np.array([(1000.0 + row[1]) * row[2] * 1e9 for row in points])
    _, source, held = tracked(image, tmp_path, flat(extra=tau_rows(points)), inputs=[0.2, 1.6, 0.2, 1.6])
    for k in range(1, 4):
        v = held[k - 1]
        for _ in range(int(TRACK_NS * 1000)):
            v += (source[k] - v) / np.interp(v, volts, taus) * 1e-3
        assert held[k] == pytest.approx(v, abs=0.05 * LSB)
    assert abs(held[2] - 0.2) > 10 * abs(held[1] - 1.6)


def test_tracking_a_sine_follows_one_pole_from_the_last_sample(image, tmp_path):
    # tau of 40 ns: the one-pole response to the sine, plus what is left of the
    # start from the last held value when SAMPLE rose
    table = tau_rows([(0, 0, 40e-12), (VREF, 0, 40e-12)])
    sine = modelmeasure.sine_source(VREF, 64, 31)
    times, source, held = tracked(image, tmp_path, flat(extra=table), sine=sine)
    omega = 2 * math.pi * 31 / 64 * 2e6
    tau = 40e-9
    amplitude = float(sine[1].split("=")[1])
    assert source == pytest.approx(VREF / 2 + amplitude * np.sin(omega * times * 1e-9 + 0.3), abs=1e-5)

    def steady(ns):
        return VREF / 2 + amplitude / math.sqrt(1 + (omega * tau) ** 2) * np.sin(
            omega * ns * 1e-9 + 0.3 - math.atan(omega * tau))

    start = times[1:] - TRACK_NS
    expected = steady(times[1:]) + (held[:-1] - steady(start)) * math.exp(-TRACK_NS / 40.0)
    assert held[1:] == pytest.approx(expected, abs=0.05 * LSB)
    # so TOP_P is held well away from the source
    assert np.abs(held[1:] - source[1:]).max() > 20 * LSB


def test_the_ideal_model_samples_the_sine_itself(image, tmp_path):
    times, source, held = tracked(image, tmp_path, "", sine=modelmeasure.sine_source(VREF, 64, 31))
    # the source is held over 1 ns steps at its middle, so within half a step's slope
    assert np.abs(held - source).max() < 2 * math.pi * 0.95e6 * 0.9 * 0.5e-9 * 1.01


@pytest.mark.parametrize("rows, message", [
    ("tracking 0.5 100 1e-11\n", "bad numbers"),
    ("tracking 0.5 100 100 1e-11\n", "one tracking row"),
    ("tracking 0 100 100 1e-11\ntracking 1.8 100 100 -1e-11\n", "not two resistances and a capacitance"),
    ("tracking 0 100 -100 1e-11\ntracking 1.8 100 100 1e-11\n", "not two resistances and a capacitance"),
    ("source -5\ntracking 0 100 100 1e-11\ntracking 1.8 100 100 1e-11\n", "source resistance"),
])
def test_a_garbled_tracking_table_stops_the_model(image, tmp_path, rows, message):
    with pytest.raises(RuntimeError, match=message):
        tracked(image, tmp_path, flat(extra=rows), inputs=[0.5])


def test_run_model_takes_inputs_or_a_sine(image, tmp_path):
    with pytest.raises(ValueError, match="either"):
        modelmeasure.run_model(image, tmp_path, "run", VREF, None)
    with pytest.raises(ValueError, match="either"):
        modelmeasure.run_model(image, tmp_path, "run", VREF, None, inputs=[0.5],
                               sine=modelmeasure.sine_source(VREF, 64, 31))
