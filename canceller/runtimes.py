"""Wall time of each bench and each planted fault of a signoff run, from its run folders' file times."""

import argparse
import json
import sys
from pathlib import Path

from .measure import MeasurementError


def span(folder):
    """Seconds from the first file written in a folder tree to the last one."""
    times = [path.stat().st_mtime for path in Path(folder).rglob("*") if path.is_file()]
    if not times:
        raise MeasurementError(f"no file under {folder}")
    return max(times) - min(times)


def bench_times(run):
    """{bench: {run folder name: seconds}} for every bench under the run's spec folder."""
    spec = Path(run) / "spec"
    if not spec.is_dir():
        raise MeasurementError(f"no spec folder in {run}")
    found = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        folders = sorted(path for path in bench.iterdir() if path.is_dir())
        if not folders:
            raise MeasurementError(f"bench {bench.name} has no run folder")
        found[bench.name] = {folder.name: span(folder) for folder in folders}
    if not found:
        raise MeasurementError(f"no bench ran in {run}")
    return found


def fault_times(run):
    faults = Path(run) / "faults"
    if not faults.is_dir():
        return {}
    return {folder.name: span(folder) for folder in sorted(faults.iterdir()) if folder.is_dir()}


def check_seconds(run):
    path = Path(run) / "report.json"
    if not path.is_file():
        raise MeasurementError(f"no report.json in {run}")
    try:
        checks = json.loads(path.read_text())["checks"]
        return {name: float(check["seconds"]) for name, check in checks.items()}
    except (ValueError, KeyError, TypeError):
        raise MeasurementError(f"{path} has no check times") from None


def table(run):
    benches = bench_times(run)
    faults = fault_times(run)
    checks = check_seconds(run)
    lines = ["| Item | Runs | Sum of run times (s) | Longest run (s) |", "|---|---|---|---|"]
    for name, runs in sorted(benches.items(), key=lambda item: -sum(item[1].values())):
        lines.append(f"| bench {name} | {len(runs)} | {sum(runs.values()):.0f} | {max(runs.values()):.0f} |")
    for name, seconds in sorted(faults.items(), key=lambda item: -item[1]):
        lines.append(f"| fault {name} | 1 | {seconds:.0f} | {seconds:.0f} |")
    lines.append("")
    lines.append("Check totals (report.json): " + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in checks.items()))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m canceller.runtimes", description=__doc__)
    parser.add_argument("run", nargs="+", help="signoff run folders, such as build/signoff/canceller")
    args = parser.parse_args(argv)
    try:
        for run in args.run:
            print(f"{run}:")
            print("\n".join(table(run)))
    except (MeasurementError, OSError) as error:
        print(f"runtimes: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
