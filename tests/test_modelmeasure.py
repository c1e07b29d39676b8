# Figures of the model bench
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))
sys.path.insert(0, str(ROOT / "benches"))

import modelmeasure  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_ideal_decisions_end_half_an_lsb_from_level_3():
    # level 3 sits at 110.45 LSB: the last decision sees -0.55 LSB
    vdd = 1.8
    steps = modelmeasure.decisions(modelmeasure.level_vin(3, vdd), vdd)
    assert len(steps) == 8
    assert steps[-1][1] / (vdd / 256) == pytest.approx(-0.55, abs=0.01)
    # the first decision's common mode is (VIN + VREF/2)/2
    assert steps[0][0] == pytest.approx((modelmeasure.level_vin(3, vdd) + vdd * (1 - 128 / 256)) / 2)


def test_trip_common_modes_cover_the_span_and_the_last_decisions():
    points = modelmeasure.trip_common_modes(1.8)
    assert points[0] == 0.015 and points[-1] == pytest.approx(1.77)
    assert points == sorted(points)
    # level 3's and level 4's last decisions, near 0.39 and 0.52 V
    assert any(abs(point - 0.39) < 0.02 for point in points)
    assert any(abs(point - 0.515) < 0.02 for point in points)


def sampling_lines(skip=None):
    # levels printed in falling input, each value set by its column
    lines = []
    for level in range(8):
        for index, name in enumerate(modelmeasure.SAMPLING_NAMES):
            if (name, level) != skip:
                lines.append(f"{name}_level{level} = {0.1 * (7 - level) + index}")
    return lines


def test_parse_sampling_sorts_by_input():
    rows = modelmeasure.parse_sampling(sampling_lines())
    assert [row[0] for row in rows] == sorted(row[0] for row in rows)
    assert rows[0] == pytest.approx((0.0, 1.0, 2.0))
    assert rows[-1][0] == pytest.approx(0.7)


def test_parse_sampling_fails_on_a_missing_value():
    with pytest.raises(ValueError, match="level 5 lacks err_n"):
        modelmeasure.parse_sampling(sampling_lines(skip=("err_n", 5)))


def test_parse_sampling_fails_on_garbage_and_nan():
    lines = sampling_lines()
    with pytest.raises(ValueError, match="not a number"):
        modelmeasure.parse_sampling([line.replace("err_p_level2 = 1", "err_p_level2 = x1") for line in lines])
    with pytest.raises(ValueError, match="nan"):
        modelmeasure.parse_sampling([line if not line.startswith("err_n_level4") else "err_n_level4 = nan"
                                     for line in lines])
    with pytest.raises(ValueError, match="twice"):
        modelmeasure.parse_sampling(lines + ["vin_level0 = 0.5"])


def test_parameter_text_refuses_a_leakage_row_off_the_grid():
    capacitance = {"p": [(0.0, 1.0e-11)], "n": [(0.0, 1.0e-11)]}
    with pytest.raises(ValueError, match="3 points, 2 expected"):
        modelmeasure.parameter_text(3.9e-14, capacitance, 0.9, [(0.0, [0.0, -1e-9])], [(0.0, [0.0, 1e-9, 2e-9])],
                                    [], {}, {}, 7, 125)


def test_parameter_text_keeps_tables_in_rising_order():
    capacitance = {"p": [(0.0, 1.0e-11), (1.8, 0.99e-11)], "n": [(0.0, 1.01e-11), (1.8, 1.0e-11)]}
    text = modelmeasure.parameter_text(3.9e-14, capacitance, 0.9, [(0.0, [0.0, -1e-9]), (1.8, [2e-9, 0.0])],
                                       [(0.0, [1e-12, 3e-12]), (1.8, [4e-9, 2e-9])],
                                       [(0.1, 1e-3, 3e-4)], {0.9: -1e-4, 0.03: 2e-4}, {0.4: 5e-4}, 7, 125)
    lines = text.splitlines()
    assert lines[:3] == ["unit 3.9e-14", "p_fixed 125", "seed 7"]
    assert lines[3:7] == ["cap_p 0 1e-11", "cap_p 1.8 9.9e-12", "cap_n 0 1.01e-11", "cap_n 1.8 1e-11"]
    assert lines[7] == "leak_grid 2 0.9"
    # pin voltage first, then plate index
    assert lines[8:12] == ["leak_p 0 0 0", "leak_p 0 1 -1e-09", "leak_p 1.8 0 2e-09", "leak_p 1.8 1 0"]
    assert lines[12:16] == ["leak_n 0 0 1e-12", "leak_n 0 1 3e-12", "leak_n 1.8 0 4e-09", "leak_n 1.8 1 2e-09"]
    assert lines[16] == "sampling 0.1 0.001 0.0003"
    assert lines[17:19] == ["trip 0.03 0.0002", "trip 0.9 -0.0001"]
    assert lines[19] == "noise 0.4 0.0005"
    assert len(lines) == 20
    text = modelmeasure.parameter_text(3.9e-14, capacitance, 0.9, [(0.0, [0.0, -1e-9]), (1.8, [2e-9, 0.0])],
                                       [(0.0, [1e-12, 3e-12])], [(0.1, 1e-3, 3e-4)], {}, {}, 7, 125, 1000.0,
                                       [(0.0, 14.2, 110.3, 1.0184e-11), (1.8, 216.7, 105.7, 1.0283e-11)])
    assert text.splitlines()[3:6] == ["source 1000", "tracking 0 14.2 110.3 1.0184e-11",
                                      "tracking 1.8 216.7 105.7 1.0283e-11"]


def cdacp_netlist(path, fixed=3, switched=(1, 2), size="W=4.3 L=4.3", multiplier="MF=1 m=1"):
    """A small trova_cdacp: fixed units on B[7], then the given counts on B[0] and B[1]."""
    lines = ["** sch_path: cdacp.sch", ".subckt trova_cdacp TOP B[7] B[6] B[5] B[4] B[3] B[2] B[1] B[0] VSS",
             "*.PININFO TOP:B B[7:0]:I VSS:B"]
    lines += [f"XC7[{k}] TOP B[7] sky130_fd_pr__cap_mim_m3_1 {size} {multiplier}" for k in range(fixed)]
    for bit, count in enumerate(switched):
        lines += [f"XC{bit}[{k}] TOP B[{bit}] sky130_fd_pr__cap_mim_m3_1 W=4.3 L=4.3 MF=1 m=1"
                  for k in range(count)]
    lines += [".ends", ".subckt trova_other TOP B[7] VSS", "XC7[9] TOP B[7] sky130_fd_pr__cap_mim_m3_1 W=4.3 L=4.3",
              ".ends"]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_never_switched_units_counts_b7_of_the_p_array_only(tmp_path):
    assert modelmeasure.never_switched_units(cdacp_netlist(tmp_path / "a.spice", fixed=5)) == 5
    assert modelmeasure.never_switched_units(cdacp_netlist(tmp_path / "b.spice", fixed=2, switched=(7, 9))) == 2


def test_never_switched_units_fails_on_odd_netlists(tmp_path):
    with pytest.raises(ValueError, match="no capacitor"):
        modelmeasure.never_switched_units(cdacp_netlist(tmp_path / "a.spice", fixed=0))
    with pytest.raises(ValueError, match="multiplier"):
        modelmeasure.never_switched_units(cdacp_netlist(tmp_path / "b.spice", multiplier="MF=1 m=2"))
    with pytest.raises(ValueError, match="2 sizes"):
        modelmeasure.never_switched_units(cdacp_netlist(tmp_path / "c.spice", size="W=8.6 L=4.3"))
    (tmp_path / "d.spice").write_text(".subckt trova_cdac TOP B[7] VSS\n.ends\n")
    with pytest.raises(ValueError, match="no subcircuit"):
        modelmeasure.never_switched_units(tmp_path / "d.spice")
    with pytest.raises(FileNotFoundError):
        modelmeasure.never_switched_units(tmp_path / "none.spice")


def capacitance_lines(points=3, skip=None):
    lines = ["capacitance unit 0 4e-14"]
    for side, base in (("p", 1.0e-11), ("n", 1.1e-11)):
        for k in range(points):
            if (side, k) != skip:
                lines.append(f"capacitance {side} {0.9 * k} {base - 1e-14 * k}")
    return lines


def test_parse_capacitance_reads_each_side():
    tables = modelmeasure.parse_capacitance(["noise"] + capacitance_lines(), 3)
    assert tables["unit"] == [(0.0, 4e-14)]
    assert tables["p"][2] == (pytest.approx(1.8), pytest.approx(0.998e-11))
    assert tables["n"][0] == (0.0, pytest.approx(1.1e-11))


def test_parse_capacitance_fails_on_missing_bad_and_unordered_rows():
    with pytest.raises(ValueError, match="2 capacitance rows for n, 3 expected"):
        modelmeasure.parse_capacitance(capacitance_lines(skip=("n", 1)), 3)
    lines = capacitance_lines()
    with pytest.raises(ValueError, match="out of range"):
        modelmeasure.parse_capacitance([line.replace("4e-14", "-4e-14") for line in lines], 3)
    with pytest.raises(ValueError, match="not numbers"):
        modelmeasure.parse_capacitance([line.replace("4e-14", "4e-1x") for line in lines], 3)
    with pytest.raises(ValueError, match="rising"):
        modelmeasure.parse_capacitance(lines[:1] + lines[2:4] + lines[1:2] + lines[4:], 3)


def test_read_sweep_nests_inner_in_outer(tmp_path):
    path = tmp_path / "leak.txt"
    path.write_text(" v-sweep i(vtopp)\n 0 1e-9\n 0.5 2e-9\n 0 3e-9\n 0.5 4e-9\n")
    assert modelmeasure.read_sweep(path, "i(vtopp)", 0.5, 2, 2) == [[1e-9, 2e-9], [3e-9, 4e-9]]
    with pytest.raises(ValueError, match="4 points, 6 expected"):
        modelmeasure.read_sweep(path, "i(vtopp)", 0.5, 3, 2)
    with pytest.raises(ValueError, match="point 1 of block 0"):
        modelmeasure.read_sweep(path, "i(vtopp)", 0.25, 2, 2)
    with pytest.raises(ValueError, match="header"):
        modelmeasure.read_sweep(path, "i(vtopn)", 0.5, 2, 2)
    path.write_text(" v-sweep i(vtopp)\n 0 1e-9\n 0.5 nan\n")
    with pytest.raises(ValueError, match="point 1"):
        modelmeasure.read_sweep(path, "i(vtopp)", 0.5, 2)
    with pytest.raises(OSError):
        modelmeasure.read_sweep(tmp_path / "none.txt", "i(vtopp)", 0.5, 2)


def test_code_difference_takes_the_worst_either_way():
    assert modelmeasure.code_difference({0: 5, 7: 250}, {0: 5, 7: 252}) == 2
    assert modelmeasure.code_difference({0: 7, 7: 250}, {0: 5, 7: 250}) == 2
    assert modelmeasure.code_difference({0: 5, 7: 251}, {0: 4, 7: 250}) == 1
    with pytest.raises(ValueError):
        modelmeasure.code_difference({0: 5}, {0: 5, 7: 250})


def test_read_codes(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("5\n250\n40\n")
    assert modelmeasure.read_codes(path, 3) == [5, 250, 40]
    with pytest.raises(ValueError, match="3 codes, 4 expected"):
        modelmeasure.read_codes(path, 4)
    path.write_text("5\n2x0\n40\n")
    with pytest.raises(ValueError, match="not a code"):
        modelmeasure.read_codes(path, 3)
    path.write_text("5\n256\n40\n")
    with pytest.raises(ValueError, match="not a code"):
        modelmeasure.read_codes(path, 3)
    with pytest.raises(OSError):
        modelmeasure.read_codes(tmp_path / "none.txt", 3)


def test_sndr_of_an_ideal_quantiser_is_near_the_textbook_figure():
    # 8 bits at -0.5 dBFS: 6.02 N + 1.76 - 0.5 = 49.4 dB
    vref = 1.8
    sine = modelmeasure.sine_inputs(vref)
    codes = np.clip(np.floor(sine / vref * 256), 0, 255)
    assert modelmeasure.sndr_db(codes, 1949) == pytest.approx(49.4, abs=0.4)


def test_sndr_sees_a_missing_bit_and_the_wrong_bin():
    vref = 1.8
    sine = modelmeasure.sine_inputs(vref)
    codes = np.floor(sine / vref * 256)
    seven_bits = np.floor(codes / 2) * 2
    assert modelmeasure.sndr_db(seven_bits, 1949) == pytest.approx(43.4, abs=0.6)
    assert modelmeasure.sndr_db(codes, 1951) < 0
    with pytest.raises(ValueError):
        modelmeasure.sndr_db(codes, 3000)
    with pytest.raises(ValueError):
        modelmeasure.sndr_db(np.full(4096, 128.0), 1949)


def test_sine_inputs_must_be_coherent():
    sine = modelmeasure.sine_inputs(1.8)
    assert len(sine) == 4096
    assert sine.max() - 0.9 == pytest.approx(10 ** (-0.5 / 20) * 0.9, rel=1e-4)
    with pytest.raises(ValueError, match="not coherent"):
        modelmeasure.sine_inputs(1.8, cycles=1948)


def network(volts, r_gate, farads, r_plate=0.0, frequency=10e6, r_source=1000.0):
    """Pin and TOP_P voltages of R_S, then R_gate into R_plate and C, for a source of 1."""
    omega = 2 * math.pi * frequency
    plate = r_plate + 1 / (1j * omega * farads)
    pin = (r_gate + plate) / (r_source + r_gate + plate)
    top = pin * plate / (r_gate + plate)
    return volts, pin, top


def tracking_lines(rows, sample=1.8, skip=None):
    lines = ["noise"]
    for volts, pin, top in rows:
        lines.append(f"sample {volts:g} {sample if volts != skip else 0.0:g}")
        lines.append(f"tracking {volts:g} {pin.real:.9e} {pin.imag:.9e} {top.real:.9e} {top.imag:.9e}")
    return lines


def test_gate_and_plate_recovers_a_known_network():
    rows = [network(0.0, 20.0, 10.1e-12, 110.0), network(0.9, 1500.0, 10.2e-12, 105.0),
            network(1.8, 200.0, 10.3e-12, 0.0)]
    parsed = modelmeasure.parse_tracking(tracking_lines(rows), 3, 1.8)
    table = modelmeasure.gate_and_plate(parsed, 10e6, 1000.0)
    assert [row[0] for row in table] == [0.0, 0.9, 1.8]
    assert [row[1] for row in table] == [pytest.approx(20.0, rel=1e-6), pytest.approx(1500.0, rel=1e-6),
                                         pytest.approx(200.0, rel=1e-6)]
    assert [row[2] for row in table] == [pytest.approx(110.0, rel=1e-6), pytest.approx(105.0, rel=1e-6),
                                         pytest.approx(0.0, abs=1e-6)]
    assert [row[3] for row in table] == [pytest.approx(farads, rel=1e-6) for farads in (10.1e-12, 10.2e-12, 10.3e-12)]
    # read at the wrong frequency or source resistance, the network comes out wrong
    assert modelmeasure.gate_and_plate(parsed, 5e6, 1000.0)[1][3] == pytest.approx(20.4e-12, rel=1e-6)
    assert modelmeasure.gate_and_plate(parsed, 10e6, 500.0)[1][1] == pytest.approx(750.0, rel=1e-6)


def test_gate_and_plate_refuses_swapped_nodes():
    # TOP_P and the pin swapped leave a negative gate
    volts, pin, top = network(0.9, 1500.0, 10e-12, 100.0)
    with pytest.raises(ValueError, match="no gate and plate"):
        modelmeasure.gate_and_plate([(volts, top, pin)], 10e6, 1000.0)
    # a plate that leads, as with a sign slip in the imaginary part, has no capacitance
    with pytest.raises(ValueError, match="no gate and plate"):
        modelmeasure.gate_and_plate([(volts, pin.conjugate(), top.conjugate())], 10e6, 1000.0)
    with pytest.raises(ValueError, match="no current"):
        modelmeasure.gate_and_plate([(volts, 1 + 0j, top)], 10e6, 1000.0)


def test_parse_tracking_fails_on_an_off_gate_missing_and_garbled_rows():
    rows = [network(0.1 * k, 100.0, 10e-12, 100.0) for k in range(4)]
    with pytest.raises(ValueError, match="the gate was off"):
        modelmeasure.parse_tracking(tracking_lines(rows, skip=0.2), 4, 1.8)
    with pytest.raises(ValueError, match="3 tracking rows, 4 expected"):
        modelmeasure.parse_tracking(tracking_lines(rows[:3]), 4, 1.8)
    lines = tracking_lines(rows)
    with pytest.raises(ValueError, match="no operating point"):
        modelmeasure.parse_tracking([line for line in lines if line != "sample 0.3 1.8"], 4, 1.8)
    with pytest.raises(ValueError, match="not numbers"):
        modelmeasure.parse_tracking([line.replace("tracking 0.1 ", "tracking 0.1 x") for line in lines], 4, 1.8)
    with pytest.raises(ValueError, match="out of range"):
        modelmeasure.parse_tracking(lines + ["tracking 0.5 nan 0 1 0"], 5, 1.8)
    with pytest.raises(ValueError, match="rising"):
        modelmeasure.parse_tracking(lines[5:] + lines[1:5], 4, 1.8)


def test_sine_source_is_coherent_below_nyquist():
    arguments = modelmeasure.sine_source(1.8, 4096, 1949)
    assert arguments[0] == "+sine_hz=951660.15625"
    assert float(arguments[1].split("=")[1]) == pytest.approx(10 ** (-0.5 / 20) * 0.9)
    assert arguments[2] == "+sine_offset=0.9"
    assert arguments[-1] == "+conversions=4096"
    with pytest.raises(ValueError, match="not coherent"):
        modelmeasure.sine_source(1.8, 4096, 1948)
    with pytest.raises(ValueError, match="half"):
        modelmeasure.sine_source(1.8, 4096, 2049)


def test_plate_at_sampling_reads_the_falling_edges_and_15_ns_later():
    time = np.arange(0, 1000e-9, 0.1e-9)
    # SAMPLE high from 100 to 300 ns and 600 to 800 ns; TOP_P a ramp of 1 V/us
    sample = np.where(((time > 100e-9) & (time < 300e-9)) | ((time > 600e-9) & (time < 800e-9)), 1.8, 0.0)
    top = time * 1e6
    instants, tracked, held = modelmeasure.plate_at_sampling(time, top, sample, 1.8)
    assert instants == pytest.approx([300e-9, 800e-9], abs=0.1e-9)
    assert tracked == pytest.approx([0.3, 0.8], abs=2e-4)
    assert held == pytest.approx([0.315, 0.815], abs=2e-4)


def test_plate_at_sampling_fails_without_an_edge_or_a_held_reading():
    time = np.arange(0, 1000e-9, 0.1e-9)
    with pytest.raises(ValueError, match="never falls"):
        modelmeasure.plate_at_sampling(time, time, np.full(time.size, 1.8), 1.8)
    sample = np.where(time < 990e-9, 1.8, 0.0)
    with pytest.raises(ValueError, match="record ends"):
        modelmeasure.plate_at_sampling(time, time, sample, 1.8)
    with pytest.raises(ValueError, match="length"):
        modelmeasure.plate_at_sampling(time, time[1:], sample, 1.8)


def test_aligned_phase_moves_the_sine_with_the_instant():
    # the model samples 100 ns earlier, so its sine starts a tenth of a cycle at 1 MHz later
    assert modelmeasure.aligned_phase(0.3, 1e6, 400e-9, 300e-9) == pytest.approx(0.3 + 0.2 * math.pi)
    assert modelmeasure.aligned_phase(0.3, 1e6, 300e-9, 400e-9) == pytest.approx(0.3 - 0.2 * math.pi)


def test_read_samples(tmp_path):
    path = tmp_path / "samples.txt"
    path.write_text("time_ns source_v tracked_v held_v\n250.0 1.7 1.69 1.68\n750.0 0.1 0.11 0.12\n")
    table = modelmeasure.read_samples(path, 2)
    assert table["time_ns"] == pytest.approx([250.0, 750.0])
    assert table["held_v"] == pytest.approx([1.68, 0.12])
    with pytest.raises(ValueError, match="2 sampling instants, 3 expected"):
        modelmeasure.read_samples(path, 3)
    path.write_text("time_ns source_v held_v\n250.0 1.7 1.68\n")
    with pytest.raises(ValueError, match="header"):
        modelmeasure.read_samples(path)
    path.write_text("time_ns source_v tracked_v held_v\n250.0 1.7 x 1.68\n")
    with pytest.raises(ValueError, match="not numbers"):
        modelmeasure.read_samples(path)
    path.write_text("time_ns source_v tracked_v held_v\n750.0 1.7 1.6 1.68\n250.0 0.1 0.11 0.12\n")
    with pytest.raises(ValueError, match="do not rise"):
        modelmeasure.read_samples(path)
    with pytest.raises(OSError):
        modelmeasure.read_samples(tmp_path / "none.txt")


def test_build_image_fails_on_garbled_source(tmp_path, monkeypatch):
    garbled = tmp_path / "garbled.sv"
    garbled.write_text("module tb_trova_model; initial begin $display(\n")
    monkeypatch.setattr(modelmeasure, "MODEL_SOURCES", [garbled])
    with pytest.raises(RuntimeError, match="iverilog failed"):
        modelmeasure.build_image(tmp_path / "tb.vvp")
