import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "measure"))
import rails  # noqa: E402
from adcmeasure import level_vin  # noqa: E402
from records import write_codes  # noqa: E402

VDD = 1.8
TCLK = 1 / 24e6
RIGHT = {0: 5, 1: 40, 2: 75, 3: 110, 4: 145, 5: 180, 6: 215, 7: 250}


def figures(lines):
    return dict(line.split(" = ") for line in lines)


def test_orders_match_the_deck():
    # the deck's level for conversion i is abs(7 nearer - base_i)
    text = (ROOT / "benches" / "adc_rails.sp").read_text()
    bases = [int(base) for base in re.findall(r"f\d=\{0\.02 \+ 0\.96\*abs\(top - (\d)\)/7\}", text)]
    assert bases == rails.order(0)
    assert [7 - base for base in bases] == rails.order(1)
    assert ".param top={7*nearer}" in text


def test_rails_alternate_from_vref():
    assert [rails.rail(index, VDD) for index in range(4)] == [VDD, 0.0, VDD, 0.0]
    with pytest.raises(ValueError):
        rails.order(2)


def test_first_error_is_the_first_conversion_not_the_worst():
    levels = rails.order(1)
    conversions = [(1e-6 * n, RIGHT[level] + (3 if level == 2 else 1 if level == 7 else 0))
                   for n, level in enumerate(levels)]
    results, first = rails.evaluate(conversions, levels, VDD)
    assert first == pytest.approx(abs(level_vin(7, VDD) / (VDD / 256) - 251.5))
    assert results[2][0] == 78
    assert max(error for _, error in results.values()) == pytest.approx(78.5 - level_vin(2, VDD) / (VDD / 256))


@pytest.mark.parametrize("bad, other", [(0, 5), (5, 0)])
def test_worst_error_either_order(bad, other):
    levels = rails.order(0)
    codes = [RIGHT[level] for level in levels]
    codes[bad] += 3
    codes[other] += 1
    results, _ = rails.evaluate([(1e-6 * n, code) for n, code in enumerate(codes)], levels, VDD)
    lines = figures(rails.report(results))
    assert float(lines["err_lsb"]) == pytest.approx(abs(level_vin(levels[bad], VDD) / (VDD / 256)
                                                        - (codes[bad] + 0.5)), abs=1e-3)
    assert lines[f"code_level{levels[other]}"] == str(codes[other])


def frame_record(folder, nearer, codes, delay=4.5e-9, swap=False):
    """Files of a run: SAMPLE falling every 12 cycles from 281.6 ns, each level held to delay
    after its instant, then the pin at its rail (or the other one) until the next window,
    DONE with the code 8.5 cycles after each instant, and a clean log."""
    shutil.copyfile(ROOT / "tests/cases/cosim_clean.log", folder / "run.log")
    levels = rails.order(nearer)
    step = 0.1e-9
    instants = [281.6e-9 + 12 * TCLK * n for n in range(len(levels))]
    time = np.arange(0, instants[-1] + 12 * TCLK, step)
    sample = np.zeros_like(time)
    pin = np.full_like(time, level_vin(levels[0], VDD))
    for n, instant in enumerate(instants):
        sample[(time > instant - 4 * TCLK) & (time < instant)] = VDD
        pin[time > instant + delay] = rails.rail(n + swap, VDD)
        if n + 1 < len(levels):
            pin[time > instant + 8 * TCLK] = level_vin(levels[n + 1], VDD)
    write_codes(folder / "rails.txt", time, instants, codes, VDD)
    np.savetxt(folder / "rails_top.txt", np.column_stack([time, pin, sample]),
               header="time v(vin) v(lsample)", comments="")


def run(folder, nearer="0.0"):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    if nearer is not None:
        env["SIGNOFF_NEARER"] = nearer
    return subprocess.run([sys.executable, str(ROOT / "benches" / "rails.py")], env=env,
                          capture_output=True, text=True)


@pytest.mark.parametrize("nearer", [0, 1])
def test_whole_run_known_codes(tmp_path, nearer):
    levels = rails.order(nearer)
    codes = [RIGHT[level] for level in levels]
    codes[0] += 2
    frame_record(tmp_path, nearer, codes)
    result = run(tmp_path, f"{nearer}.0")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout.splitlines())
    error = abs(level_vin(levels[0], VDD) / (VDD / 256) - (codes[0] + 0.5))
    assert found[f"code_level{levels[0]}"] == str(codes[0])
    assert float(found["first_err_lsb"]) == pytest.approx(error, abs=1e-3)
    assert float(found["err_lsb"]) == pytest.approx(error, abs=1e-3)


@pytest.mark.parametrize("nearer", [0, 1])
def test_pin_at_the_other_rail_fails(tmp_path, nearer):
    frame_record(tmp_path, nearer, [RIGHT[level] for level in rails.order(nearer)], swap=True)
    result = run(tmp_path, f"{nearer}.0")
    assert result.returncode != 0
    assert "err_lsb" not in result.stdout


@pytest.mark.parametrize("nearer, delay", [(0, -3e-9), (1, -3e-9), (0, 30e-9), (1, 30e-9)])
def test_pin_outside_the_frame_fails(tmp_path, nearer, delay):
    frame_record(tmp_path, nearer, [RIGHT[level] for level in rails.order(nearer)], delay=delay)
    result = run(tmp_path, f"{nearer}.0")
    assert result.returncode != 0
    assert "err_lsb" not in result.stdout


def test_wrong_order_fails(tmp_path):
    # a run of the nearer order read as the opposite one holds the wrong levels
    frame_record(tmp_path, 1, [RIGHT[level] for level in rails.order(1)])
    assert run(tmp_path, "1.0").returncode == 0
    assert run(tmp_path, "0.0").returncode != 0


def test_missing_or_garbled_run_fails(tmp_path):
    assert run(tmp_path).returncode != 0
    frame_record(tmp_path, 0, [RIGHT[level] for level in rails.order(0)])
    assert run(tmp_path, None).returncode != 0
    assert run(tmp_path, "2.0").returncode != 0
    (tmp_path / "rails.txt").write_text("time v(done)\n0 0\n1e-9 x\n")
    assert run(tmp_path).returncode != 0


def test_logic_out_of_step_fails(tmp_path):
    frame_record(tmp_path, 0, [RIGHT[level] for level in rails.order(0)])
    assert run(tmp_path).returncode == 0
    shutil.copyfile(ROOT / "tests/cases/cosim_behind.log", tmp_path / "run.log")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "out of step" in result.stderr and "err_lsb" not in result.stdout
