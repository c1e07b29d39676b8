import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import vref_step  # noqa: E402
from records import write_codes  # noqa: E402

VDD = 1.8
LSB = VDD / 256
TCLK = 1 / 24e6


def figures(lines):
    return dict(line.split(" = ") for line in lines)


def residues(*values):
    return [np.array(value, dtype=float) for value in values]


def test_known_shift_in_lsb():
    # frames 7 0 7 0 7; level 0's stepped frame moves by 0.7 LSB at b1, level 7's by 0.1 LSB
    base = np.zeros(8)
    moved0 = np.zeros(8)
    moved0[6] = 0.7 * LSB
    moved7 = np.full(8, 0.1 * LSB)
    results = vref_step.evaluate([250, 5, 250, 5, 250], residues(base, base, base, moved0, moved7), LSB)
    assert results[0] == (5, 5, pytest.approx(0.7))
    assert results[7] == (250, 250, pytest.approx(0.1))
    lines = figures(vref_step.report(results))
    assert lines["shift_lsb"] == "0.700"
    assert lines["code_level0_step"] == "5"


@pytest.mark.parametrize("swap", [False, True])
def test_worst_level_either_order(swap):
    base = np.zeros(8)
    small, large = np.full(8, 0.2 * LSB), np.full(8, 0.4 * LSB)
    moved = (large, small) if swap else (small, large)
    results = vref_step.evaluate([250, 5, 250, 5, 250], residues(base, base, base, *moved), LSB)
    lines = figures(vref_step.report(results))
    assert float(lines["shift_lsb"]) == pytest.approx(0.4)
    assert float(lines["shift_level0" if swap else "shift_level7"]) == pytest.approx(0.4)


def test_decisions_after_a_differing_bit_are_left_out():
    # level 0 reads 5 and then 4: b0 differs, so b0's own decision is the last compared
    base = np.zeros(8)
    moved = np.zeros(8)
    moved[7] = 0.6 * LSB
    results = vref_step.evaluate([250, 5, 250, 4, 250], residues(base, base, base, moved, base), LSB)
    assert results[0] == (5, 4, pytest.approx(0.6))
    # 5 against 6 differs first at b1, so a change at b0 does not count
    results = vref_step.evaluate([250, 5, 250, 6, 250], residues(base, base, base, moved, base), LSB)
    assert results[0][2] == pytest.approx(0.0)


def test_wrong_frame_count_fails():
    base = np.zeros(8)
    with pytest.raises(ValueError):
        vref_step.evaluate([250, 5, 250, 5], residues(base, base, base, base), LSB)


def ramp(time, edges, levels):
    signal = np.full_like(time, levels[0])
    for edge, level, previous in zip(edges, levels[1:], levels[:-1]):
        signal = signal + np.clip((time - edge) / 0.5e-9, 0, 1) * (level - previous)
    return signal


def write_run(folder, codes, shifts):
    """Five frames from 281.6 ns; frame f's TOP_P - TOP_N is shifts[f] at every decision; a clean log."""
    shutil.copyfile(ROOT / "tests/cases/cosim_clean.log", folder / "run.log")
    time = np.arange(0, 2740e-9, 0.1e-9)
    instants = [281.6e-9 + 12 * TCLK * f for f in range(5)]
    edges = sorted([t - 4 * TCLK for t in instants] + instants)
    sample = ramp(time, edges, [0] + [VDD, 0] * 5)
    rises = [t + (k + 0.5) * TCLK for t in instants for k in range(8)]
    cmpclk = ramp(time, sorted(rises + [t + TCLK / 2 for t in rises]), [0] + [VDD, 0] * len(rises))
    topp = 0.3 + ramp(time, [t - 10e-9 for t in instants], [0] + list(shifts))
    topn = np.full_like(time, 0.3)
    np.savetxt(folder / "vref_top.txt", np.column_stack([time, time * 0 + 0.1, time * 0 + VDD, topp, topn, cmpclk, sample]),
               header="time v(vin) v(vref) v(xcore.topp) v(xcore.topn) v(lcmpclk) v(lsample)", comments="")
    write_codes(folder / "vref.txt", time, instants, codes, VDD)


def run(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "vref_step.py")], env=env,
                          capture_output=True, text=True)


def test_whole_run(tmp_path):
    write_run(tmp_path, [250, 5, 250, 6, 250], [0, 0, 0, 0.34 * LSB, -0.7 * LSB])
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout.splitlines())
    assert found["code_level0"] == "5" and found["code_level0_step"] == "6"
    assert float(found["shift_level0"]) == pytest.approx(0.34, abs=0.002)
    assert float(found["shift_level7"]) == pytest.approx(0.7, abs=0.002)
    assert float(found["shift_lsb"]) == pytest.approx(0.7, abs=0.002)


def test_missing_or_garbled_run_fails(tmp_path):
    assert run(tmp_path).returncode != 0
    write_run(tmp_path, [250, 5, 250, 5, 250], [0] * 5)
    (tmp_path / "vref_top.txt").write_text("time v(xcore.topp)\n0 0\n1e-9 x\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "shift_lsb" not in result.stdout


def test_logic_out_of_step_fails(tmp_path):
    write_run(tmp_path, [250, 5, 250, 5, 250], [0] * 5)
    assert run(tmp_path).returncode == 0
    shutil.copyfile(ROOT / "tests/cases/cosim_behind.log", tmp_path / "run.log")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "out of step" in result.stderr and "shift_lsb" not in result.stdout
