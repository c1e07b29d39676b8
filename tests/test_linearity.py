# Static linearity and the mismatch SNDR spread of the model (make linearity)
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sweeps"))

import linearity  # noqa: E402

CASES = ROOT / "tests" / "cases"


def ideal_ramp(lsb=0.01, steps=32, wide=None):
    ramp = np.arange(1, 256 * steps) * lsb / steps
    edges = np.arange(1, 256) * lsb
    if wide is not None:
        # code `wide` is half an LSB wider, every later transition moved up
        edges[wide:] += 0.5 * lsb
    codes = np.searchsorted(edges, ramp, side="right")
    return ramp, codes


def test_ideal_ramp_has_no_error():
    ramp, codes = ideal_ramp()
    levels = linearity.transitions(ramp, codes, 0.01)
    assert levels[0] == pytest.approx(1.0, abs=1 / 32 + 1e-9)
    dnl, inl = linearity.linearity(levels)
    assert np.abs(dnl).max() < 0.05
    assert np.abs(inl).max() < 0.05


def test_one_wide_code_shows_in_dnl_at_its_place():
    ramp, codes = ideal_ramp(wide=100)
    dnl, inl = linearity.linearity(linearity.transitions(ramp, codes, 0.01))
    assert np.argmax(dnl) == 99
    assert dnl.max() == pytest.approx(0.5, abs=0.05)
    # the end-point line spreads the extra half LSB over 254 codes: INL falls
    # to code 100, jumps by half an LSB, then falls back to zero
    assert inl.min() == pytest.approx(-99 * 0.5 / 254, abs=0.01)
    assert inl.max() == pytest.approx(0.5 - 100 * 0.5 / 254, abs=0.01)
    assert np.argmax(inl) == 100


def test_transitions_fail_on_a_missing_top_code_and_a_falling_ramp():
    ramp, codes = ideal_ramp()
    with pytest.raises(ValueError, match="code 255 never reached"):
        linearity.transitions(ramp, np.minimum(codes, 254), 0.01)
    with pytest.raises(ValueError, match="does not rise"):
        linearity.transitions(ramp[::-1], codes, 0.01)


def test_mismatch_trips_in_volts(tmp_path):
    path = tmp_path / "sample_01.txt"
    path.write_text("# header\n# common_mode_v trip_mv\n0.0300 -5.0000\n0.9000 1.7000\n")
    assert linearity.mismatch_trips(path) == {0.03: pytest.approx(-5e-3), 0.9: pytest.approx(1.7e-3)}
    path.write_text("0.0300 -5.0000 7\n0.9 1\n")
    with pytest.raises(ValueError, match="cannot read"):
        linearity.mismatch_trips(path)
    path.write_text("# only one\n0.03 1\n")
    with pytest.raises(ValueError, match="fewer than two"):
        linearity.mismatch_trips(path)


def test_with_trips_replaces_only_the_trip_table():
    text = "fixed_p -0.7\ntrip 0.03 -0.0005\nnoise 0.03 0.003\ntrip 0.9 -0.0001\n"
    out = linearity.with_trips(text, {0.9: 2e-3, 0.2: -1e-3})
    assert out.splitlines() == ["fixed_p -0.7", "noise 0.03 0.003", "trip 0.2 -0.001", "trip 0.9 0.002"]


def test_corner_supply(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.temp -20\n.param vdd=1.62\n")
    assert linearity.corner_supply(header) == 1.62
    header.write_text("* ss\n.temp -20\n")
    with pytest.raises(ValueError, match="no .param vdd"):
        linearity.corner_supply(header)


def sndr_points(values):
    return [(linearity.frequency(cycles), value) for cycles, value in zip(linearity.FREQUENCY_CYCLES, values)]


def test_record_rewrites_between_markers_only():
    points = sndr_points([48.1, 48.0, 47.5, 47.0, 46.4, 45.2, 44.0])
    results = {"tt": {"vdd": 1.8, "dnl_min": -0.4, "dnl_max": 0.45, "inl_min": -0.01,
                      "inl_max": 0.65, "missing": 0, "sndr_db": 44.0, "frequencies": points,
                      "holds_to": linearity.holds_to(points),
                      "tau": [(0.0, 10e-9), (0.9, 20e-9), (1.2, 25e-9), (1.8, 13e-9)]}}
    page = "Intro.\n\n.. begin linearity\nold\n.. end linearity\n\nAfter.\n"
    out = linearity.record(results, [47.2, 38.6, 46.2], page, "``make linearity`` on commit abc1234")
    assert out.startswith("Intro.") and out.endswith("After.\n")
    assert "old" not in out
    assert "+0.45" in out and "+0.65" in out and "44.00" in out
    assert "abc1234" in out
    # 10.3, 100.1 and 951.7 kHz in the frequency table, and the crossing between 600 and 800 kHz
    assert "   * - 10.3\n     - 48.10" in out and "   * - 100.1\n     - 48.00" in out
    assert "   * - 951.7\n     - 44.00" in out
    assert "   * - 46 dB held up to (kHz)\n     - 661" in out
    assert "38.60 to 47.20 dB, median 46.20 dB" in out
    # time constants at 0, VDD/2 and VDD, the largest where it is
    assert "   * - 0\n     - 10.0" in out and "   * - VDD/2\n     - 20.0" in out and "   * - VDD\n     - 13.0" in out
    assert "   * - 3 VDD/4\n     - 22.0" in out
    assert "   * - Largest\n     - 25.0 at 1.20 V" in out
    with pytest.raises(ValueError, match="markers"):
        linearity.record(results, [], "no markers here\n")


def test_holds_to_interpolates_the_crossing_in_log_frequency():
    # 46 dB halfway between 47 dB at 100 kHz and 45 dB at 400 kHz: 200 kHz
    assert linearity.holds_to([(1e4, 48.0), (1e5, 47.0), (4e5, 45.0), (1e6, 40.0)]) == pytest.approx(2e5)
    # the first point below the line counts, not a later one above it
    assert linearity.holds_to([(1e4, 48.0), (1e5, 45.0), (4e5, 47.0)]) == pytest.approx(1e5 * 10 ** (-1 / 3))
    assert linearity.holds_to([(1e4, 45.0), (1e5, 47.0)]) is None
    assert linearity.holds_to([(1e4, 47.0), (1e5, 46.0)]) == 1e5
    with pytest.raises(ValueError, match="rising"):
        linearity.holds_to([(1e5, 47.0), (1e4, 45.0)])
    with pytest.raises(ValueError, match="no SNDR"):
        linearity.holds_to([])


def test_frequency_table_is_coherent():
    import math
    for cycles in linearity.FREQUENCY_CYCLES:
        assert math.gcd(cycles, linearity.SINE_COUNT) == 1
    assert set(linearity.TABLE_CYCLES) <= set(linearity.FREQUENCY_CYCLES)
    assert [round(linearity.frequency(cycles) / 1e3) for cycles in linearity.TABLE_CYCLES] == [10, 100, 952]


def test_run_name_names_the_commit():
    name = linearity.run_name("make linearity")
    assert name.startswith("``make linearity`` on commit ")
    assert len(name.split()[4].rstrip(",")) >= 7


def test_time_constants_add_the_source_to_the_gate():
    text = "unit 4e-14\nsource 1000\ntracking 0 20 100 1e-11\ntracking 1.8 500 0 1.02e-11\ntrip 0 0\n"
    assert linearity.time_constants(text) == [(0.0, pytest.approx(11.2e-9)), (1.8, pytest.approx(15.3e-9))]
    with pytest.raises(ValueError, match="no source"):
        linearity.time_constants("tracking 0 20 0 1e-11\ntracking 1.8 500 0 1.02e-11\n")
    with pytest.raises(ValueError, match="no source"):
        linearity.time_constants("source 1000\ntracking 0 20 0 1e-11\n")
    with pytest.raises(ValueError, match="cannot read"):
        linearity.time_constants("source 1000\ntracking 0 20 1e-11\ntracking 1.8 500 0 1.02e-11\n")
