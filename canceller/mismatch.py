"""Worst figure of each mismatch sweep, with its sample, from the run folders of signoff sim."""

import argparse
import math
import re
import sys
from pathlib import Path

from .measure import MeasurementError

# which way is worse for each figure; a figure bounded on both sides gives both ends
WORST = {
    "dnl": {"dnl_lsb": max, "inl_lsb": max},
    "linearity": {
        "full_scale_ma": min,
        "full_scale_i_ma": min,
        "full_scale_q_ma": min,
        "compression_db": max,
        "sign_error_deg": max,
        "full_scale_fine_ma": min,
        "fine_ratio": (min, max),
    },
    "calibrate": {
        "cancel_db": min,
        "cancel_m30_db": min,
        "cancel_p0_db": min,
        "prediction_error_db": max,
    },
}

# printed for every sample
LISTED = {
    "linearity": ("full_scale_ma", "full_scale_i_ma", "full_scale_q_ma", "sign_error_deg", "fine_ratio"),
    "calibrate": ("code_i", "code_q", "cancel_db", "cancel_m30_db", "cancel_p0_db"),
}
LOGS = ("command.log", "post.log", "run.log")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
SAMPLE = re.compile(r"^(?P<corner>\w+?)_sample_(?P<index>\d+)$")


def read_figures(folder, names):
    """Named figures printed by one sample's bench."""
    found = {}
    for log in LOGS:
        path = Path(folder) / log
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE.match(line.strip())
            if not match or match.group(1) not in names:
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                raise MeasurementError(f"{path}: garbled figure line {line.strip()!r}") from None
            if not math.isfinite(value):
                raise MeasurementError(f"{path}: {line.strip()!r} is not finite")
            if found.get(match.group(1), value) != value:
                raise MeasurementError(f"{folder}: {match.group(1)} is printed twice with different values")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"{folder}: no {', '.join(missing)}")
    return found


def collect(bench_folder, bench, samples):
    """Figures of every sample, keyed by (corner, sample index)."""
    names = set(WORST[bench]) | set(LISTED.get(bench, ()))
    folders = {}
    for folder in sorted(Path(bench_folder).iterdir()) if Path(bench_folder).is_dir() else ():
        match = SAMPLE.match(folder.name)
        if folder.is_dir() and match:
            folders[match.group("corner"), int(match.group("index"))] = folder
    indices = sorted(index for _, index in folders)
    if indices != list(range(1, samples + 1)):
        raise MeasurementError(f"{bench_folder}: samples {indices}, expected 1 to {samples}")
    result = {}
    for key, folder in folders.items():
        result[key] = read_figures(folder, names)
    return result


def worst(figures, name, pick):
    """Worst value of one figure and the sample that gave it."""
    key = pick(figures, key=lambda sample: figures[sample][name])
    return figures[key][name], key


def report(bench, figures):
    lines = []
    if bench in LISTED:
        columns = LISTED[bench]
        lines.append("sample " + " ".join(columns))
        for corner, index in sorted(figures, key=lambda key: key[1]):
            values = " ".join(f"{figures[corner, index][name]:.6g}" for name in columns)
            lines.append(f"{corner} {index} {values}")
    for name, picks in WORST[bench].items():
        if callable(picks):
            picks = {"worst": picks}
        else:
            picks = {"lowest": picks[0], "highest": picks[1]}
        for label, pick in picks.items():
            value, (corner, index) = worst(figures, name, pick)
            lines.append(f"{label} {bench}.{name} = {value:.6g} at {corner} sample {index} of {len(figures)}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m canceller.mismatch", description=__doc__)
    parser.add_argument("sweep", nargs="+", help="OUT:BENCH:SAMPLES, OUT being the --out of signoff sim")
    args = parser.parse_args(argv)
    failed = False
    for sweep in args.sweep:
        try:
            out, bench, samples = sweep.rsplit(":", 2)
            if bench not in WORST:
                raise MeasurementError(f"no worst figures known for bench {bench}")
            figures = collect(Path(out) / "spec" / bench, bench, int(samples))
        except (MeasurementError, ValueError, OSError) as error:
            print(f"mismatch {sweep}: {error}", file=sys.stderr)
            failed = True
            continue
        print(f"== {out}")
        for line in report(bench, figures):
            print(line)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
