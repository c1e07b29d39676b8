"""Logic testbench and reset test of trova_sar in Icarus, printing failures and unknown_outputs."""
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ["rtl/trova_sar.sv", "model/trova_analog.sv"]
LOGIC_TOP = "tb_trova_logic"
RESET_TOP = "tb_trova_reset"
RUNS = 2

FAIL = re.compile(r"fail (\w+) at (\d+\.\d+) ns(: .*)?")
KIND = re.compile(r"checks (\w+) (\d+) (\d+)")
LOGIC_SUMMARY = re.compile(r"summary failures (\d+) checks (\d+)")
UNKNOWN = re.compile(r"unknown (\S+) run (\d+) (?:at \d+\.\d+ ns|never checked)")
RUN = re.compile(r"run (\d+) edges (\d+) unknown (\d+)")
RESET_SUMMARY = re.compile(r"summary unknown_outputs (\d+) bits (\d+)")
LIMIT = re.compile(r"stopped at cycle limit \d+")


class BenchError(Exception):
    pass


def sources(root, top):
    """Design files, then the testbench of that top module."""
    files = [Path(root) / name for name in DESIGN]
    files.append(Path(root) / "tests" / "logic" / f"{top}.sv")
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise BenchError(f"missing source {', '.join(missing)}")
    return files


def build(root, top, workdir):
    image = Path(workdir) / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(image)] + [str(path) for path in sources(root, top)]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise BenchError(f"iverilog is not installed: {error}") from error
    (Path(workdir) / f"{top}.build.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed on {top}:\n{result.stdout}{result.stderr}")
    return image


def simulate(image, workdir):
    try:
        result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                                cwd=workdir, stdin=subprocess.DEVNULL)
    except FileNotFoundError as error:
        raise BenchError(f"vvp is not installed: {error}") from error
    (Path(workdir) / f"{Path(image).stem}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp exited with {result.returncode} on {image}:\n{result.stdout}{result.stderr}")
    return result.stdout


def body(text, marker):
    """Non-empty lines before the finished marker, which must be the last line."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    for line in lines:
        if LIMIT.fullmatch(line):
            raise BenchError(f"testbench {line}")
    if not lines or lines[-1] != marker:
        raise BenchError(f"testbench output does not end with '{marker}'")
    if lines.count(marker) != 1:
        raise BenchError(f"'{marker}' printed {lines.count(marker)} times")
    return lines[:-1]


def parse_logic(text):
    """Failed checks of tb_trova_logic, cross-checked against its own totals."""
    kinds = {}
    failed_lines = {}
    summary = None
    for line in body(text, f"finished {LOGIC_TOP}"):
        if match := FAIL.fullmatch(line):
            failed_lines[match[1]] = failed_lines.get(match[1], 0) + 1
        elif match := KIND.fullmatch(line):
            if match[1] in kinds:
                raise BenchError(f"check kind {match[1]} reported twice")
            kinds[match[1]] = (int(match[2]), int(match[3]))
        elif match := LOGIC_SUMMARY.fullmatch(line):
            if summary is not None:
                raise BenchError("two summary lines")
            summary = (int(match[1]), int(match[2]))
        else:
            raise BenchError(f"unparsed line: {line!r}")

    if summary is None:
        raise BenchError("no summary line")
    failures, checks = summary
    if not kinds:
        raise BenchError("no check kinds reported")
    for kind, (made, failed) in kinds.items():
        if made == 0:
            raise BenchError(f"no {kind} check was made")
        if failed > made:
            raise BenchError(f"{kind}: {failed} failures in {made} checks")
        if failed_lines.get(kind, 0) != failed:
            raise BenchError(f"{kind}: {failed_lines.get(kind, 0)} failure lines for {failed} failures")
    unknown_kinds = set(failed_lines) - set(kinds)
    if unknown_kinds:
        raise BenchError(f"failures of unreported kinds {sorted(unknown_kinds)}")
    if sum(failed for _, failed in kinds.values()) != failures:
        raise BenchError(f"summary says {failures} failures, the kinds add up to a different number")
    if sum(made for made, _ in kinds.values()) != checks:
        raise BenchError(f"summary says {checks} checks, the kinds add up to a different number")
    return failures


def parse_reset(text):
    """Unknown output bits of tb_trova_reset over its runs."""
    runs = {}
    unknown_lines = {}
    summary = None
    for line in body(text, f"finished {RESET_TOP}"):
        if match := UNKNOWN.fullmatch(line):
            key = int(match[2])
            unknown_lines[key] = unknown_lines.get(key, 0) + 1
        elif match := RUN.fullmatch(line):
            if int(match[1]) in runs:
                raise BenchError(f"run {match[1]} reported twice")
            runs[int(match[1])] = (int(match[2]), int(match[3]))
        elif match := RESET_SUMMARY.fullmatch(line):
            if summary is not None:
                raise BenchError("two summary lines")
            summary = (int(match[1]), int(match[2]))
        else:
            raise BenchError(f"unparsed line: {line!r}")

    if summary is None:
        raise BenchError("no summary line")
    unknown, bits = summary
    if sorted(runs) != list(range(1, RUNS + 1)):
        raise BenchError(f"runs {sorted(runs)} reported, expected 1 to {RUNS}")
    for run, (edges, count) in runs.items():
        if edges == 0:
            raise BenchError(f"run {run} checked no clock edge")
        if unknown_lines.get(run, 0) != count:
            raise BenchError(f"run {run}: {unknown_lines.get(run, 0)} unknown lines for {count} unknown outputs")
    if set(unknown_lines) - set(runs):
        raise BenchError(f"unknown outputs in unreported runs {sorted(set(unknown_lines) - set(runs))}")
    if sum(count for _, count in runs.values()) != unknown:
        raise BenchError(f"summary says {unknown} unknown outputs, the runs add up to a different number")
    if unknown > bits:
        raise BenchError(f"{unknown} unknown outputs of {bits}")
    return unknown


def run(root, workdir):
    """Both testbenches from source, as the figures (failures, unknown_outputs)."""
    workdir = Path(workdir).resolve()
    logic = simulate(build(root, LOGIC_TOP, workdir), workdir)
    reset = simulate(build(root, RESET_TOP, workdir), workdir)
    return parse_logic(logic), parse_reset(reset)


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="trova_logic_")).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        failures, unknown = run(ROOT, workdir)
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
