import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "measure"))
import adcmeasure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


# wrdata reader

def test_read_single_scale():
    data = adcmeasure.read_wrdata(case("adc_wrdata_single.txt"), ["v(done)", "i(vdd)"])
    assert list(data) == ["time", "v(done)", "i(vdd)"]
    assert data["time"][1] == pytest.approx(1e-9)
    assert data["v(done)"][2] == pytest.approx(1.8)
    assert data["i(vdd)"][3] == pytest.approx(-3e-5)


def test_read_paired_scale_and_case():
    data = adcmeasure.read_wrdata(case("adc_wrdata_paired.txt"), ["V(DONE)", "i(vdd)"])
    assert data["V(DONE)"][2] == pytest.approx(1.8)
    assert data["i(vdd)"][3] == pytest.approx(-3e-5)
    assert len(data["time"]) == 4


@pytest.mark.parametrize("name, names", [
    ("adc_missing.txt", ["v(done)"]),
    ("adc_wrdata_single.txt", ["v(data[7])"]),
    ("adc_wrdata_garbled.txt", ["v(done)"]),
    ("adc_wrdata_short_row.txt", ["v(done)"]),
    ("adc_wrdata_no_header.txt", ["v(done)"]),
    ("adc_wrdata_one_row.txt", ["v(done)"]),
    ("adc_wrdata_nan.txt", ["v(done)"]),
    ("adc_wrdata_empty.txt", ["v(done)"]),
])
def test_read_rejects(name, names):
    with pytest.raises(ValueError):
        adcmeasure.read_wrdata(case(name), names)


# codes at DONE

VDD = 1.8
HALF = VDD / 2


def ramp(time, edges, levels):
    """Piecewise-linear signal stepping to levels[i] over 0.5 ns from edges[i]."""
    signal = np.full_like(time, levels[0])
    for edge, level, previous in zip(edges, levels[1:], levels[:-1]):
        fraction = np.clip((time - edge) / 0.5e-9, 0, 1)
        signal = signal + fraction * (level - previous)
    return signal


def bits_of(time, edges, codes):
    return [ramp(time, edges, [VDD * ((code >> b) & 1) for code in codes])
            for b in range(7, -1, -1)]


def test_codes_read_in_middle_of_pulse():
    # each code is valid only inside its pulse, so an edge reading is wrong
    time = np.linspace(0, 200e-9, 20001)
    done = ramp(time, [40e-9, 80e-9, 120e-9, 160e-9], [0, VDD, 0, VDD, 0])
    bits = bits_of(time, [42e-9, 77e-9, 122e-9, 157e-9], [0x00, 0xA5, 0x0F, 0x3C, 0x81])
    codes = adcmeasure.codes_at_done(time, done, bits, HALF)
    assert [code for _, code in codes] == [0xA5, 0x3C]
    assert codes[0][0] == pytest.approx(60.25e-9, abs=0.1e-9)
    assert codes[1][0] == pytest.approx(140.25e-9, abs=0.1e-9)


def test_codes_bit_order():
    time = np.linspace(0, 100e-9, 1001)
    done = ramp(time, [20e-9, 60e-9], [0, VDD, 0])
    bits = bits_of(time, [5e-9], [0, 0x80])
    assert adcmeasure.codes_at_done(time, done, bits, HALF)[0][1] == 128
    bits = bits_of(time, [5e-9], [0, 0x01])
    assert adcmeasure.codes_at_done(time, done, bits, HALF)[0][1] == 1


def test_codes_no_pulse():
    time = np.linspace(0, 100e-9, 1001)
    bits = bits_of(time, [5e-9], [0, 0x55])
    assert adcmeasure.codes_at_done(time, np.zeros_like(time), bits, HALF) == []


def test_codes_undecided_bit_fails():
    time = np.linspace(0, 100e-9, 1001)
    done = ramp(time, [20e-9, 60e-9], [0, VDD, 0])
    bits = bits_of(time, [5e-9], [0, 0x55])
    bits[3] = np.full_like(time, HALF + 0.15)
    with pytest.raises(ValueError):
        adcmeasure.codes_at_done(time, done, bits, HALF)
    bits[3] = np.full_like(time, HALF + 0.2)
    assert adcmeasure.codes_at_done(time, done, bits, HALF)[0][1] == 0x55 | 0x10


def test_codes_cut_pulse_and_bad_shapes_fail():
    time = np.linspace(0, 100e-9, 1001)
    bits = bits_of(time, [5e-9], [0, 0x55])
    done = ramp(time, [60e-9], [0, VDD])
    with pytest.raises(ValueError):
        adcmeasure.codes_at_done(time, done, bits, HALF)
    done = ramp(time, [20e-9, 60e-9], [0, VDD, 0])
    with pytest.raises(ValueError):
        adcmeasure.codes_at_done(time, done, bits[:7], HALF)
    with pytest.raises(ValueError):
        adcmeasure.codes_at_done(time, done[:-1], bits, HALF)


# level error

def test_level_error():
    assert adcmeasure.level_error_lsb(0.9, 1.8, 127) == pytest.approx(0.5)
    assert adcmeasure.level_error_lsb(0.9, 1.8, 128) == pytest.approx(0.5)
    assert adcmeasure.level_error_lsb(0.9, 1.8, 125) == pytest.approx(2.5)
    assert adcmeasure.level_error_lsb(0.9, 1.8, 131) == pytest.approx(3.5)
    vin = adcmeasure.level_vin(3, 1.8)
    assert vin / 1.8 * 256 == pytest.approx(110.45, abs=0.01)
    assert adcmeasure.level_error_lsb(vin, 1.8, 110) == pytest.approx(0.05, abs=0.01)


# mean current

def test_mean_current_known_answer():
    time = np.array([0.0, 1e-6, 2e-6, 4e-6])
    current = np.array([0.0, 2e-6, 2e-6, 6e-6])
    assert adcmeasure.mean_current(time, current, 0, 4e-6) == pytest.approx(2.75e-6)
    # window ends between samples
    assert adcmeasure.mean_current(time, current, 0.5e-6, 1.5e-6) == pytest.approx(1.75e-6)
    assert adcmeasure.mean_current(time, -current, 0, 2e-6) == pytest.approx(-1.5e-6)


def test_mean_current_uneven_steps_weighted_by_time():
    time = np.concatenate((np.linspace(0, 1e-6, 1001), [3e-6]))
    current = np.concatenate((np.full(1001, 4e-6), [4e-6]))
    current[-1] = 0.0
    assert adcmeasure.mean_current(time, current, 0, 3e-6) == pytest.approx(8e-6 / 3)


@pytest.mark.parametrize("start, stop", [(1e-6, 1e-6), (2e-6, 1e-6), (-1e-9, 1e-6),
                                         (0, 5e-6), (5e-6, 6e-6)])
def test_mean_current_bad_window(start, stop):
    time = np.array([0.0, 1e-6, 2e-6, 4e-6])
    current = np.ones(4)
    with pytest.raises(ValueError):
        adcmeasure.mean_current(time, current, start, stop)


# pin steps after the sampling instants

def sample_and_pin(instants, moves, levels, stop=None):
    """SAMPLE falling at each instant and rising 100 ns later; the pin steps to levels[i + 1] at moves[i]."""
    stop = stop or instants[-1] + 200e-9
    time = np.arange(0, stop, 0.1e-9)
    edges = sorted([t - 100e-9 for t in instants] + list(instants))
    sample = ramp(time, edges, [0] + [VDD, 0] * len(instants))
    pin = ramp(time, moves, levels)
    return time, pin, sample


def test_pin_step_delays_known():
    instants = [300e-9, 800e-9, 1300e-9]
    time, pin, sample = sample_and_pin(instants, [304.5e-9, 825e-9], [0.1, 1.7, 0.5])
    found, delays = adcmeasure.pin_step_delays(time, pin, sample, VDD)
    assert found == pytest.approx([t + 0.25e-9 for t in instants], abs=0.05e-9)
    assert delays[0] == pytest.approx(4.5e-9, abs=0.3e-9)
    assert delays[1] == pytest.approx(25e-9, abs=0.3e-9)
    assert delays[2] is None


def test_pin_step_before_instant_is_not_a_move():
    time, pin, sample = sample_and_pin([300e-9], [290e-9], [0.1, 1.7])
    assert adcmeasure.pin_step_delays(time, pin, sample, VDD)[1] == [None]


def test_pin_kick_at_the_instant_is_ignored():
    time, pin, sample = sample_and_pin([300e-9], [300.2e-9, 300.4e-9], [0.1, 0.6, 0.1])
    assert adcmeasure.pin_step_delays(time, pin, sample, VDD)[1] == [None]


def test_pin_step_delays_reject():
    time, pin, sample = sample_and_pin([300e-9], [304.5e-9], [0.1, 1.7])
    with pytest.raises(ValueError):
        adcmeasure.pin_step_delays(time, pin, np.zeros_like(time), VDD)
    with pytest.raises(ValueError):
        adcmeasure.pin_step_delays(time, pin[:-1], sample, VDD)


# conversions against inputs

def test_input_errors():
    conversions = [(1e-6, 0), (2e-6, 255), (3e-6, 3)]
    errors = adcmeasure.input_errors([0.25, 255.75, 1.25], conversions)
    assert errors == [(0, pytest.approx(0.25)), (255, pytest.approx(0.25)), (3, pytest.approx(2.25))]
    with pytest.raises(ValueError):
        adcmeasure.input_errors([0.25, 255.75], conversions)


# decisions

def decision_record(frames, start=300e-9, tclk=1 / 24e6):
    """SAMPLE falls at each frame's start, CMPCLK rises 0.5 + k cycles later, TOP_P - TOP_N steps
    to frames[f][k] 5 ns before decision k of frame f; TOP_N stays at 0.3 V."""
    instants = [start + 12 * tclk * f for f in range(len(frames))]
    stop = instants[-1] + 12 * tclk
    time = np.arange(0, stop, 0.1e-9)
    edges = sorted([t - 4 * tclk for t in instants] + instants)
    sample = ramp(time, edges, [0] + [VDD, 0] * len(instants))
    rises = [t + (k + 0.5) * tclk for t in instants for k in range(8)]
    clock_edges = sorted(rises + [t + tclk / 2 for t in rises])
    cmpclk = ramp(time, clock_edges, [0] + [VDD, 0] * len(rises))
    values = [value for frame in frames for value in frame]
    topp = 0.3 + ramp(time, [t - 5e-9 for t in rises], [0] + values)
    return time, topp, np.full_like(time, 0.3), cmpclk, sample


def test_frame_decisions_known():
    frames = [[0.01 * k for k in range(1, 9)], [-0.02 * k for k in range(1, 9)]]
    found = adcmeasure.frame_decisions(*decision_record(frames), VDD)
    assert len(found) == 2
    assert found[0] == pytest.approx(frames[0], abs=1e-9)
    assert found[1] == pytest.approx(frames[1], abs=1e-9)


def test_frame_decisions_missing_decision_fails():
    time, topp, topn, cmpclk, sample = decision_record([[0.0] * 8])
    cut = time > 560e-9
    cmpclk[cut] = 0
    with pytest.raises(ValueError):
        adcmeasure.frame_decisions(time, topp, topn, cmpclk, sample, VDD)


def test_first_differing_bit():
    assert adcmeasure.first_differing_bit(5, 5) == 8
    assert adcmeasure.first_differing_bit(0x80, 0x00) == 0
    assert adcmeasure.first_differing_bit(0x05, 0x04) == 7
    assert adcmeasure.first_differing_bit(0x24, 0x34) == 3


@pytest.mark.parametrize("first, second", [(0, 1), (1, 0)])
def test_decision_shift_stops_at_first_differing_bit(first, second):
    steady = np.zeros(8)
    stepped = np.array([0.001, 0.002, 0.004, 0.003, 0.5, 0.5, 0.5, 0.5])
    codes = [0b00010000, 0b00001000]
    pairs = [(codes[0], steady), (codes[1], stepped)]
    (code_a, res_a), (code_b, res_b) = pairs[first], pairs[second]
    # the codes differ first at b4 (position 3), so b7 to b4 are compared and b3 on are not
    assert adcmeasure.decision_shift(code_a, res_a, code_b, res_b) == pytest.approx(0.004)


def test_decision_shift_equal_codes_takes_every_decision():
    steady = np.zeros(8)
    stepped = np.array([0.001, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, -0.006])
    assert adcmeasure.decision_shift(7, steady, 7, stepped) == pytest.approx(0.006)
    with pytest.raises(ValueError):
        adcmeasure.decision_shift(7, steady[:7], 7, stepped)


def write_log(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    return path


def test_cosim_log_clean_run_passes(tmp_path):
    adcmeasure.check_cosim_log(write_log(tmp_path, "Circuit: TROVA\nNo. of Data Rows : 17551\n"))


def test_cosim_log_out_of_step_fails(tmp_path):
    # the lines ngspice printed in a mismatch sample whose logic fell out of step
    text = ("Instance: a.xsar.asar   Message: XSPICE time is behind vtime:\nXSPICE 1.32320467972073e-06\n"
            "Cosim  1.32320654703971e-06\nInstance: a.xsar.asar   Message: XSPICE time is behind vtime:\n"
            "XSPICE 2.8232040682681e-06\nCosim  2.823205513466442e-06\nNo. of Data Rows : 17593\n")
    with pytest.raises(ValueError, match="2 times"):
        adcmeasure.check_cosim_log(write_log(tmp_path, text))


def test_cosim_log_unfinished_or_missing_fails(tmp_path):
    with pytest.raises(ValueError, match="no finished transient"):
        adcmeasure.check_cosim_log(write_log(tmp_path, "Circuit: TROVA\nReference value :  1.2e-06\n"))
    with pytest.raises(ValueError, match="no finished transient"):
        adcmeasure.check_cosim_log(write_log(tmp_path, ""))
    with pytest.raises(OSError):
        adcmeasure.check_cosim_log(tmp_path / "absent.log")
