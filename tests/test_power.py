import os
import shutil
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import power  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.8
NS = 1e-9


def case(name):
    return os.path.join(CASES, name)


def pwl(time, points):
    """Piecewise-linear signal through (ns, value) points."""
    return np.interp(time, [t * NS for t, _ in points], [value for _, value in points])


def pulses(time, rises, width, high=VDD):
    """Pulses with 1 ns edges rising at each time in rises (ns)."""
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise, 0.0), (rise + 1, high), (rise + 1 + width, high), (rise + 2 + width, 0.0)]
    return pwl(time, points + [(1e6, 0.0)])


def record(frames=5, i_vdd=25e-6, i_vref=10e-6, dips=((1200, 1.75), (1900, 1.77)), done_skip=()):
    """A converter run with frames sampling instants 500 ns apart from 300 ns.

    Before 790 ns both supplies carry a large start-up current that the window
    must leave out, and VSW dips to 1.60 V there.
    """
    time = np.arange(0, 300 + 500 * frames + 20, 0.5) * NS
    sample_rises = [154 + 500 * k for k in range(frames)]
    done_rises = [677 + 500 * k for k in range(frames - 1) if k not in done_skip]
    vsw = [(0, 1.78), (499, 1.78), (500, 1.60), (501, 1.78)]
    for at, level in sorted(dips):
        vsw += [(at - 1, 1.78), (at, level), (at + 1, 1.78)]
    return {
        "time": time,
        "i(vivdd)": pwl(time, [(0, 500e-6), (790, 500e-6), (791, i_vdd), (1e6, i_vdd)]),
        "i(vivref)": pwl(time, [(0, 300e-6), (790, 300e-6), (791, i_vref), (1e6, i_vref)]),
        "v(lsample)": pulses(time, sample_rises, 145),
        "v(done)": pulses(time, done_rises, 40),
        "v(vdd)": np.full_like(time, 1.79),
        "v(vsw)": pwl(time, vsw + [(1e6, 1.78)]),
    }


# edge instants

def test_crossings_rising_and_falling():
    time = np.arange(0, 101) * NS
    signal = pwl(time, [(0, 0), (10, 0), (12, 1.8), (50, 1.8), (51, 0), (1e6, 0)])
    assert power.crossings(time, signal, 0.9, rising=True) == pytest.approx([11 * NS])
    assert power.crossings(time, signal, 0.9, rising=False) == pytest.approx([50.5 * NS])


def test_crossings_need_equal_lengths():
    with pytest.raises(ValueError):
        power.crossings(np.arange(5.0), np.arange(4.0), 0.5)


# currents over whole frames

def test_currents_over_frames_after_the_first():
    figures = power.supply_figures(record(), VDD)
    assert figures["i_vdd_ua"] == pytest.approx(25, rel=1e-3)
    assert figures["i_vref_ua"] == pytest.approx(10, rel=1e-3)
    assert figures["i_total_ua"] == pytest.approx(35, rel=1e-3)


def test_currents_keep_their_supplies():
    figures = power.supply_figures(record(i_vdd=10e-6, i_vref=25e-6), VDD)
    assert figures["i_vdd_ua"] == pytest.approx(10, rel=1e-3)
    assert figures["i_vref_ua"] == pytest.approx(25, rel=1e-3)


def test_current_spike_is_integrated():
    table = record()
    spike = pwl(table["time"], [(0, 0), (1000, 0), (1001, 1e-3), (1002, 0), (1e6, 0)])
    table["i(vivdd)"] = table["i(vivdd)"] + spike
    # 1 pC over three frames of 500 ns
    figures = power.supply_figures(table, VDD)
    assert figures["i_vdd_ua"] == pytest.approx(25 + 1e-12 / 1.5e-6 * 1e6, rel=1e-3)


@pytest.mark.parametrize("dips", [((1200, 1.75), (1900, 1.77)), ((1200, 1.77), (1900, 1.75))])
def test_droop_is_the_worst_in_the_window(dips):
    assert power.supply_figures(record(dips=dips), VDD)["vsw_droop_mv"] == pytest.approx(40, abs=0.01)


def test_frames_need_three_sampling_instants():
    with pytest.raises(ValueError, match="sampling instants"):
        power.supply_figures(record(frames=2), VDD)


def test_frames_must_be_twelve_cycles():
    table = record()
    table["v(lsample)"] = pulses(table["time"], [154, 654, 1104, 1654, 2154], 145)
    with pytest.raises(ValueError, match="one frame apart"):
        power.supply_figures(table, VDD)


def test_frame_without_done_fails():
    with pytest.raises(ValueError, match="DONE"):
        power.supply_figures(record(done_skip=(2,)), VDD)


# flip-flop count

def test_flip_flops_of_the_logic_only():
    text = open(case("power_logic.spice")).read()
    assert power.count_flip_flops(text) == 4


@pytest.mark.parametrize("name", ["power_logic_no_subckt.spice", "power_logic_no_ends.spice",
                                  "power_logic_no_flops.spice"])
def test_flip_flop_count_rejects(name):
    with pytest.raises(ValueError):
        power.count_flip_flops(open(case(name)).read())


# whole post script

def run_main(tmp_path, monkeypatch, name, logic="power_logic.spice"):
    if name:
        shutil.copy(case(name), tmp_path / "power.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setattr(power, "LOGIC", power.Path(case(logic)))
    power.main()


def test_main_prints_each_figure_once(tmp_path, monkeypatch, capsys):
    run_main(tmp_path, monkeypatch, "power_run.txt")
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines)
    assert len(figures) == len(lines) == 5
    assert float(figures["i_total_ua"]) == pytest.approx(35, rel=1e-3)
    assert float(figures["i_vdd_ua"]) == pytest.approx(25, rel=1e-3)
    assert float(figures["vsw_droop_mv"]) == pytest.approx(40, abs=0.01)
    assert figures["flops"] == "4"


@pytest.mark.parametrize("name", ["power_garbled.txt", "power_no_vsw.txt", None])
def test_main_rejects_a_bad_record(tmp_path, monkeypatch, name):
    with pytest.raises(ValueError):
        run_main(tmp_path, monkeypatch, name)


def test_main_needs_the_logic_netlist(tmp_path, monkeypatch):
    with pytest.raises(OSError):
        run_main(tmp_path, monkeypatch, "power_run.txt", logic="power_logic_missing.spice")
