# trova_sar in Icarus against an ideal comparator and capacitor arrays
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "rtl" / "trova_sar.sv"
BENCH = ROOT / "tests" / "cases" / "tb_trova_sar.sv"

PERIOD_NS = 1000.0 / 24.0
KINDS = ("unknown", "reset", "sample", "tie", "cmp_clk", "dac", "done", "data", "timing")
# release index -> codes reported after it, in order
EXPECTED_CODES = {1: [0, 1, 127, 128, 254, 255, 77], 2: [33, 222], 3: [99], 4: [150]}
ABORTED_CODES = (200, 180)

PATTERNS = {
    "check": re.compile(r"check (\w+) (\d+) (\d+)"),
    "done": re.compile(r"done release (\d+) edge (-?\d+) data (\d+) model (\d+) ideal (\d+)"),
    "pulses": re.compile(r"frame pulses (\d+)"),
    "sample": re.compile(r"sample high ([\d.]+) ns"),
    "mismatch": re.compile(r"mismatch .*"),
    "finished": re.compile(r"finished"),
    "finish": re.compile(r".*: \$finish called at \d+ \(1ps\)"),
}


def run_bench(design, workdir):
    """Build and run the testbench on one design file and return its output."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not installed")
    for source in (design, BENCH):
        if not Path(source).is_file():
            raise RuntimeError(f"missing source {source}")

    image = Path(workdir) / "tb.vvp"
    build = subprocess.run(
        ["iverilog", "-g2012", "-s", "tb_trova_sar", "-o", str(image), str(BENCH), str(design)],
        capture_output=True, text=True, timeout=120)
    if build.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{build.stdout}{build.stderr}")

    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                         timeout=300, cwd=workdir)
    if run.returncode != 0 or "finished" not in run.stdout.splitlines():
        raise RuntimeError(f"testbench did not finish:\n{run.stdout}{run.stderr}")
    return run.stdout


def parse(text):
    """Sort the testbench output into checks, DONE events, pulse counts and sample times."""
    result = {"checks": {}, "dones": [], "pulses": [], "sample_ns": [], "mismatches": []}
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        for kind, pattern in PATTERNS.items():
            match = pattern.fullmatch(line)
            if match:
                break
        else:
            raise ValueError(f"unparsed testbench line: {line!r}")

        if kind == "check":
            result["checks"][match[1]] = (int(match[2]), int(match[3]))
        elif kind == "done":
            result["dones"].append(tuple(int(value) for value in match.groups()))
        elif kind == "pulses":
            result["pulses"].append(int(match[1]))
        elif kind == "sample":
            result["sample_ns"].append(float(match[1]))
        elif kind == "mismatch":
            result["mismatches"].append(line)

    missing = [kind for kind in KINDS if kind not in result["checks"]]
    if missing:
        raise ValueError(f"testbench printed no check for {missing}")
    return result


def problems(result):
    """Everything that disagrees with the frame, as a list of short strings."""
    found = []
    for kind in KINDS:
        count, failures = result["checks"][kind]
        if count == 0:
            found.append(f"{kind}: never checked")
        if failures:
            found.append(f"{kind}: {failures} of {count} checks failed")

    reported = {}
    for release, edge, data, model, ideal in result["dones"]:
        reported.setdefault(release, []).append((edge, data))
        if not data == model == ideal:
            found.append(f"release {release} edge {edge}: data {data}, model {model}, ideal {ideal}")
    for release, codes in EXPECTED_CODES.items():
        events = reported.get(release, [])
        edges = [edge for edge, _ in events]
        if edges != [12 * (n + 1) for n in range(len(codes))]:
            found.append(f"release {release}: DONE at edges {edges}")
        if [data for _, data in events] != codes:
            found.append(f"release {release}: codes {[data for _, data in events]}, want {codes}")
    if set(reported) - set(EXPECTED_CODES):
        found.append(f"DONE after unexpected releases {sorted(set(reported) - set(EXPECTED_CODES))}")
    return found


@pytest.fixture(scope="module")
def result(tmp_path_factory):
    try:
        return parse(run_bench(DESIGN, tmp_path_factory.mktemp("logic")))
    except (RuntimeError, ValueError, subprocess.TimeoutExpired) as error:
        pytest.fail(str(error))


def test_every_check_passes(result):
    assert problems(result) == []
    assert result["mismatches"] == []


@pytest.mark.parametrize("release", sorted(EXPECTED_CODES))
def test_first_done_carries_a_completed_conversion(result, release):
    events = [event for event in result["dones"] if event[0] == release]
    assert events, f"no DONE after release {release}"
    _, edge, data, _, ideal = events[0]
    assert edge == 12
    assert data == ideal == EXPECTED_CODES[release][0]


@pytest.mark.parametrize("release", sorted(EXPECTED_CODES))
def test_no_done_within_twelve_cycles_of_release(result, release):
    edges = [event[1] for event in result["dones"] if event[0] == release]
    assert edges and all(edge >= 12 for edge in edges)
    count, failures = result["checks"]["done"]
    assert count > 200 and failures == 0


def test_aborted_conversions_are_never_reported(result):
    reported = [event[2] for event in result["dones"]]
    assert not set(ABORTED_CODES) & set(reported)
    assert len(reported) == sum(len(codes) for codes in EXPECTED_CODES.values())


@pytest.mark.parametrize("code", [0, 1, 127, 128, 254, 255, 77])
def test_code_matches_ideal_comparator(result, code):
    assert any(data == model == ideal == code for _, _, data, model, ideal in result["dones"])


def test_eight_cmp_clk_pulses_each_frame(result):
    assert len(result["pulses"]) >= 10
    assert set(result["pulses"]) == {8}


def test_sample_high_from_c11_falling_to_c3_falling(result):
    # Seven after the first release and two after the second. The others end in reset.
    assert len(result["sample_ns"]) == 9
    for high in result["sample_ns"]:
        assert high == pytest.approx(4 * PERIOD_NS, abs=0.01)


def test_tie_opens_half_a_cycle_before_sample(result):
    count, failures = result["checks"]["tie"]
    assert count > 200 and failures == 0


def test_dac_controls_follow_the_bits(result):
    count, failures = result["checks"]["dac"]
    assert count > 200 and failures == 0
    count, failures = result["checks"]["timing"]
    assert count > 200 and failures == 0


def test_no_unknown_output(result):
    count, failures = result["checks"]["unknown"]
    assert count > 200 and failures == 0


# Broken copies of the design that the testbench must reject
MUTANTS = {
    "sides_swapped": [
        ("p_dn[i - 1] =", "swap[i - 1] ="),
        ("n_dn[i - 1] =", "p_dn[i - 1] ="),
        ("swap[i - 1] =", "n_dn[i - 1] ="),
    ],
    "read_on_rising_edge": [
        ("  always_ff @(negedge clk or negedge rst_n)\n    if (!rst_n)\n      bits",
         "  always_ff @(posedge clk or negedge rst_n)\n    if (!rst_n)\n      bits"),
    ],
    "bit_skipped": [
        ("if (position == 4'(11 - i)) bits[i] <= cmp;",
         "if (position == 4'(11 - i) && i != 5) bits[i] <= cmp;"),
    ],
    "done_without_valid": [
        ("done <= valid && position == 0;", "done <= position == 0;"),
    ],
}


@pytest.mark.parametrize("name", sorted(MUTANTS))
def test_testbench_rejects_broken_design(tmp_path, name):
    text = DESIGN.read_text()
    for old, new in MUTANTS[name]:
        assert old in text, f"mutant {name} no longer applies"
        text = text.replace(old, new, 1)
    mutant = tmp_path / "trova_sar.sv"
    mutant.write_text(text)
    assert problems(parse(run_bench(mutant, tmp_path)))


def test_garbled_design_fails_to_build(tmp_path):
    broken = tmp_path / "trova_sar.sv"
    broken.write_text(DESIGN.read_text().replace("endmodule", ""))
    with pytest.raises(RuntimeError):
        run_bench(broken, tmp_path)


def test_missing_design_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_bench(tmp_path / "absent.sv", tmp_path)


def test_garbled_output_fails():
    with pytest.raises(ValueError):
        parse("check sample 10 0\nframe pulses eight\nfinished\n")
    with pytest.raises(ValueError):
        parse("finished\n")
