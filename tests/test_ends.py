import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import ends  # noqa: E402
from records import write_codes  # noqa: E402

VDD = 1.8
TCLK = 1 / 24e6
RIGHT = {"ends": [0, 255, 1, 254, 2, 253], "carries": [127, 251, 127, 251]}


def figures(lines):
    return dict(line.split(" = ") for line in lines)


def conversions(codes):
    return [(1e-6 * n, code) for n, code in enumerate(codes)]


def test_figure_names():
    assert ends.figure_name(0.25) == "0p25"
    assert ends.figure_name(255.75) == "255p75"
    assert ends.figure_name(127.25) == "127p25"


def test_inputs_match_the_deck():
    # the post script's inputs must be the deck's, in the deck's order
    text = (ROOT / "benches" / "adc_ends.sp").read_text()
    line = next(line for line in text.splitlines() if line.startswith(".param input0="))
    deck = [float(word.split("=")[1]) for word in line.split()[1:]]
    assert deck == ends.INPUTS["ends"]
    text = (ROOT / "benches" / "adc_carries.sp").read_text()
    line = next(line for line in text.splitlines() if line.startswith(".param input0="))
    deck = [float(word.split("=")[1]) for word in line.split()[1:]]
    assert deck == ends.INPUTS["carries"]


def test_right_codes_give_a_quarter():
    results = ends.input_errors(ends.INPUTS["ends"], conversions(RIGHT["ends"]))
    lines = figures(ends.report(ends.INPUTS["ends"], results))
    assert lines["code_0p25"] == "0" and lines["code_255p75"] == "255"
    assert lines["err_2p25"] == "0.250"
    assert lines["err_lsb"] == "0.250"
    # rising input order
    assert list(lines)[:4] == ["code_0p25", "err_0p25", "code_1p25", "err_1p25"]


@pytest.mark.parametrize("bad, other", [(0, 5), (5, 0)])
def test_worst_error_either_order(bad, other):
    codes = list(RIGHT["ends"])
    codes[bad] += 2 if ends.INPUTS["ends"][bad] < 128 else -2
    codes[other] += 1 if ends.INPUTS["ends"][other] < 128 else -1
    results = ends.input_errors(ends.INPUTS["ends"], conversions(codes))
    lines = figures(ends.report(ends.INPUTS["ends"], results))
    assert float(lines["err_lsb"]) == pytest.approx(2.25)
    name = ends.figure_name(ends.INPUTS["ends"][other])
    assert float(lines[f"err_{name}"]) == pytest.approx(1.25)


def frame_record(folder, name, codes, inputs, delay=4.5e-9):
    """Files of a run: SAMPLE falling every 12 cycles from 281.6 ns, the pin moving delay after
    each instant, DONE with the code 8.5 cycles after each instant, and a clean log."""
    shutil.copyfile(ROOT / "tests/cases/cosim_clean.log", folder / "run.log")
    step = 0.1e-9
    instants = [281.6e-9 + 12 * TCLK * n for n in range(len(codes))]
    stop = instants[-1] + 12 * TCLK
    time = np.arange(0, stop, step)
    sample = np.zeros_like(time)
    pin = np.full_like(time, inputs[0] * VDD / 256)
    for n, instant in enumerate(instants):
        sample[(time > instant - 4 * TCLK) & (time < instant)] = VDD
        rail = 0.98 if inputs[n] < 128 else 0.02
        pin[time > instant + delay] = rail * VDD
        if n + 1 < len(inputs):
            pin[time > instant + 8 * TCLK] = inputs[n + 1] * VDD / 256
    write_codes(folder / f"{name}.txt", time, instants, codes, VDD)
    np.savetxt(folder / f"{name}_top.txt", np.column_stack([time, pin, sample]),
               header="time v(vin) v(lsample)", comments="")


def run(folder, *arguments):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "ends.py"), *arguments], env=env,
                          capture_output=True, text=True)


@pytest.mark.parametrize("name", ["ends", "carries"])
def test_whole_run_known_codes(tmp_path, name):
    codes = list(RIGHT[name])
    codes[2] += 1
    frame_record(tmp_path, name, codes, ends.INPUTS[name])
    result = run(tmp_path, name)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout.splitlines())
    value = ends.INPUTS[name][2]
    assert found[f"code_{ends.figure_name(value)}"] == str(codes[2])
    assert float(found["err_lsb"]) == pytest.approx(abs(value - (codes[2] + 0.5)))


@pytest.mark.parametrize("delay", [-3e-9, 30e-9])
def test_pin_outside_the_frame_fails(tmp_path, delay):
    frame_record(tmp_path, "ends", RIGHT["ends"], ends.INPUTS["ends"], delay=delay)
    result = run(tmp_path, "ends")
    assert result.returncode != 0
    assert "err_lsb" not in result.stdout


def test_missing_or_garbled_run_fails(tmp_path):
    assert run(tmp_path, "ends").returncode != 0
    frame_record(tmp_path, "ends", RIGHT["ends"], ends.INPUTS["ends"])
    (tmp_path / "ends.txt").write_text("time v(done)\n0 0\n1e-9 x\n")
    assert run(tmp_path, "ends").returncode != 0
    assert run(tmp_path, "sides").returncode != 0
    assert run(tmp_path).returncode != 0


def test_wrong_count_of_conversions_fails(tmp_path):
    frame_record(tmp_path, "carries", RIGHT["ends"], ends.INPUTS["ends"])
    assert run(tmp_path, "carries").returncode != 0


def test_logic_out_of_step_fails(tmp_path):
    frame_record(tmp_path, "ends", RIGHT["ends"], ends.INPUTS["ends"])
    assert run(tmp_path, "ends").returncode == 0
    shutil.copyfile(ROOT / "tests/cases/cosim_behind.log", tmp_path / "run.log")
    result = run(tmp_path, "ends")
    assert result.returncode != 0
    assert "out of step" in result.stderr and "err_lsb" not in result.stdout
