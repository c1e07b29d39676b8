"""Longest bench run of a sign-off, from the files each run wrote in its folder."""
import sys
from pathlib import Path


def run_times(spec_folder):
    """(seconds, bench, run) for every run folder: first to last file written."""
    times = []
    logs = sorted(set(spec_folder.rglob("run.log")) | set(spec_folder.rglob("command.log")))
    for log in logs:
        folder = log.parent
        stamps = [path.lstat().st_mtime for path in folder.iterdir() if not path.is_symlink() and path.is_file()]
        bench = folder.relative_to(spec_folder).parts[0]
        times.append((max(stamps) - min(stamps), bench, str(folder.relative_to(spec_folder))))
    return times


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: bench_times.py build/signoff/NAME")
    spec_folder = Path(sys.argv[1]) / "spec"
    times = run_times(spec_folder)
    if not times:
        sys.exit(f"no bench runs under {spec_folder}")
    longest = {}
    for seconds, bench, run in times:
        if seconds > longest.get(bench, (0, ""))[0]:
            longest[bench] = (seconds, run)
    print("Longest run of each bench (first to last file written):")
    for bench, (seconds, run) in sorted(longest.items(), key=lambda item: -item[1][0]):
        print(f"  {bench:<16} {seconds / 60:5.1f} min  {run}")
    seconds, bench, run = max(times)
    print(f"Longest bench run: {bench} ({run}), {seconds / 60:.1f} min")


if __name__ == "__main__":
    main()
