import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sweeps"))
sys.path.insert(0, str(ROOT / "benches"))
import cmp_trip_cm  # noqa: E402
import record  # noqa: E402

VDD = 1.8
TRIPS = [2.93e-3, 2.07e-3, -0.52e-3, 0.31e-3, -1.46e-3, 0.88e-3]


def search_lines(common, trip, vdd=VDD, low=-3.25e-3, high=3.25e-3, resolution=0.1e-3):
    """Echoed search lines of an ideal comparator that flips at trip, bisected as the bench does."""
    def line(vdiff):
        return f"search {common} {vdiff:.6g} {vdd if vdiff > trip else 0.0:g}"

    lines = [line(low), line(high)]
    while high - low > resolution * 1.0001:
        middle = (low + high) / 2
        lines.append(line(middle))
        if middle > trip:
            high = middle
        else:
            low = middle
    return lines


def log(modes, trips):
    lines = ["Circuit: * trova comparator bench", ""]
    for common, trip in zip(modes, trips):
        lines += search_lines(common, trip)
    return lines


def test_common_modes():
    assert cmp_trip_cm.common_modes(1.8) == [0.03, 0.2, 0.45, 0.9, 1.4, 1.77]
    assert cmp_trip_cm.common_modes(1.62) == [0.03, 0.2, 0.45, 0.81, 1.22, 1.59]


def test_trips_from_log_known():
    modes = cmp_trip_cm.common_modes(VDD)
    trips = cmp_trip_cm.trips_from_log(log(modes, TRIPS), VDD, modes)
    assert [common for common, _ in trips] == modes
    for (_, found), trip in zip(trips, TRIPS):
        assert found == pytest.approx(trip, abs=0.05e-3)


def test_trips_from_log_missing_mode():
    modes = cmp_trip_cm.common_modes(VDD)
    with pytest.raises(ValueError):
        cmp_trip_cm.trips_from_log(log(modes[:-1], TRIPS), VDD, modes)


def test_trips_from_log_extra_mode():
    modes = cmp_trip_cm.common_modes(VDD)
    lines = log(modes, TRIPS) + search_lines(1.0, 0.0)
    with pytest.raises(ValueError):
        cmp_trip_cm.trips_from_log(lines, VDD, modes)


def test_trips_from_log_garbled():
    modes = cmp_trip_cm.common_modes(VDD)
    lines = log(modes, TRIPS)
    lines[5] = "search 0.03 0.001"
    with pytest.raises(ValueError):
        cmp_trip_cm.trips_from_log(lines, VDD, modes)


def test_trips_from_log_unbracketed():
    # a trip point outside the bracket leaves one side never seen
    modes = cmp_trip_cm.common_modes(VDD)
    with pytest.raises(ValueError):
        cmp_trip_cm.trips_from_log(log(modes, TRIPS[:-1] + [9e-3]), VDD, modes)


def test_figure_lines_spread_both_orders():
    modes = cmp_trip_cm.common_modes(VDD)
    for trips in (TRIPS, TRIPS[::-1]):
        lines = cmp_trip_cm.figure_lines(list(zip(modes, trips)))
        figures = dict(line.split(" = ") for line in lines)
        assert float(figures["spread_mv"]) == pytest.approx(4.39, abs=1e-4)
    assert float(figures["trip_30mv_mv"]) == pytest.approx(0.88)
    assert float(figures["trip_1770mv_mv"]) == pytest.approx(2.93)
    assert len(figures) == 7


def test_table_round_trip(tmp_path):
    modes = cmp_trip_cm.common_modes(VDD)
    path = tmp_path / "trips.txt"
    cmp_trip_cm.write_table(path, list(zip(modes, TRIPS)), "test")
    rows = record.read_trip_table(path)
    assert [common for common, _ in rows] == pytest.approx(modes)
    assert [trip for _, trip in rows] == pytest.approx([trip * 1e3 for trip in TRIPS])


def test_main_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(RuntimeError):
        cmp_trip_cm.main()
