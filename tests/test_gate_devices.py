import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sweeps"))
import gate_devices  # noqa: E402

CASE = ROOT / "tests" / "cases" / "gate_devices.log"


def lines():
    return CASE.read_text().splitlines()


def test_figures_are_per_um_in_their_units():
    figures = gate_devices.parse(lines())
    # 20 nA, 5 uA through 5 mV and 30 fC on a 10 um device
    assert figures["leak_plvt_l0p60_na_per_um"] == pytest.approx(2.0)
    assert figures["cond_nlvt_l0p15_at_0p95_us_per_um"] == pytest.approx(100.0)
    assert figures["charge_p_l0p35_fc_per_um"] == pytest.approx(3.0)
    assert len(figures) == len(gate_devices.DEVICES) * (2 + len(gate_devices.CONDUCTANCE_VOLTS))


def test_each_voltage_keeps_its_own_conductance():
    text = [line.replace("cond plvt 0p80 1.0 5.0e-06", "cond plvt 0p80 1.0 1.0e-06") for line in lines()]
    figures = gate_devices.parse(text)
    assert figures["cond_plvt_l0p80_at_1p00_us_per_um"] == pytest.approx(20.0)
    assert figures["cond_plvt_l0p80_at_0p90_us_per_um"] == pytest.approx(100.0)


def test_missing_garbled_or_repeated_figures_fail():
    with pytest.raises(ValueError, match="expected"):
        gate_devices.parse([line for line in lines() if not line.startswith("leak nlvt 0p25")])
    with pytest.raises(ValueError, match="not a number"):
        gate_devices.parse([line.replace("-2.0e-08", "-2.0e-0x", 1) for line in lines()])
    with pytest.raises(ValueError, match="twice"):
        gate_devices.parse(lines() + ["leak plvt 0p60 0p00 -2.0e-08"])
    with pytest.raises(ValueError, match="expected"):
        gate_devices.parse([])
