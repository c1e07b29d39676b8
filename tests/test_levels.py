import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import levels  # noqa: E402

# ideal codes of the eight levels at any supply: floor((0.02 + 0.96 k / 7) 256)
IDEAL = {0: 5, 1: 40, 2: 75, 3: 110, 4: 145, 5: 180, 6: 215, 7: 250}


def conversions(codes_by_level):
    return [(1e-6 * n, codes_by_level[level]) for n, level in enumerate(levels.ORDER)]


def figures(lines):
    return dict(line.split(" = ") for line in lines)


def test_ideal_codes_known_errors():
    results = levels.evaluate(conversions(IDEAL), 1.8)
    assert results[0][1] == pytest.approx(0.38, abs=1e-9)
    assert results[3][1] == pytest.approx(0.054, abs=1e-3)
    assert results[4][1] == pytest.approx(0.054, abs=1e-3)
    assert results[7][1] == pytest.approx(0.38, abs=1e-9)
    assert figures(levels.report(results))["err_lsb"] == "0.380"


def test_codes_follow_conversion_order():
    # level 7 is the second conversion, level 0 the first
    codes = dict(IDEAL)
    codes[7] = 252
    results = levels.evaluate(conversions(codes), 1.8)
    assert results[7] == (252, pytest.approx(1.62, abs=1e-9))
    assert results[0] == (5, pytest.approx(0.38, abs=1e-9))


@pytest.mark.parametrize("bad_level, other_level", [(0, 7), (7, 0)])
def test_worst_error_either_order(bad_level, other_level):
    codes = dict(IDEAL)
    codes[bad_level] += 2
    codes[other_level] -= 1
    lines = figures(levels.report(levels.evaluate(conversions(codes), 1.8)))
    worst = max(float(lines[f"err_level{bad_level}"]), float(lines[f"err_level{other_level}"]))
    assert float(lines["err_lsb"]) == pytest.approx(worst)
    assert float(lines["err_lsb"]) > 1.5


def test_wrong_count_of_conversions_fails():
    with pytest.raises(ValueError):
        levels.evaluate(conversions(IDEAL)[:7], 1.8)
    with pytest.raises(ValueError):
        levels.evaluate(conversions(IDEAL) + [(9e-6, 3)], 1.8)


def test_missing_run_file_fails(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "levels.py")], env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "err_lsb" not in result.stdout


def test_garbled_run_file_fails(tmp_path):
    (tmp_path / "levels.txt").write_text("time v(done)\n0 0\n1e-9 x\n")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "levels.py")], env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0


def top_record(folder, delay=4.5e-9, instants=None):
    """SAMPLE falling at each frame's sampling instant, the pin moving to the next level delay after it,
    and the log of a run that finished in step with its logic."""
    shutil.copyfile(ROOT / "tests/cases/cosim_clean.log", folder / "run.log")
    step = 1e-9
    time = np.arange(0, 8200) * step
    instants = instants if instants is not None else [281.6e-9 + 500e-9 * n for n in range(8)]
    sample = np.zeros_like(time)
    pin = np.full_like(time, 0.036)
    for n, instant in enumerate(instants):
        sample[(time > instant - 167e-9) & (time < instant)] = 1.8
        if n + 1 < len(instants):
            pin[time > instant + delay] = 1.8 * (0.02 + 0.96 * levels.ORDER[n + 1] / 7)
    np.savetxt(folder / "levels_top.txt", np.column_stack([time, pin, sample]),
               header="time v(vin) v(lsample)", comments="")
    return time, pin, sample


def test_pin_moves_within_each_frame(tmp_path):
    time, pin, sample = top_record(tmp_path)
    delays = levels.check_pin(time, pin, sample, 1.8)
    assert len(delays) == 7
    assert max(delays) == pytest.approx(4.5e-9, abs=1.1e-9)


@pytest.mark.parametrize("delay", [-5e-9, 25e-9])
def test_pin_outside_the_frame_fails(tmp_path, delay):
    time, pin, sample = top_record(tmp_path, delay=delay)
    with pytest.raises(ValueError):
        levels.check_pin(time, pin, sample, 1.8)


def test_missing_sampling_instant_fails(tmp_path):
    time, pin, sample = top_record(tmp_path, instants=[281.6e-9 + 500e-9 * n for n in range(7)])
    with pytest.raises(ValueError):
        levels.check_pin(time, pin, sample, 1.8)


def test_whole_record_known_codes(tmp_path):
    # eight DONE pulses carrying the ideal codes, one bit of level 4 flipped
    codes = dict(IDEAL)
    codes[4] = 145 ^ 0b100
    step = 1e-9
    time = np.arange(0, 8200) * step
    done = np.zeros_like(time)
    bits = np.zeros((8, len(time)))
    for n, level in enumerate(levels.ORDER):
        start = 500 + 1000 * n
        done[start:start + 40] = 1.8
        for position in range(8):
            if codes[level] >> (7 - position) & 1:
                bits[position, start - 20:start + 980] = 1.8
    header = "time v(done) " + " ".join(levels.BITS)
    rows = np.column_stack([time, done] + list(bits))
    np.savetxt(tmp_path / "levels.txt", rows, header=header, comments="")
    top_record(tmp_path)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "levels.py")], env=env,
                            capture_output=True, text=True, check=True)
    found = figures(result.stdout.split("\n")[:-1])
    assert found["code_level4"] == str(145 ^ 0b100)
    assert found["code_level3"] == "110"
    assert float(found["err_lsb"]) == pytest.approx(abs(145.554 - (149 + 0.5)), abs=1e-3)

    # the same codes with the pin moving before the sampling instants
    top_record(tmp_path, delay=-5e-9)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "levels.py")], env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "err_lsb" not in result.stdout


def test_logic_out_of_step_fails(tmp_path):
    test_whole_record_known_codes(tmp_path)
    top_record(tmp_path)
    shutil.copyfile(ROOT / "tests/cases/cosim_behind.log", tmp_path / "run.log")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "levels.py")], env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "out of step" in result.stderr and "err_lsb" not in result.stdout
