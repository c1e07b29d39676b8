import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sweeps"))
import decisions  # noqa: E402

VDD = 1.8
LSB = VDD / 256
STEP = 1e-11


def frames(residues, commons, pulses=8):
    """SAMPLE falling at the start of each frame, then CMPCLK pulses at 10 ns pitch.

    TOP_P and TOP_N hold the given residue and common mode from 2 ns before each
    pulse until it ends.
    """
    length = 100e-9
    time = np.arange(0, length * len(residues), STEP)
    sample = np.full_like(time, VDD)
    clock = np.zeros_like(time)
    topp = np.full_like(time, VDD / 2)
    topn = np.full_like(time, VDD / 2)
    for frame, (frame_residues, frame_commons) in enumerate(zip(residues, commons)):
        start = frame * length
        sample[(time > start + 1e-9) & (time < start + length - 5e-9)] = 0
        for k in range(pulses):
            rise = start + 10e-9 + 10e-9 * k
            clock[(time >= rise) & (time < rise + 4e-9)] = VDD
            held = (time >= rise - 2e-9) & (time < rise + 4e-9)
            difference = frame_residues[k] * LSB
            topp[held] = frame_commons[k] + difference / 2
            topn[held] = frame_commons[k] - difference / 2
    return time, topp, topn, clock, sample


def test_known_decisions():
    residues = [[120.0, -60.0, 30.0, 1.5, -0.5, 8.0, 4.0, -2.5], [-0.2] * 8]
    commons = [[1.3, 0.9, 0.6, 0.45, 0.3, 0.2, 0.1, 0.03], [0.02 + 0.01 * k for k in range(8)]]
    found = decisions.decisions(*frames(residues, commons), VDD)
    assert len(found) == 16
    assert found[0][:2] == (0, 7)
    assert found[7][:2] == (0, 0)
    assert found[3][2] == pytest.approx(0.45, abs=1e-6)
    assert found[3][3] == pytest.approx(1.5, abs=1e-3)
    assert found[4][3] == pytest.approx(-0.5, abs=1e-3)
    assert found[8][:2] == (1, 7)
    assert decisions.summary(found) == (pytest.approx(0.02, abs=1e-6), pytest.approx(0.45, abs=1e-6))


def test_summary_both_orders():
    found = [(0, 1, 0.5, 0.3), (0, 0, 0.1, -1.0), (0, 2, 0.9, 30.0)]
    assert decisions.summary(found) == (0.1, 0.5)
    assert decisions.summary(found[::-1]) == (0.1, 0.5)
    with pytest.raises(ValueError):
        decisions.summary([(0, 7, 1.3, 120.0)])


def test_missing_decision_fails():
    residues = [[1.0] * 8]
    commons = [[0.5] * 8]
    with pytest.raises(ValueError, match="7 decisions"):
        decisions.decisions(*frames(residues, commons, pulses=7), VDD)


def test_no_sample_fails():
    time, topp, topn, clock, sample = frames([[1.0] * 8], [[0.5] * 8])
    with pytest.raises(ValueError, match="SAMPLE"):
        decisions.decisions(time, topp, topn, clock, np.full_like(time, VDD), VDD)


def test_garbled_table(tmp_path):
    path = tmp_path / "levels_top.txt"
    path.write_text("time v(xcore.topp) v(xcore.topn)\n0 0.1 0.2\n1e-9 0.1 x\n")
    with pytest.raises(ValueError):
        decisions.main([str(path), "--vdd", "1.8"])
