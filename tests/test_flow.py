# Flow bench: figures from the OpenROAD reports, and missing, garbled or stale reports
import json
import os
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402

CASES = ROOT / "tests" / "cases"
SOURCES = ["rtl/trova_sar.sv", "flow/config.mk", "flow/trova_sar.sdc", "flow/post_cts.tcl"]
START = 1_700_000_000


def project(root, report="flow_report.json", route="flow_route.json", drc="flow_drc.lyrdb"):
    """A project with the flow's sources, then its netlist, then one run's reports."""
    for name in SOURCES:
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(f"// {name}\n")
        os.utime(path, (START, START))
    found = flow.paths(root)
    found["netlist"].parent.mkdir(parents=True)
    found["netlist"].write_text("module trova_sar; endmodule\n")
    os.utime(found["netlist"], (START + 10, START + 10))
    for key, name in (("report", report), ("route", route), ("drc", drc)):
        found[key].parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / name, found[key])
        os.utime(found[key], (START + 20, START + 20))
    return found


def run(root, capsys):
    status = flow.main(["--root", str(root)])
    return status, capsys.readouterr().out.splitlines()


def swap_corners(source, target):
    """The same report with the slow and fast figures exchanged."""
    metrics = json.loads(source.read_text())
    swapped = {}
    for key, value in metrics.items():
        if key.endswith("corner:slow"):
            key = key.replace("corner:slow", "corner:fast")
        elif key.endswith("corner:fast"):
            key = key.replace("corner:fast", "corner:slow")
        swapped[key] = value
    target.write_text(json.dumps(swapped))
    os.utime(target, (START + 20, START + 20))


# known answers
def test_clean_run_prints_three_figures(tmp_path, capsys):
    project(tmp_path)
    status, lines = run(tmp_path, capsys)
    assert status == 0
    # setup is worst at the slow corner, hold at the fast one
    assert lines == ["violations = 0", "setup_slack_ns = 5.328", "hold_slack_ns = 0.242"]


def test_violations_add_routing_antenna_and_drc(tmp_path, capsys):
    project(tmp_path, route="flow_route_violations.json", drc="flow_drc_items.lyrdb")
    status, lines = run(tmp_path, capsys)
    assert status == 0
    assert lines[0] == "violations = 7"


def test_drc_markers_are_counted():
    assert flow.drc_items(CASES / "flow_drc.lyrdb") == 0
    assert flow.drc_items(CASES / "flow_drc_items.lyrdb") == 2


# worst corner, in both orders
def test_worst_corner_is_taken_whichever_it_is(tmp_path, capsys):
    found = project(tmp_path, report="flow_report_fast_worst.json")
    status, lines = run(tmp_path, capsys)
    assert status == 0
    assert lines[1:] == ["setup_slack_ns = -0.500", "hold_slack_ns = -0.075"]

    swap_corners(CASES / "flow_report_fast_worst.json", found["report"])
    status, lines = run(tmp_path, capsys)
    assert status == 0
    assert lines[1:] == ["setup_slack_ns = -0.500", "hold_slack_ns = -0.075"]


def test_worst_slack_keeps_each_corner():
    metrics = json.loads((CASES / "flow_report_fast_worst.json").read_text())
    worst, slacks = flow.worst_slack(metrics, "setup", "case")
    assert worst == -0.5
    assert slacks == {"all": 0.8, "slow": 1.25, "fast": -0.5}


# missing, garbled and stale reports
def test_one_corner_only_fails(tmp_path, capsys):
    project(tmp_path, report="flow_report_one_corner.json")
    status, lines = run(tmp_path, capsys)
    assert status == 1
    assert lines == []


@pytest.mark.parametrize("key", ["report", "route", "drc", "netlist"])
def test_missing_file_fails(tmp_path, capsys, key):
    found = project(tmp_path)
    found[key].unlink()
    status, lines = run(tmp_path, capsys)
    assert status == 1
    assert lines == []


@pytest.mark.parametrize("source", ["rtl/trova_sar.sv", "flow/trova_sar.sdc"])
def test_missing_source_fails(tmp_path, capsys, source):
    project(tmp_path)
    (tmp_path / source).unlink()
    status, lines = run(tmp_path, capsys)
    assert status == 1
    assert lines == []


@pytest.mark.parametrize("report, route, drc", [
    ("flow_report_garbled.json", "flow_route.json", "flow_drc.lyrdb"),
    ("flow_report.json", "flow_report_garbled.json", "flow_drc.lyrdb"),
    ("flow_report.json", "flow_route.json", "flow_drc_garbled.lyrdb"),
    ("flow_report.json", "flow_report.json", "flow_drc.lyrdb"),
    ("flow_route.json", "flow_route.json", "flow_drc.lyrdb"),
    ("flow_report.json", "flow_route.json", "flow_report.json"),
])
def test_garbled_or_wrong_file_fails(tmp_path, capsys, report, route, drc):
    project(tmp_path, report=report, route=route, drc=drc)
    status, lines = run(tmp_path, capsys)
    assert status == 1
    assert lines == []


@pytest.mark.parametrize("key, value", [
    ("finish__timing__setup__ws__corner:fast", "N/A"),
    ("finish__timing__hold__ws", None),
    ("finish__timing__hold__ws__corner:slow", True),
])
def test_slack_that_is_not_a_number_fails(tmp_path, capsys, key, value):
    found = project(tmp_path)
    metrics = json.loads(found["report"].read_text())
    metrics[key] = value
    found["report"].write_text(json.dumps(metrics))
    os.utime(found["report"], (START + 20, START + 20))
    status, lines = run(tmp_path, capsys)
    assert status == 1
    assert lines == []


@pytest.mark.parametrize("value", [-1, 2.5])
def test_count_that_is_not_a_count_fails(value):
    with pytest.raises(flow.BenchError):
        flow.count({"detailedroute__route__drc_errors": value}, "detailedroute__route__drc_errors", "case")


@pytest.mark.parametrize("newer", ["rtl/trova_sar.sv", "flow/trova_sar.sdc", "flow/config.mk",
                                   "flow/post_cts.tcl", "netlist"])
def test_report_older_than_its_inputs_fails(tmp_path, capsys, newer):
    found = project(tmp_path)
    path = found["netlist"] if newer == "netlist" else tmp_path / newer
    os.utime(path, (START + 30, START + 30))
    status, lines = run(tmp_path, capsys)
    assert status == 1
    assert lines == []


def test_one_stale_report_among_fresh_ones_fails(tmp_path, capsys):
    found = project(tmp_path)
    os.utime(found["drc"], (START + 5, START + 5))
    status, lines = run(tmp_path, capsys)
    assert status == 1
    assert lines == []
