import os
import shutil
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import powerdown  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.98
NS = 1e-9
TCLK = 1e3 / 24


def case(name):
    return os.path.join(CASES, name)


def pwl(time, points):
    return np.interp(time, [t * NS for t, _ in points], [value for _, value in points])


def edge_points(changes, start=0.0, rise=0.5):
    """(ns, value) points of a logic signal that steps to each (ns, level) in changes."""
    points = [(0.0, start)]
    level = start
    for at, new in changes:
        points += [(at, level), (at + rise, new)]
        level = new
    return points + [(1e6, level)]


def clock(stop=None):
    changes = []
    for k in range(70):
        edge = 10 + k * TCLK
        if stop is not None and stop[0] < edge < stop[1]:
            continue
        changes += [(edge, VDD), (edge + TCLK / 2, 0.0)]
    return changes


def record(codes=(5, 250), en=((1010.2, 2031.1), 1718.6), done_at=(1552, 2594), clock_stop=None,
           extra_done=None):
    """Power-down, then a conversion after each EN rise with DONE one cycle long."""
    time = np.arange(0, 2760, 0.25) * NS
    (first, second), fall = en
    en_changes = [(first - 0.25, VDD), (fall, 0.0)]
    if second is not None:
        en_changes.append((second - 0.25, VDD))

    done_changes = []
    bit_changes = [[] for _ in range(8)]
    pulses = [(at, code) for at, code in zip(done_at, codes) if at is not None]
    if extra_done:
        pulses = sorted(pulses + [extra_done])
    for at, code in pulses:
        done_changes += [(at, VDD), (at + TCLK, 0.0)]
        for position in range(8):
            level = VDD if (code >> (7 - position)) & 1 else 0.0
            bit_changes[position].append((at - 0.5, level))

    # start-up current before the window, conversions after it
    i_vdd = [(0, 40e-6), (80, 40e-6), (81, 0.3e-6), (first, 0.3e-6), (first + 1, 30e-6), (1e6, 30e-6)]
    i_vref = [(0, 20e-6), (80, 20e-6), (81, 0.1e-6), (first, 0.1e-6), (first + 1, 8e-6), (1e6, 8e-6)]
    table = {
        "time": time,
        "i(vivdd)": pwl(time, i_vdd),
        "i(vivref)": pwl(time, i_vref),
        "v(en)": pwl(time, edge_points(en_changes)),
        "v(clk)": pwl(time, edge_points(clock(clock_stop))),
        "v(done)": pwl(time, edge_points(done_changes)),
    }
    for position in range(8):
        table[f"v(data{7 - position})"] = pwl(time, edge_points(bit_changes[position]))
    return table


# power-down current

def test_powerdown_current_from_both_supplies():
    figures = powerdown.powerdown_figures(record(), VDD)
    assert figures["i_pd_ua"] == pytest.approx(0.4, rel=1e-3)


def test_clock_must_run_in_powerdown():
    with pytest.raises(ValueError, match="CLK"):
        powerdown.powerdown_figures(record(clock_stop=(150, 1000)), VDD)


# first codes

def test_first_codes_and_errors():
    figures = powerdown.powerdown_figures(record(codes=(4, 250)), VDD)
    assert figures["code_edge"] == 4
    assert figures["code_mid"] == 250
    # level 0 is 5.12 LSB, level 7 is 250.88 LSB
    assert figures["err_edge_lsb"] == pytest.approx(0.62, abs=1e-3)
    assert figures["err_mid_lsb"] == pytest.approx(0.38, abs=1e-3)
    assert figures["first_err_lsb"] == pytest.approx(0.62, abs=1e-3)


def test_worst_error_in_the_other_order():
    figures = powerdown.powerdown_figures(record(codes=(5, 249)), VDD)
    assert figures["err_edge_lsb"] == pytest.approx(0.38, abs=1e-3)
    assert figures["first_err_lsb"] == pytest.approx(1.38, abs=1e-3)


def test_only_the_first_done_counts():
    table = record(codes=(5, 250), extra_done=(2094, 3))
    figures = powerdown.powerdown_figures(table, VDD)
    assert figures["code_mid"] == 3
    table = record(codes=(5, 250), extra_done=(1600, 200))
    assert powerdown.powerdown_figures(table, VDD)["code_edge"] == 5


def test_cleared_register_at_first_done_fails_the_row():
    figures = powerdown.powerdown_figures(record(codes=(5, 0)), VDD)
    assert figures["first_err_lsb"] > 200


def test_missing_done_is_an_error():
    with pytest.raises(ValueError, match="no DONE"):
        powerdown.powerdown_figures(record(done_at=(1552, None)), VDD)


def test_done_in_powerdown_is_an_error():
    with pytest.raises(ValueError, match="before EN"):
        powerdown.powerdown_figures(record(extra_done=(800, 7)), VDD)


def test_en_must_rise_twice():
    with pytest.raises(ValueError, match="EN rises"):
        powerdown.powerdown_figures(record(en=((1010.2, None), 1718.6)), VDD)


# whole post script

def run_main(tmp_path, monkeypatch, name):
    if name:
        shutil.copy(case(name), tmp_path / "powerdown.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    powerdown.main()


def test_main_prints_each_figure_once(tmp_path, monkeypatch, capsys):
    run_main(tmp_path, monkeypatch, "powerdown_run.txt")
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines)
    assert len(figures) == len(lines) == 6
    assert float(figures["i_pd_ua"]) == pytest.approx(0.4, rel=1e-3)
    assert figures["code_edge"] == "4"
    assert float(figures["first_err_lsb"]) == pytest.approx(0.62, abs=1e-3)


@pytest.mark.parametrize("name", ["powerdown_garbled.txt", "powerdown_no_data0.txt", None])
def test_main_rejects_a_bad_record(tmp_path, monkeypatch, name):
    with pytest.raises(ValueError):
        run_main(tmp_path, monkeypatch, name)
