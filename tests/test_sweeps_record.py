import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sweeps"))
import record  # noqa: E402

CASES = ROOT / "tests" / "cases"
CONFIG = CASES / "sweeps_crossings.toml"
DOC = """Crossings
=========

.. begin crossings

old table

.. end crossings

.. begin crossings summary
.. end crossings summary

.. begin crossings codes
.. end crossings codes

.. begin crossings ends codes
.. end crossings ends codes

.. begin crossings carry codes
.. end crossings carry codes

.. begin levels mismatch
.. end levels mismatch

.. begin trip mismatch
.. end trip mismatch
"""


def place_netlists(folder, extracted=()):
    netlists = folder / "netlists"
    (netlists / "kit").mkdir(parents=True)
    (netlists / "kit" / "sky130_fd_sc_hd__inv_1.spice").write_text("* kit cell\n")
    for cell in ("trova_comparator", "trova_srlatch", "sky130_fd_sc_hd__inv_1"):
        name = f"{cell}.spice" if cell in extracted else f"{cell}.schematic.spice"
        (netlists / name).write_text("* netlist\n")


def place_run(folder, bench, corner, values, table, extracted=()):
    run = folder / bench / corner / "spec"
    run.mkdir(parents=True)
    shutil.copyfile(CASES / values, run / "values.csv")
    shutil.copyfile(CASES / table, run / "table.md")
    place_netlists(folder / bench / corner, extracted)


# configuration

def test_pairs_follow_rows_and_corners():
    config = record.load_config(CONFIG)
    assert record.crossing_pairs(config) == [
        ("top_cap", "slow"), ("top_cap", "fast"),
        ("cmp_cm", "slow"), ("cmp_cm", "fast"), ("cmp_cm", "skew")]
    assert record.crossing_pairs(config, ["cmp_cm"]) == [
        ("cmp_cm", "slow"), ("cmp_cm", "fast"), ("cmp_cm", "skew")]
    with pytest.raises(ValueError):
        record.crossing_pairs(config, ["tracking"])


def test_corner_label():
    config = record.load_config(CONFIG)
    labels = [record.corner_label(corner) for corner in config["corner"]]
    assert labels == ["ss, 1.62 V, -20 C, R and C high",
                      "ff, 1.62 V, 110 C, R and C low",
                      "sf, 1.8 V, 27 C, R and C typical"]


# signoff's records

def test_read_values():
    rows = record.read_values(CASES / "sweeps_values_fast.csv")
    assert [(row["row"], row["where"], row["value"]) for row in rows] == [
        ("top_plate_n", "fast", 0.95), ("top_plate_p", "fast", 1.34)]


@pytest.mark.parametrize("name", ["sweeps_values_garbled.csv", "sweeps_values_no_header.csv",
                                  "sweeps_values_missing.csv"])
def test_read_values_rejects(name):
    with pytest.raises(ValueError):
        record.read_values(CASES / name)


def test_read_statuses():
    found = record.read_statuses(CASES / "sweeps_table_fast.md")
    assert found["Fixed capacitance of TOP_P"]["status"] == "missed on the schematic"
    assert found["Fixed capacitance of TOP_N"]["limit"] == "at least 0.7, at most 1.3"


def test_read_statuses_escaped_pipe():
    found = record.read_statuses(CASES / "sweeps_table_escaped.md")
    row = found["Design limit: worst |TOP_P - source| at the sampling instant"]
    assert row == {"limit": "at most 0.25", "status": "missed on the schematic"}


@pytest.mark.parametrize("name", ["sweeps_table_garbled.md", "sweeps_values_slow.csv",
                                  "sweeps_table_missing.md"])
def test_read_statuses_rejects(name):
    with pytest.raises(ValueError):
        record.read_statuses(CASES / name)


def test_read_figures_takes_numbers_only():
    figures = record.read_figures(CASES / "sweeps_levels_post.log")
    assert figures["code_level7"] == 251
    assert figures["err_lsb"] == pytest.approx(0.729)
    assert "Circuit" not in figures


def test_run_view(tmp_path):
    place_netlists(tmp_path / "plain")
    place_netlists(tmp_path / "drawn", extracted=["trova_comparator"])
    assert record.run_view(tmp_path / "plain") == "schematic"
    assert record.run_view(tmp_path / "drawn") == "extracted trova_comparator, schematic elsewhere"
    with pytest.raises(ValueError):
        record.run_view(tmp_path / "none")


# crossings

def test_crossing_results(tmp_path):
    place_run(tmp_path, "top_cap", "slow", "sweeps_values_slow.csv", "sweeps_table_slow.md",
              extracted=["trova_comparator"])
    place_run(tmp_path, "top_cap", "fast", "sweeps_values_fast.csv", "sweeps_table_fast.md")
    place_run(tmp_path, "cmp_cm", "slow", "sweeps_values_failed.csv", "sweeps_table_failed.md")
    config = record.load_config(CONFIG)
    results = record.crossing_results(config, "sweeps/x.toml", tmp_path)
    found = {(entry["row"], entry["corner"]): entry for entry in results}
    assert len(results) == 7

    fast_p = found[("top_plate_p", "fast")]
    assert fast_p["value"] == pytest.approx(1.34)
    assert fast_p["status"] == "missed on the schematic"
    assert fast_p["block"] == "arrays"
    assert fast_p["command"] == "signoff sim sweeps/x.toml top_cap --corner fast"
    assert record.missed(fast_p)
    # the slow run's value must not leak into the fast corner
    assert found[("top_plate_n", "fast")]["value"] == pytest.approx(0.95)
    assert found[("top_plate_n", "slow")]["value"] == pytest.approx(1.22494)
    assert found[("top_plate_n", "slow")]["view"] == "extracted trova_comparator, schematic elsewhere"
    assert found[("top_plate_n", "fast")]["view"] == "schematic"
    assert record.measured(found[("top_plate_n", "slow")])
    assert not record.missed(found[("top_plate_n", "slow")])

    assert record.verdict(fast_p) == "missed"
    assert not record.measured(dict(fast_p, status="timed out"))
    assert record.verdict(dict(fast_p, status="met on the schematic (stretch)", stretch=True)) == "met (stretch)"

    failed = found[("comparator_window", "slow")]
    assert failed["value"] is None and failed["status"] == "not measured"
    assert found[("comparator_window", "skew")]["status"].startswith("not run")
    assert not record.measured(found[("comparator_window", "skew")])


def test_crossings_command_writes_doc_and_fails_on_gaps(tmp_path):
    runs = tmp_path / "runs"
    place_run(runs, "top_cap", "slow", "sweeps_values_slow.csv", "sweeps_table_slow.md")
    place_run(runs, "top_cap", "fast", "sweeps_values_fast.csv", "sweeps_table_fast.md")
    doc = tmp_path / "doc.rst"
    doc.write_text(DOC)
    assert record.main(["crossings", str(CONFIG), str(runs), str(doc)]) == 1
    text = doc.read_text()
    assert "old table" not in text
    assert "1.34 u, missed\n" in text
    assert ("Of 7 judged figures at the crossings, 3 met their limits, 1 missed them and 3 gave no value."
            in text)


def test_crossings_command_passes_when_all_measured(tmp_path):
    runs = tmp_path / "runs"
    place_run(runs, "top_cap", "slow", "sweeps_values_slow.csv", "sweeps_table_slow.md")
    place_run(runs, "top_cap", "fast", "sweeps_values_fast.csv", "sweeps_table_fast.md")
    config = tmp_path / "config.toml"
    text = CONFIG.read_text()
    config.write_text(text[:text.index("[[spec]]\nname = \"comparator_window\"")])
    doc = tmp_path / "doc.rst"
    doc.write_text(DOC)
    assert record.main(["crossings", str(config), str(runs), str(doc)]) == 0


def test_crossing_codes(tmp_path):
    config = record.load_config(CONFIG)
    config["bench"].append({"name": "adc_levels", "deck": "benches/adc_levels.sp"})
    config["spec"].append({"name": "levels_corners", "figure": "adc_levels.err_lsb", "max": 2.0,
                           "corners": ["slow", "skew"]})
    run = tmp_path / "adc_levels" / "slow" / "spec" / "adc_levels" / "slow"
    run.mkdir(parents=True)
    shutil.copyfile(CASES / "sweeps_levels_post.log", run / "post.log")
    lines = record.crossing_codes(config, tmp_path)
    slow = lines.index("   * - slow")
    assert lines[slow + 1:slow + 9] == [f"     - {code}" for code in (4, 39, 75, 110, 145, 180, 216, 251)]
    skew = lines.index("   * - skew")
    assert lines[skew + 1:skew + 9] == ["     - no value"] * 8
    assert "   * - fast" not in lines


# rows with changed conditions

SOURCE_ROWS = [
    {"name": "ends_corners", "about": "Ends, every corner", "figure": "adc_ends.err_lsb", "max": 2.0,
     "unit": "LSB", "corners": ["slow"]},
    {"name": "ends_source_1ohm", "about": "Ends, 1 Ohm source", "figure": "adc_ends_source.err_lsb",
     "max": 2.0, "unit": "LSB", "corners": ["slow"], "at": {"rsource": [1]}},
    {"name": "ends_source_300ohm", "about": "Ends, 300 Ohm source", "figure": "adc_ends_source.err_lsb",
     "max": 2.0, "unit": "LSB", "corners": ["slow"], "at": {"rsource": 300}},
]


def source_config():
    config = record.load_config(CONFIG)
    config["bench"] += [{"name": "adc_ends", "deck": "benches/adc_ends.sp"},
                        {"name": "adc_ends_source", "deck": "benches/adc_ends.sp"}]
    config["spec"] += SOURCE_ROWS
    return config


def test_row_conditions():
    assert record.row_conditions({"name": "plain"}) == ()
    assert record.row_conditions(SOURCE_ROWS[1]) == (("rsource", 1),)
    assert record.row_conditions(SOURCE_ROWS[2]) == (("rsource", 300),)
    assert record.row_conditions({"name": "two", "at": {"Rsource": 1, "cload": "1p"}}) == (
        ("cload", "1p"), ("rsource", 1))
    with pytest.raises(ValueError):
        record.row_conditions({"name": "sweep", "at": {"rsource": [1, 300]}})


def test_run_names():
    assert record.run_where("slow", ()) == "slow"
    assert record.run_where("slow", (("rsource", 1),)) == "slow rsource=1"
    assert record.run_folder("slow rsource=1") == "slow_rsource_1"
    assert record.run_folder("ff_hot vdd=1.62") == "ff_hot_vdd_1.62"
    assert record.conditions_label((("rsource", 300),)) == "source 300 Ohm"
    assert record.conditions_label((("cload", "1p"),)) == "cload = 1p"


def test_crossing_results_with_conditions(tmp_path):
    place_run(tmp_path, "adc_ends_source", "slow", "sweeps_values_source.csv", "sweeps_table_source.md")
    config = source_config()
    results = record.crossing_results(config, "sweeps/x.toml", tmp_path)
    found = {(entry["row"], entry["corner"]): entry for entry in results}
    stiff = found[("ends_source_1ohm", "slow")]
    assert stiff["value"] == pytest.approx(2.75)
    assert record.missed(stiff)
    assert stiff["crossing"] == "ss, 1.62 V, -20 C, R and C high; source 1 Ohm"
    assert stiff["command"] == "signoff sim sweeps/x.toml adc_ends_source --corner slow"
    middle = found[("ends_source_300ohm", "slow")]
    assert middle["value"] == pytest.approx(0.75)
    assert record.measured(middle) and not record.missed(middle)
    # the plain row belongs to another bench, whose run is missing here
    assert found[("ends_corners", "slow")]["value"] is None


def test_values_of_other_conditions_are_not_taken(tmp_path):
    place_run(tmp_path, "adc_ends_source", "slow", "sweeps_values_source.csv", "sweeps_table_source.md")
    values = tmp_path / "adc_ends_source" / "slow" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("slow rsource=1,", "slow rsource=10,"))
    results = record.crossing_results(source_config(), "sweeps/x.toml", tmp_path)
    stiff = next(entry for entry in results if entry["row"] == "ends_source_1ohm")
    assert stiff["value"] is None
    assert not record.measured(stiff)


def test_input_code_table(tmp_path):
    config = source_config()
    for bench, folder in (("adc_ends", "slow"), ("adc_ends_source", "slow_rsource_300")):
        run = tmp_path / bench / "slow" / "spec" / bench / folder
        run.mkdir(parents=True)
        shutil.copyfile(CASES / "sweeps_ends_post.log", run / "post.log")
    inputs = [0.25, 255.75, 1.25, 254.75, 2.25, 253.75]
    lines = record.input_code_table(config, tmp_path, ["adc_ends", "adc_ends_source"], inputs)
    assert lines[4:10] == [f"     - {value}" for value in ("0.25", "1.25", "2.25", "253.75", "254.75", "255.75")]
    plain = lines.index("   * - slow")
    assert lines[plain + 1:plain + 7] == [f"     - {code}" for code in (0, 3, 2, 253, 254, 255)]
    stiff = lines.index("   * - slow, source 1 Ohm")
    assert lines[stiff + 1:stiff + 7] == ["     - no value"] * 6
    middle = lines.index("   * - slow, source 300 Ohm")
    assert lines[middle + 1] == "     - 0"


def test_input_codes_reject():
    figures = record.read_figures(CASES / "sweeps_ends_post.log")
    assert record.input_codes(figures, ["code_1p25"]) == {"code_1p25": 3}
    with pytest.raises(ValueError):
        record.input_codes(figures, ["code_127p25"])
    with pytest.raises(ValueError):
        record.input_codes(figures, ["err_1p25"])


# mismatch of the levels

def test_level_codes():
    codes = record.level_codes(record.read_figures(CASES / "sweeps_levels_post.log"))
    assert codes == {0: 4, 1: 39, 2: 75, 3: 110, 4: 145, 5: 180, 6: 216, 7: 251}


@pytest.mark.parametrize("name", ["sweeps_levels_no_level5.log", "sweeps_levels_fraction.log"])
def test_level_codes_rejects(name):
    with pytest.raises(ValueError):
        record.level_codes(record.read_figures(CASES / name))


def test_read_figures_missing():
    with pytest.raises(ValueError):
        record.read_figures(CASES / "sweeps_levels_missing.log")


IDEAL = {0: 5, 1: 40, 2: 75, 3: 110, 4: 145, 5: 180, 6: 215, 7: 250}


def test_levels_record_known_errors():
    # level 0 is 5.12 LSB: code 5 is 0.38 LSB off, code 7 is 2.38 LSB off
    high = IDEAL | {0: 7}
    for samples in ([IDEAL, high], [high, IDEAL]):
        record_rows, worst = record.levels_record(samples)
        level0 = record_rows[0]
        assert level0["worst_lsb"] == pytest.approx(2.38, abs=1e-9)
        assert level0["spread_lsb"] == 2
        assert (level0["low"], level0["high"]) == (5, 7)
        assert level0["sigma_lsb"] == pytest.approx(2 ** 0.5, abs=1e-9)
        assert record_rows[3]["spread_lsb"] == 0
        assert sorted(worst) == [pytest.approx(0.38, abs=1e-9), pytest.approx(2.38, abs=1e-9)]


def test_levels_record_sign_of_error():
    # level 7 is 250.88 LSB: code 249 (1.38 below) is worse than code 251 (0.62 above)
    low = IDEAL | {7: 249}
    high = IDEAL | {7: 251}
    record_rows, _ = record.levels_record([low, high])
    assert record_rows[7]["worst_lsb"] == pytest.approx(1.38, abs=1e-9)


def test_levels_record_needs_two_samples():
    with pytest.raises(ValueError):
        record.levels_record([IDEAL])


# comparator trip points

def test_read_trip_table():
    rows = record.read_trip_table(CASES / "sweeps_trips.txt")
    assert rows[0] == (pytest.approx(0.03), pytest.approx(4.2))
    assert rows[-1] == (pytest.approx(1.77), pytest.approx(-0.8))


@pytest.mark.parametrize("name", ["sweeps_trips_short.txt", "sweeps_trips_garbled.txt",
                                  "sweeps_trips_nan.txt", "sweeps_trips_unsorted.txt",
                                  "sweeps_trips_missing.txt"])
def test_read_trip_table_rejects(name):
    with pytest.raises(ValueError):
        record.read_trip_table(CASES / name)


MODES = [0.03, 0.2, 0.45, 0.9, 1.4, 1.77]


def table(trips):
    return list(zip(MODES, trips))


def test_trip_record_known_spreads():
    rising = table([1, 2, 3, 4, 5, 6])
    falling = table([0, 0, 0, 0, -1, -3])
    result = record.trip_record([rising, falling])
    assert result["spreads"] == [pytest.approx(5), pytest.approx(3)]
    assert result["worst_spread"] == pytest.approx(5)
    assert result["worst_sample"] == 1
    assert result["sigma_spread"] == pytest.approx(2 ** 0.5)
    assert result["mean_trip"][0] == pytest.approx(0.5)
    assert result["mean_trip"][-1] == pytest.approx(1.5)
    assert result["sigma_trip"][-1] == pytest.approx(9 / 2 ** 0.5)

    swapped = record.trip_record([falling, rising])
    assert swapped["worst_spread"] == pytest.approx(5)
    assert swapped["worst_sample"] == 2


def test_trip_record_rejects():
    with pytest.raises(ValueError):
        record.trip_record([table([1, 2, 3, 4, 5, 6])])
    other = list(zip([0.03, 0.2, 0.45, 0.9, 1.4, 1.6], [0] * 6))
    with pytest.raises(ValueError):
        record.trip_record([table([1, 2, 3, 4, 5, 6]), other])


# mismatch command

MISMATCH_CONFIG = """kind = "models"
kit = "sky130"
[models]
no_liberty = "test case"
[library]
cells = ["trova_comparator"]
schematic = "build/xschem/{cell}.spice"
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
[[bench]]
name = "adc_levels"
deck = "benches/adc_levels.sp"
[[bench]]
name = "cmp_trip_cm"
command = "python3 benches/cmp_trip_cm.py"
cell = ["trova_comparator"]
[[spec]]
name = "levels_mismatch"
figure = "adc_levels.err_lsb"
max = 1.0
samples = 2
stretch = true
[[spec]]
name = "trip_mismatch"
figure = "cmp_trip_cm.spread_mv"
max = 3
samples = 2
stretch = true
"""


def sampled_values(folder, row, samples):
    spec = folder / "spec"
    spec.mkdir(parents=True, exist_ok=True)
    lines = ["row,where,value,unit,netlist"]
    lines += [f"{row},tt sample {index},0.5,LSB,schematic" for index in range(1, samples + 1)]
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    place_netlists(folder)


def mismatch_tree(folder, trip_samples=2, trip_values=2):
    for index in (1, 2):
        run = folder / "adc_levels" / "spec" / "adc_levels" / f"tt_sample_{index}"
        run.mkdir(parents=True)
        shutil.copyfile(CASES / "sweeps_levels_post.log", run / "post.log")
    sampled_values(folder / "adc_levels", "levels_mismatch", 2)
    for index in range(1, trip_samples + 1):
        run = folder / "cmp_trip_cm" / "spec" / "cmp_trip_cm" / f"tt_sample_{index}"
        run.mkdir(parents=True)
        shutil.copyfile(CASES / "sweeps_trips.txt", run / "trips.txt")
    sampled_values(folder / "cmp_trip_cm", "trip_mismatch", trip_values)


def run_mismatch(tmp_path, **tree):
    config = tmp_path / "mismatch.toml"
    config.write_text(MISMATCH_CONFIG)
    runs = tmp_path / "runs"
    mismatch_tree(runs, **tree)
    doc = tmp_path / "doc.rst"
    doc.write_text(DOC)
    status = record.main(["mismatch", str(config), str(runs), str(doc)])
    return status, doc.read_text(), runs


def test_mismatch_command(tmp_path):
    status, text, runs = run_mismatch(tmp_path)
    assert status == 0
    assert "2 of 2 samples kept every level within 1 LSB" in text
    assert "(2 fixed-seed samples), schematic" in text
    assert "The worst spread over common mode was 5.00 mV (sample 1)" in text
    assert sorted(path.name for path in (runs / "comparator_trips").iterdir()) == [
        "sample_01.txt", "sample_02.txt"]


@pytest.mark.parametrize("tree", [{"trip_samples": 1}, {"trip_values": 1}])
def test_mismatch_command_fails_on_missing_sample(tmp_path, tree):
    status, text, _ = run_mismatch(tmp_path, **tree)
    assert status == 1
    # the complete section is still written, the other stays empty
    assert "2 of 2 samples kept every level within 1 LSB" in text
    assert ".. begin trip mismatch\n.. end trip mismatch" in text


# document sections

def test_replace_section():
    text = record.replace_section(DOC, "crossings", ["new table"])
    assert "new table" in text and "old table" not in text
    assert ".. begin crossings summary" in text


@pytest.mark.parametrize("text", ["no markers\n",
                                  ".. end crossings\n.. begin crossings\n",
                                  ".. begin crossings\n.. begin crossings\n.. end crossings\n"])
def test_replace_section_rejects(text):
    with pytest.raises(ValueError):
        record.replace_section(text, "crossings", ["x"])
