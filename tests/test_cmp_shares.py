import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sweeps"))
import cmp_shares  # noqa: E402

CASES = ROOT / "tests" / "cases"


def lines(name):
    return (CASES / name).read_text().splitlines()


# netlist reading

def test_devices_of_the_comparator_only():
    found = cmp_shares.devices(lines("cmp_shares_schematic.spice"))
    assert [device["name"] for device in found] == ["XM01", "XM02", "XM11", "XM12", "XM31", "XM41", "XM21", "XM22"]
    main = found[0]
    assert (main["drain"], main["gate"], main["source"]) == ("p1", "inp", "tail_main")
    assert (main["w"], main["l"], main["model"]) == (4.0, 1.5, "nfet_01v8")


def test_side_schematic_and_extracted_agree():
    schematic = cmp_shares.devices(lines("cmp_shares_schematic.spice"))
    extracted = cmp_shares.devices(lines("cmp_shares_extracted.spice"))
    for kind, gate, channel, width in (("nfet", "inp", "p1", 4.0), ("pfet", "inp", "p2", 5.0)):
        for found in (schematic, extracted):
            chosen = cmp_shares.side(found, kind, gate, channel)
            assert sum(device["w"] for device in chosen) == width


def test_side_leaves_out_the_other_input_and_dummies():
    extracted = cmp_shares.devices(lines("cmp_shares_extracted.spice"))
    chosen = cmp_shares.side(extracted, "nfet", "inp", "p1")
    assert sorted(device["name"] for device in chosen) == ["X11", "X26"]


def test_shifted_moves_one_side():
    original = lines("cmp_shares_extracted.spice")
    moved = cmp_shares.shifted(original, "nfet", "inp", "p1", 1e-3)
    changed = [line for line in moved if line not in original]
    assert len(changed) == 3
    assert sum("inp_shifted" in line.split()[2] for line in changed if line.startswith("X")) == 2
    source = [line for line in changed if line.startswith("vshift")]
    assert source == ["vshift_inp inp_shifted INP 0.001"]
    assert moved.index(source[0]) == len(moved) - 1 - moved[::-1].index(".ends trova_comparator") - 1
    assert not any("inp_shifted" in line for line in moved if line.startswith(("X6 ", "X22 ", "X12 ", "X30 ")))


def test_shifted_schematic_keeps_continuation():
    original = lines("cmp_shares_schematic.spice")
    moved = cmp_shares.shifted(original, "pfet", "inp", "p2", 1e-3)
    assert any(line.startswith("XM11 P2 inp_shifted TAIL_SUB") for line in moved)
    assert "+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' mult=1 m=1" in moved
    assert "vshift_inp inp_shifted INP 0.001" in moved


@pytest.mark.parametrize("name, error", [
    ("cmp_shares_garbled.spice", "numeric"),
    ("cmp_shares_mixed.spice", "lengths"),
])
def test_bad_netlists(name, error):
    with pytest.raises(ValueError, match=error):
        found = cmp_shares.devices(lines(name))
        cmp_shares.side(found, "nfet", "inp", "p1")


def test_missing_device_and_cell():
    found = cmp_shares.devices(lines("cmp_shares_extracted.spice"))
    with pytest.raises(ValueError, match="no nfet"):
        cmp_shares.side(found, "nfet", "q2", "p1")
    with pytest.raises(ValueError, match="no complete subcircuit"):
        cmp_shares.devices(lines("cmp_shares_extracted.spice")[:-1])
    with pytest.raises(ValueError, match="no complete subcircuit"):
        cmp_shares.devices([])


# arithmetic

def test_pair_sigma_known():
    assert cmp_shares.pair_sigma("nfet_01v8", 4, 1.5) == pytest.approx(1.963e-3, rel=1e-3)
    assert cmp_shares.pair_sigma("pfet_01v8_lvt", 5, 1) == pytest.approx(6.894e-3, rel=1e-3)
    with pytest.raises(ValueError):
        cmp_shares.pair_sigma("nokit_fet", 1, 1)
    with pytest.raises(ValueError):
        cmp_shares.pair_sigma("nfet_01v8", 0, 1)


def test_gain_sign():
    assert cmp_shares.gain(0.5e-3, -0.5e-3) == pytest.approx(-1.0)
    assert cmp_shares.gain(-0.5e-3, 0.0) == pytest.approx(0.5)


def test_shares_root_sum_of_squares():
    rows = [("a", 3e-3, [1.0, -0.5]), ("b", 4e-3, [-1.0, 0.0])]
    table, total = cmp_shares.shares(rows, [0.03, 0.9])
    assert table[0][3] == pytest.approx([3e-3, 1.5e-3])
    assert table[1][3] == pytest.approx([4e-3, 0.0])
    assert total == pytest.approx([5e-3, 1.5e-3])
    reversed_table, reversed_total = cmp_shares.shares(rows[::-1], [0.03, 0.9])
    assert reversed_total == pytest.approx(total)
    with pytest.raises(ValueError):
        cmp_shares.shares([("a", 3e-3, [1.0])], [0.03, 0.9])


def test_write_table(tmp_path):
    path = tmp_path / "shares.txt"
    table = [("main pair", 6.0, 1.963e-3, [0.0, -1.0], [0.0, 1.963e-3])]
    cmp_shares.write_table(path, [0.03, 0.9], table, [0.0, 1.963e-3], "test")
    text = path.read_text().splitlines()
    assert text[2].split() == ["main_pair", "6.000", "1.963", "0.0000", "0.0000", "-1.0000", "1.9630"]
    assert text[3].split()[-1] == "1.9630"
    assert math.isclose(float(text[3].split()[-1]), 1.963)
