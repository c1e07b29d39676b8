# benches/logic.py: parsing of both testbenches, failures, and the real run
import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "logic.py"

spec = importlib.util.spec_from_file_location("logic_bench", SCRIPT)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def case(name):
    return (CASES / f"logic_bench_{name}.txt").read_text()


def without(text, prefix):
    return "".join(line + "\n" for line in text.splitlines() if not line.startswith(prefix))


def run_script(root, workdir):
    env = dict(os.environ, SIGNOFF_DIR=str(workdir))
    return subprocess.run([sys.executable, str(Path(root) / "benches" / "logic.py")], cwd=root, env=env,
                          capture_output=True, text=True)


def copy_tree(target):
    """The files the bench reads, in a fresh tree."""
    for part in ("rtl", "model", "tests/logic"):
        shutil.copytree(ROOT / part, target / part)
    (target / "benches").mkdir()
    shutil.copy(SCRIPT, target / "benches" / "logic.py")


# Counts
def test_clean_logic_output_has_no_failure():
    assert bench.parse_logic(case("logic_clean")) == 0


def test_failures_are_counted_not_checks():
    # three failure lines in 1294 checks, in two kinds
    assert bench.parse_logic(case("logic_failed")) == 3


def test_clean_reset_output_has_no_unknown():
    assert bench.parse_reset(case("reset_clean")) == 0


def test_unknown_outputs_add_up_over_both_runs():
    # one in run 1, two in run 2, of 54 bits
    assert bench.parse_reset(case("reset_unknown")) == 3


def test_unknown_runs_in_either_order():
    text = case("reset_unknown")
    text = text.replace("run 1 edges 99 unknown 1", "run 1 edges 99 unknown 2")
    text = text.replace("run 2 edges 88 unknown 2", "run 2 edges 88 unknown 1")
    text = text.replace("unknown data[0] run 2", "unknown data[0] run 1")
    assert bench.parse_reset(text) == 3


# Totals that disagree with the lines
def test_doubled_failure_total_fails():
    text = case("logic_failed").replace("summary failures 3 checks", "summary failures 6 checks")
    with pytest.raises(bench.BenchError):
        bench.parse_logic(text)


def test_missing_failure_line_fails():
    text = case("logic_failed").replace("fail code at 1958.306 ns: data 117, ideal 101\n", "")
    with pytest.raises(bench.BenchError):
        bench.parse_logic(text)


def test_swapped_summary_fails():
    text = case("logic_failed").replace("summary failures 3 checks 1294", "summary failures 1294 checks 3")
    with pytest.raises(bench.BenchError):
        bench.parse_logic(text)


def test_doubled_unknown_total_fails():
    text = case("reset_unknown").replace("summary unknown_outputs 3", "summary unknown_outputs 6")
    with pytest.raises(bench.BenchError):
        bench.parse_reset(text)


def test_kind_without_checks_fails():
    text = case("logic_clean").replace("checks window 4327 0", "checks window 0 0")
    text = text.replace("checks 304446", "checks 300119")
    with pytest.raises(bench.BenchError):
        bench.parse_logic(text)


def test_run_without_edges_fails():
    text = case("reset_clean").replace("run 2 edges 88", "run 2 edges 0")
    with pytest.raises(bench.BenchError):
        bench.parse_reset(text)


def test_missing_run_fails():
    with pytest.raises(bench.BenchError):
        bench.parse_reset(without(case("reset_clean"), "run 2 "))


# Missing or garbled output
@pytest.mark.parametrize("name, parse, prefix", [
    ("logic_clean", "parse_logic", "summary"),
    ("logic_clean", "parse_logic", "finished"),
    ("reset_clean", "parse_reset", "summary"),
    ("reset_clean", "parse_reset", "finished"),
])
def test_missing_summary_or_marker_fails(name, parse, prefix):
    with pytest.raises(bench.BenchError):
        getattr(bench, parse)(without(case(name), prefix))


def test_line_after_marker_fails():
    with pytest.raises(bench.BenchError):
        bench.parse_logic(case("logic_clean") + "fail code at 5.000 ns\n")


def test_empty_output_fails():
    with pytest.raises(bench.BenchError):
        bench.parse_logic("")
    with pytest.raises(bench.BenchError):
        bench.parse_reset("\n")


def test_garbled_logic_summary_fails():
    with pytest.raises(bench.BenchError):
        bench.parse_logic(case("logic_garbled"))


def test_garbled_reset_line_fails():
    with pytest.raises(bench.BenchError):
        bench.parse_reset(case("reset_garbled"))


def test_stray_result_line_fails():
    text = case("logic_clean").replace("summary", "failures = 0\nsummary")
    with pytest.raises(bench.BenchError):
        bench.parse_logic(text)


def test_cycle_limit_fails():
    with pytest.raises(bench.BenchError, match="cycle limit"):
        bench.parse_logic(case("logic_limit"))


# Builds that cannot run
def test_compile_error_fails_without_figures(tmp_path):
    tree = tmp_path / "tree"
    copy_tree(tree)
    design = tree / "rtl" / "trova_sar.sv"
    design.write_text(design.read_text().replace("endmodule", ""))
    result = run_script(tree, tmp_path / "work")
    assert result.returncode != 0
    assert "iverilog failed" in result.stderr
    assert result.stdout == ""


def test_missing_source_fails(tmp_path):
    tree = tmp_path / "tree"
    copy_tree(tree)
    (tree / "model" / "trova_analog.sv").unlink()
    with pytest.raises(bench.BenchError, match="missing source"):
        bench.run(tree, tmp_path)


# The real testbenches
def test_real_testbenches_pass(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed"
    result = run_script(ROOT, tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["failures = 0", "unknown_outputs = 0"]
    assert "finished tb_trova_logic" in (tmp_path / "tb_trova_logic.log").read_text()
    assert "finished tb_trova_reset" in (tmp_path / "tb_trova_reset.log").read_text()
