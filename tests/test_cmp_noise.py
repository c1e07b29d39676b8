import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import cmp_noise  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
WHITE = 1e-22
GM = 1e-4


def case(name):
    return os.path.join(CASES, name)


def lines(name):
    with open(case(name)) as handle:
        return handle.read().splitlines()


def stages(main_psd=WHITE, sub_psd=WHITE, gm_main=GM, gm_sub=GM, g31=0.0, c2=10e-15, g_out=0.0,
           name="cmp_noise_white.txt"):
    frequency, psd = cmp_noise.read_spectrum(case(name))
    return {
        "main": {"frequency": frequency, "psd": psd * main_psd / WHITE, "gm": gm_main},
        "sub": {"frequency": frequency, "psd": psd * sub_psd / WHITE, "gm": gm_sub},
        "g31": g31, "c2": c2, "g_out": g_out,
    }


# noise output

def test_read_spectrum():
    frequency, psd = cmp_noise.read_spectrum(case("cmp_noise_white.txt"))
    assert len(frequency) == 161
    assert frequency[0] == pytest.approx(1e3)
    assert frequency[-1] == pytest.approx(1e11)
    assert np.allclose(psd, WHITE)


@pytest.mark.parametrize("name", [
    "cmp_noise_garbled.txt",
    "cmp_noise_nan.txt",
    "cmp_noise_zero.txt",
    "cmp_noise_no_header.txt",
    "cmp_noise_empty.txt",
    "cmp_noise_missing.txt",
])
def test_read_spectrum_rejects(name):
    with pytest.raises(ValueError):
        cmp_noise.read_spectrum(case(name))


def test_parse_summary():
    main = cmp_noise.parse_summary(lines("cmp_noise_frozen.log"), "main")
    sub = cmp_noise.parse_summary(lines("cmp_noise_frozen.log"), "sub")
    assert len(main) == len(sub) == 31
    assert main["x28"] == pytest.approx(9.9391927786e-08)
    assert sub["x28"] == 0
    assert main["x3"] == sub["x3"] == 0


def test_parse_summary_rejects_cut_log():
    with pytest.raises(ValueError):
        cmp_noise.parse_summary(lines("cmp_noise_frozen_cut.log"), "sub")


def test_parse_ac_and_currents():
    main, sub = cmp_noise.parse_ac(lines("cmp_noise_frozen.log"), "input")
    assert main == pytest.approx(complex(-3.529796288e-09, 1.8509178281e-08))
    assert sub == pytest.approx(complex(-2.940535331e-05, 6.3265222500e-08))
    link, drive = cmp_noise.parse_ac(lines("cmp_noise_frozen.log"), "sub")
    assert link.real == pytest.approx(1.3919790227e-04)
    assert drive.imag == pytest.approx(-1.020749459e-07)
    currents = cmp_noise.parse_currents(lines("cmp_noise_frozen.log"))
    assert currents["vp1"] == pytest.approx(-2.609979537e-05)
    assert currents["vq2"] == pytest.approx(4.9998846268e-06)


def test_parse_ac_rejects_cut_log():
    with pytest.raises(ValueError):
        cmp_noise.parse_ac(lines("cmp_noise_frozen_cut.log"), "input")
    with pytest.raises(ValueError):
        cmp_noise.parse_currents([])


def test_comparator_devices():
    assert cmp_noise.comparator_devices(case("cmp_noise_comparator.spice")) == ["x1", "x3"]


# window integrals

def test_white_boxcar():
    t_int = 2e-9
    sigma, psd, gain = cmp_noise.input_sigma(stages(), t_int)
    assert gain == pytest.approx(GM * t_int)
    assert psd == pytest.approx(WHITE / GM ** 2, rel=1e-9)
    assert sigma == pytest.approx(math.sqrt(WHITE / (2 * t_int)) / GM, rel=0.01)


def test_twice_the_window():
    short, _, _ = cmp_noise.input_sigma(stages(), 2e-9)
    long, _, _ = cmp_noise.input_sigma(stages(), 4e-9)
    assert short / long == pytest.approx(math.sqrt(2), rel=0.01)


def test_sign_of_gain_does_not_matter():
    plus, _, _ = cmp_noise.input_sigma(stages(gm_main=GM), 2e-9)
    minus, _, _ = cmp_noise.input_sigma(stages(gm_main=-GM), 2e-9)
    assert plus == pytest.approx(minus)


def test_flicker_against_direct_integral():
    t_int = 2e-9
    sigma, psd, _ = cmp_noise.input_sigma(stages(name="cmp_noise_flicker.txt"), t_int)
    frequency = np.concatenate([np.geomspace(1e3, 1e9, 200001)[:-1], np.linspace(1e9, 1e11, 20001)])
    density = WHITE * (1 + 1e6 / frequency)
    variance = np.trapezoid(density * t_int ** 2 * np.sinc(frequency * t_int) ** 2, frequency)
    variance += WHITE / (2 * np.pi ** 2 * frequency[-1])
    assert sigma == pytest.approx(math.sqrt(variance) / (GM * t_int), rel=0.01)
    assert psd == pytest.approx(WHITE * (1 + 1e6 / 1e8) / GM ** 2, rel=0.01)


def test_sub_stage_integrator_alone():
    # Through an ideal integrator and M31/M41 the sub-pair noise is weighted
    # by a ramp, which costs 4/3 in variance against a boxcar.
    t_int = 2e-9
    sigma, _, gain = cmp_noise.input_sigma(stages(gm_main=0.0, main_psd=1e-40, g31=5e-5), t_int)
    assert gain == pytest.approx(GM * 5e-5 / 10e-15 * t_int ** 2 / 2, rel=1e-3)
    assert sigma == pytest.approx(math.sqrt(4 / 3 * WHITE / (2 * t_int)) / GM, rel=0.01)


def test_sub_stage_fast_leak():
    # A leak much faster than the window makes the sub stage a plain gain.
    t_int = 2e-9
    c2 = 10e-15
    g_out = c2 / (t_int / 1000)
    sigma, _, gain = cmp_noise.input_sigma(
        stages(gm_main=0.0, main_psd=1e-40, g31=5e-5, c2=c2, g_out=g_out), t_int)
    assert gain == pytest.approx(GM * 5e-5 / g_out * t_int, rel=0.01)
    assert sigma == pytest.approx(math.sqrt(WHITE / (2 * t_int)) / GM, rel=0.02)


def test_stages_add_in_power():
    t_int = 2e-9
    g31 = 5e-5
    c2 = 10e-15
    main_only, _, _ = cmp_noise.input_sigma(stages(sub_psd=1e-40, g31=g31), t_int)
    sub_only, _, _ = cmp_noise.input_sigma(stages(main_psd=1e-40, g31=g31), t_int)
    both, _, _ = cmp_noise.input_sigma(stages(g31=g31), t_int)
    assert both ** 2 == pytest.approx(main_only ** 2 + sub_only ** 2, rel=1e-6)
    assert sub_only > main_only


def test_zero_gain_fails():
    with pytest.raises(ValueError):
        cmp_noise.input_sigma(stages(gm_main=0.0, g31=0.0), 2e-9)


def test_nan_gain_fails():
    with pytest.raises(ValueError):
        cmp_noise.input_sigma(stages(gm_main=float("nan")), 2e-9)


# integration window from the transient

def waves(vdd=1.8, release=4e-9, rising=False):
    time = np.linspace(0, 10e-9, 1001)
    clk = np.clip((time - 0.75e-9) / 0.5e-9, 0, 1) * vdd
    fall = np.clip(vdd - (time - 2e-9) * vdd / 2 / (release - 2e-9), 0, vdd)
    p1 = vdd - fall if rising else fall
    p2 = np.clip((time - 1e-9) * 0.4e9, 0, 1.2)
    return time, clk, p1 + 1e-3, p1 - 1e-3, p2, p2


def test_integration_point():
    point = cmp_noise.integration_point(*waves(), 1.8)
    assert point["start"] == pytest.approx(1e-9, abs=1e-12)
    assert point["stop"] == pytest.approx(4e-9, abs=1e-12)
    assert point["v_main"] == pytest.approx(0.9)
    assert point["v_sub"] == pytest.approx(1.2)
    assert point["slope"] == pytest.approx(-0.9 / 2e-9, rel=1e-6)


def test_integration_point_longer_window():
    point = cmp_noise.integration_point(*waves(release=7e-9), 1.8)
    assert point["stop"] - point["start"] == pytest.approx(6e-9, abs=1e-12)


def test_integration_point_rejects_rising_outputs():
    with pytest.raises(ValueError):
        cmp_noise.integration_point(*waves(rising=True), 1.8)


def test_integration_point_rejects_missing_clock():
    time, clk, p1, q1, p2, q2 = waves()
    with pytest.raises(ValueError):
        cmp_noise.integration_point(time, clk * 0, p1, q1, p2, q2, 1.8)
