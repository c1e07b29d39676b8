import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / ".ci" / "bench_times.py"


def make_run(spec, bench, corner, start, stop):
    folder = spec / bench / corner
    folder.mkdir(parents=True)
    for name, stamp in (("run.sp", start), ("run.log", stop)):
        path = folder / name
        path.write_text("x\n")
        os.utime(path, (stamp, stamp))


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)


def test_longest_run_either_order(tmp_path):
    for first, second in ((120, 600), (600, 120)):
        out = tmp_path / f"case{first}"
        make_run(out / "spec", "alpha", "tt", 1000, 1000 + first)
        make_run(out / "spec", "beta", "ff_hot", 5000, 5000 + second)
        result = run(out)
        assert result.returncode == 0
        last = result.stdout.strip().splitlines()[-1]
        name = "beta" if second > first else "alpha"
        assert last.startswith(f"Longest bench run: {name}")
        assert last.endswith("10.0 min")


def test_no_runs_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    assert run(tmp_path).returncode != 0
    assert run(tmp_path / "missing").returncode != 0
