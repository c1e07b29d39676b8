"""Violations and worst slack of trova_sar from its OpenROAD flow run."""
import argparse
import json
import math
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PLATFORM_PATH = Path("sky130hd") / "trova_sar" / "base"
CORNERS = ("slow", "fast")

# what the run is made from
SOURCES = ["rtl/trova_sar.sv", "flow/config.mk", "flow/trova_sar.sdc"]
SOURCE_GLOBS = ["flow/*.mk", "flow/*.tcl", "flow/*.sdc"]


class BenchError(Exception):
    pass


def paths(root):
    work = Path(root) / "build" / "flow"
    logs = work / "logs" / PLATFORM_PATH
    return {
        "netlist": work / "results" / PLATFORM_PATH / "1_2_yosys.v",
        "report": logs / "6_report.json",
        "route": logs / "5_2_route.json",
        "drc": work / "reports" / PLATFORM_PATH / "6_drc.lyrdb",
    }


def sources(root):
    root = Path(root)
    found = [root / name for name in SOURCES]
    missing = [str(path) for path in found if not path.is_file()]
    if missing:
        raise BenchError(f"missing source {', '.join(missing)}")
    for pattern in SOURCE_GLOBS:
        found += [path for path in sorted(root.glob(pattern)) if path not in found]
    return found


def check_fresh(reports, netlist, inputs):
    """Every report must exist and be newer than the netlist and every input."""
    for path in [netlist] + list(reports):
        if not Path(path).is_file():
            raise BenchError(f"missing {path}; run make flow")
    newest = max([netlist] + list(inputs), key=lambda path: Path(path).stat().st_mtime)
    for report in reports:
        if Path(report).stat().st_mtime < Path(newest).stat().st_mtime:
            raise BenchError(f"{report} is older than {newest}; run make flow")


def read_metrics(path):
    try:
        metrics = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    if not isinstance(metrics, dict):
        raise BenchError(f"{path} is not a table of metrics")
    return metrics


def metric(metrics, key, source):
    if key not in metrics:
        raise BenchError(f"{source} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"{source}: {key} is {value!r}, not a number")
    return value


def count(metrics, key, source):
    value = metric(metrics, key, source)
    if value < 0 or value != int(value):
        raise BenchError(f"{source}: {key} is {value!r}, not a count")
    return int(value)


def worst_slack(metrics, check, source):
    """Worst slack of one check over the flow's figure and each corner's own."""
    slacks = {"all": metric(metrics, f"finish__timing__{check}__ws", source)}
    for corner in CORNERS:
        slacks[corner] = metric(metrics, f"finish__timing__{check}__ws__corner:{corner}", source)
    return min(slacks.values()), slacks


def drc_items(path):
    """Markers in a KLayout report database."""
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    root = tree.getroot()
    if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
        raise BenchError(f"{path} is not a KLayout report database")
    return len(root.findall("items/item"))


def figures(report_path, route_path, drc_path):
    report = read_metrics(report_path)
    route = read_metrics(route_path)
    violations = (count(route, "detailedroute__route__drc_errors", route_path)
                  + count(route, "detailedroute__antenna__violating__nets", route_path)
                  + drc_items(drc_path))
    setup, setup_corners = worst_slack(report, "setup", report_path)
    hold, hold_corners = worst_slack(report, "hold", report_path)
    return {
        "violations": violations,
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
    }, {"setup": setup_corners, "hold": hold_corners}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", default=str(ROOT), help="project root (default: this project)")
    args = parser.parse_args(argv)

    found = paths(args.root)
    try:
        check_fresh([found["report"], found["route"], found["drc"]], found["netlist"], sources(args.root))
        values, corners = figures(found["report"], found["route"], found["drc"])
    except BenchError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for check, slacks in corners.items():
        print(f"{check} slack by corner: " + ", ".join(f"{name} {value:.3f} ns" for name, value in slacks.items()),
              file=sys.stderr)
    print(f"violations = {values['violations']}")
    print(f"setup_slack_ns = {values['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
