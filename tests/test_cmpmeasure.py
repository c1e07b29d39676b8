import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "measure"))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import cmp_cm  # noqa: E402
import cmpmeasure  # noqa: E402
from adcmeasure import read_wrdata  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.8


def case(name):
    return os.path.join(CASES, name)


def lines(name):
    with open(case(name)) as handle:
        return handle.read().splitlines()


# search log

def test_parse_search():
    found = cmpmeasure.parse_search(lines("cmp_search.log"), VDD)
    assert sorted(found) == [0.03, 0.39]
    assert len(found[0.03]) == 8
    assert found[0.03][0] == (pytest.approx(-0.00315), False)
    assert found[0.03][1] == (pytest.approx(0.00325), True)
    assert found[0.39][1] == (pytest.approx(0.00315), False)


@pytest.mark.parametrize("name", [
    "cmp_search_garbled.log",
    "cmp_search_short.log",
    "cmp_search_midlevel.log",
    "cmp_search_none.log",
])
def test_parse_search_rejects(name):
    with pytest.raises(ValueError):
        cmpmeasure.parse_search(lines(name), VDD)


def test_parse_search_no_lines():
    with pytest.raises(ValueError):
        cmpmeasure.parse_search([], VDD)


# metastable probes

def test_parse_search_skips_reprobed():
    found = cmpmeasure.parse_search(lines("cmp_search_unresolved.log"), VDD)
    assert sorted(found) == [0.39, 0.9]
    assert len(found[0.9]) == 9
    assert (pytest.approx(0.000875), True) in found[0.9]
    assert all(vdiff != pytest.approx(0.00085) for vdiff, _ in found[0.9])
    assert cmpmeasure.trip_point(found[0.9], cmp_cm.RESOLUTION) == pytest.approx(0.8492185e-3, abs=1e-9)
    assert cmpmeasure.trip_point(found[0.39], cmp_cm.RESOLUTION) == pytest.approx(-1.22656e-3, abs=1e-9)


@pytest.mark.parametrize("name", ["cmp_search_unresolved_cut.log", "cmp_search_unresolved_garbled.log"])
def test_parse_search_rejects_unresolved(name):
    with pytest.raises(ValueError):
        cmpmeasure.parse_search(lines(name), VDD)


@pytest.mark.parametrize("damage", ["next mode", "twice", "still mid-rail", "logic level",
                                    "not numeric", "not finite", "extra value"])
def test_parse_search_rejects_unresolved_variants(damage):
    log = lines("cmp_search_unresolved.log")
    index = log.index("unresolved 0.9 0.00085 0.93121")
    if damage == "next mode":
        log = log[:index + 1] + [line for line in log[index + 1:] if not line.startswith("search 0.9")]
    elif damage == "twice":
        log.insert(index + 1, "unresolved 0.9 0.000875 0.88")
    elif damage == "still mid-rail":
        log[log.index("search 0.9 0.000875 1.79959")] = "search 0.9 0.000875 0.88"
    elif damage == "logic level":
        log[index] = "unresolved 0.9 0.00085 1.79959"
    elif damage == "not numeric":
        log[index] = "unresolved 0.9 0.00085 0.9312x"
    elif damage == "not finite":
        log[index] = "unresolved 0.9 nan 0.93121"
    else:
        log[index] = "unresolved 0.9 0.00085 0.93121 1.8"
    with pytest.raises(ValueError):
        cmpmeasure.parse_search(log, VDD)


def reprobed_search(trip, common=0.9, center=0.05e-3):
    """Echoed lines of a comparator that is metastable within 1 uV of trip, searched as the deck does."""
    echoed = []

    def probe(vdiff):
        vdiff = float(f"{vdiff:.6g}")
        if abs(vdiff - trip) < 1e-6:
            echoed.append(f"unresolved {common} {vdiff:.6g} 0.9")
            vdiff += cmp_cm.REPROBE_STEP
        echoed.append(f"search {common} {vdiff:.6g} {VDD if vdiff > trip else 0.0:g}")
        return vdiff, vdiff > trip

    width = cmp_cm.HALF_WIDTH
    low, low_high = probe(center - width)
    high, high_high = probe(center + width)
    while low_high == high_high:
        width *= 2
        low, low_high = probe(center - width)
        high, high_high = probe(center + width)
    while high - low > cmp_cm.RESOLUTION * 1.0001:
        middle, middle_high = probe((low + high) / 2)
        if middle_high == low_high:
            low = middle
        else:
            high = middle
    return echoed


@pytest.mark.parametrize("trip", [0.85e-3, 0.05e-3, -3.15e-3, 3.25e-3])
def test_trip_point_reprobed_on_probe(trip):
    echoed = reprobed_search(trip)
    assert any(line.startswith("unresolved") for line in echoed)
    found = cmpmeasure.parse_search(echoed, VDD)
    assert cmpmeasure.trip_point(found[0.9], cmp_cm.RESOLUTION) == pytest.approx(trip, abs=0.05e-3)


def test_search_block_reprobes():
    text = cmp_cm.search_block(0.9, VDD)
    assert text.count("if qv gt 0.18 and qv lt 1.62") == text.count('echo "search 0.9')
    for value in ("lo", "hi", "mid"):
        assert f'echo "unresolved 0.9 $&{value} $&qv"' in text
        assert f"let {value} = {value} + 2.5e-05" in text
    # each probe has its transient and the re-probe's
    assert text.count("tran 5e-11") == 2 * text.count('echo "search 0.9')
    assert 0 < cmp_cm.REPROBE_STEP < cmp_cm.RESOLUTION / 2


# trip point

def test_trip_points_from_log():
    found = cmpmeasure.parse_search(lines("cmp_search.log"), VDD)
    assert cmpmeasure.trip_point(found[0.03], 0.1e-3) == pytest.approx(0.0, abs=1e-9)
    assert cmpmeasure.trip_point(found[0.39], 0.1e-3) == pytest.approx(3.5e-3, abs=1e-9)


def bisect(trip, low=-3.25e-3, high=3.25e-3, resolution=0.1e-3):
    """Decisions of an ideal comparator that flips at trip, searched as the bench does."""
    seen = [(low, low > trip), (high, high > trip)]
    while high - low > resolution * 1.0001:
        middle = (low + high) / 2
        seen.append((middle, middle > trip))
        if middle > trip:
            high = middle
        else:
            low = middle
    return seen


@pytest.mark.parametrize("trip", [1.23e-3, -1.23e-3, -2.9e-3])
def test_trip_point_known(trip):
    found = cmpmeasure.trip_point(bisect(trip), 0.1e-3)
    assert found == pytest.approx(trip, abs=0.05e-3)


def test_trip_point_inverted():
    inverted = [(vdiff, not high) for vdiff, high in bisect(1.23e-3)]
    assert cmpmeasure.trip_point(inverted, 0.1e-3) == pytest.approx(1.23e-3, abs=0.05e-3)


@pytest.mark.parametrize("decisions", [
    [(-1e-3, False), (1e-3, False)],
    [(-1e-3, True), (1e-3, True)],
    [(-1e-3, False), (0.0, True), (0.05e-3, False), (1e-3, True)],
    [(-1e-3, True), (0.0, False), (0.05e-3, True), (1e-3, False)],
    [(-1e-3, False), (1e-3, True)],
    [],
])
def test_trip_point_rejects(decisions):
    with pytest.raises(ValueError):
        cmpmeasure.trip_point(decisions, 0.1e-3)


# counts and spread

def test_count_wrong():
    assert cmpmeasure.count_wrong([True, False, True], [True, True, True]) == 1
    assert cmpmeasure.count_wrong([True, False], [False, True]) == 2
    with pytest.raises(ValueError):
        cmpmeasure.count_wrong([True], [True, False])


def test_shift_both_orders():
    trips = {0.03: 1.0e-3, 0.5: -0.5e-3, 1.77: 0.2e-3}
    assert cmpmeasure.shift(trips, 0.03, 1.77) == pytest.approx(1.5e-3)
    reverse = dict(reversed(list(trips.items())))
    assert cmpmeasure.shift(reverse, 0.03, 1.77) == pytest.approx(1.5e-3)
    swapped = {0.03: -0.5e-3, 0.5: 1.0e-3, 1.77: 0.2e-3}
    assert cmpmeasure.shift(swapped, 0.03, 1.77) == pytest.approx(1.5e-3)


def test_shift_keeps_to_span():
    trips = {0.015: 9e-3, 0.03: 1.0e-3, 0.9: 0.4e-3}
    assert cmpmeasure.shift(trips, 0.03, 1.77) == pytest.approx(0.6e-3)
    with pytest.raises(ValueError):
        cmpmeasure.shift({0.015: 9e-3, 0.03: 1e-3}, 0.03, 1.77)


# decisions from waveforms

def test_decisions_from_file():
    data = read_wrdata(case("cmp_sequence.txt"), ["v(clk)", "v(q)"])
    results = cmpmeasure.decisions(data["time"], data["v(clk)"], data["v(q)"], VDD, [True, False])
    assert results[0][0] is True
    assert results[0][1] == pytest.approx(4.4e-9, abs=1e-12)
    assert results[1][0] is False
    assert results[1][1] == pytest.approx(6.3e-9, abs=1e-12)


def test_decisions_wrong_way():
    data = read_wrdata(case("cmp_sequence.txt"), ["v(clk)", "v(q)"])
    results = cmpmeasure.decisions(data["time"], data["v(clk)"], data["v(q)"], VDD, [False, True])
    assert results[0][:2] == (True, None)
    assert results[1][:2] == (False, None)
    assert results[0][2] == pytest.approx(9e-9, abs=1e-12)


@pytest.mark.parametrize("name", ["cmp_sequence_garbled.txt", "cmp_sequence_missing.txt"])
def test_sequence_file_rejects(name):
    with pytest.raises(ValueError):
        read_wrdata(case(name), ["v(clk)", "v(q)"])


def pulses(delays, levels, vdd=VDD):
    """Clock pulses every 40 ns and Q ramping over 0.5 ns to each level, delay after each rise."""
    time = np.arange(0, 40e-9 * len(delays) + 1e-9, 10e-12)
    clk = np.zeros_like(time)
    q = np.zeros_like(time)
    level = 0.0
    for k, (delay, target) in enumerate(zip(delays, levels)):
        rise = 2e-9 + 40e-9 * k
        clk += vdd * (np.clip((time - rise) / 0.5e-9, 0, 1) - np.clip((time - rise - 20.8e-9) / 0.5e-9, 0, 1))
        start = rise + 0.25e-9 + delay
        q += (target - level) * np.clip((time - start) / 0.5e-9, 0, 1)
        level = target
    return time, clk, q


def test_sequence_figures_known():
    time, clk, q = pulses([2e-9, 3e-9, 4e-9, 5e-9], [VDD, 0, VDD, 0])
    wrong, slowest, late = cmpmeasure.sequence_figures(
        time, clk, q, VDD, [2e-3, -2e-3, 1e-3, -1e-3], 2e-3, 1e-3)
    assert wrong == 0
    assert late == []
    # Q enters the band 0.45 ns into its 0.5 ns ramp
    assert slowest == pytest.approx(5e-9 + 0.45e-9, abs=2e-12)


def test_sequence_figures_worst_both_orders():
    offsets = [2e-3, -2e-3, 1e-3, -1e-3]
    levels = [VDD, 0, VDD, 0]
    for delays in ([1e-9, 1e-9, 3e-9, 6e-9], [1e-9, 1e-9, 6e-9, 3e-9]):
        time, clk, q = pulses(delays, levels)
        _, slowest, _ = cmpmeasure.sequence_figures(time, clk, q, VDD, offsets, 2e-3, 1e-3)
        assert slowest == pytest.approx(6.45e-9, abs=2e-12)


def test_sequence_figures_counts_wrong_and_late():
    time, clk, q = pulses([2e-9, 2e-9, 2e-9, 2e-9], [VDD, VDD, 0, 0])
    wrong, slowest, late = cmpmeasure.sequence_figures(
        time, clk, q, VDD, [2e-3, -2e-3, 1e-3, -1e-3], 2e-3, 1e-3)
    assert wrong == 1
    assert late == [2]
    # the unsettled pulse counts with its whole width
    assert slowest == pytest.approx(20.8e-9, abs=2e-12)


@pytest.mark.parametrize("damage", ["short", "nan", "backwards", "pulses"])
def test_decisions_rejects(damage):
    time, clk, q = pulses([2e-9, 3e-9], [VDD, 0])
    expected = [True, False]
    if damage == "short":
        q = q[:-5]
    elif damage == "nan":
        q[100] = np.nan
    elif damage == "backwards":
        time[50], time[51] = time[51], time[50]
    else:
        expected = [True, False, True]
    with pytest.raises(ValueError):
        cmpmeasure.decisions(time, clk, q, VDD, expected)


def test_search_block_follows_its_resolution():
    fine = cmp_cm.search_block(0.9, VDD, 10e-6)
    assert "let mid = mid + 2.5e-06" in fine
    assert "while hi - lo gt 1.0001e-05" in fine
    assert "2.5e-05" not in fine
    assert "let mid = mid + 2.5e-05" in cmp_cm.search_block(0.9, VDD)


def test_trip_deck_searches_each_common_mode():
    deck = cmp_cm.trip_deck("header.spice", "cells.spice", VDD, [0.03, 0.9], 10e-6)
    assert deck.count("* common mode ") == 2
    assert "let center = 5e-06" in deck
    assert ".include cells.spice" in deck
