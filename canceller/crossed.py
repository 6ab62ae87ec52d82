"""Short benches at crossings of the specification's ranges that the locked corners leave out."""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import bench, spice

ROOT = spice.ROOT
EXTRACTED = ROOT / "build" / "extracted" / "vm_core.spice"
CONFIGS = (ROOT / "signoff" / "canceller.limits.toml", ROOT / "signoff" / "canceller.toml")

# process, supply, temperature, resistor and capacitor corner
CROSSINGS = {
    "ss_n40C_1v98_high": ("ss", 1.98, -40, "high", "high"),
    "ff_85C_1v62_low": ("ff", 1.62, 85, "low", "low"),
    "ff_85C_1v98_high": ("ff", 1.98, 85, "high", "high"),
    "ff_n40C_1v98_high": ("ff", 1.98, -40, "high", "high"),
    "sf_27C_1v80": ("sf", 1.8, 27, "typ", "typ"),
    "fs_27C_1v80": ("fs", 1.8, 27, "typ", "typ"),
}

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("low", "typ", "high")
SUPPLY_RANGE = (1.62, 1.98)
TEMPERATURE_RANGE = (-40, 85)


@dataclass(frozen=True)
class Bench:
    figures: tuple
    deck: str = ""
    post: str = ""
    command: str = ""


BENCHES = {
    "startup": Bench(("startup_us", "ready_us"), deck="bench/startup.spice", post="canceller.startup"),
    "dnl": Bench(("dnl_lsb", "inl_lsb"), deck="bench/dnl.spice", post="canceller.dnl"),
    "noise": Bench(("noise_pa",), deck="bench/noise.spice"),
    "supply": Bench(("supply_ma",), deck="bench/supply.spice"),
    "linearity": Bench(
        (
            "full_scale_ma", "full_scale_i_ma", "full_scale_q_ma", "compression_db", "sign_error_deg",
            "full_scale_fine_ma", "fine_ratio", "fine_ratio_i", "fine_ratio_q",
        ),
        command="canceller.linearity",
    ),
    "stability": Bench(("g_min_us", "g_cm_res_us"), command="canceller.stability"),
    "kick": Bench(("ring_ratio", "tau_cm_ns", "tau_dm_ns"), command="canceller.kick"),
    "calibrate": Bench(
        ("code_i", "code_q", "leak_fs_pct", "cancel_db", "cancel_m30_db", "cancel_p0_db"),
        command="canceller.calibrate",
    ),
}

# the whole chain only runs where the linearity figures leave the least margin
CALIBRATED = 2

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+(\S+)\s*$", re.I)


class CrossingError(RuntimeError):
    pass


# Models


def conditions(name):
    """Process, supply, temperature and passives of a crossing, or of a locked corner for a reference run."""
    if name in CROSSINGS:
        return CROSSINGS[name]
    if name in spice.CORNERS:
        return spice.CORNERS[name]
    raise CrossingError(f"unknown crossing {name!r}; known: {', '.join(CROSSINGS)}")


def header(name, crossing, params=None, seed=1):
    """Model includes, temperature and supply of one crossing, in the order of spice.header."""
    process, vdd, temp, res, cap = crossing
    if process not in PROCESSES:
        raise CrossingError(f"{name}: fet corner {process!r} is not one of {', '.join(PROCESSES)}")
    if res not in PASSIVES or cap not in PASSIVES:
        raise CrossingError(f"{name}: resistor and capacitor corners {res!r}, {cap!r} not in {', '.join(PASSIVES)}")
    if (res == "typ") != (cap == "typ"):
        raise CrossingError(f"{name}: the kit has no combined file for res {res} with cap {cap}")
    if not SUPPLY_RANGE[0] <= vdd <= SUPPLY_RANGE[1]:
        raise CrossingError(f"{name}: supply {vdd} V is outside {SUPPLY_RANGE[0]} to {SUPPLY_RANGE[1]} V")
    if not TEMPERATURE_RANGE[0] <= temp <= TEMPERATURE_RANGE[1]:
        raise CrossingError(f"{name}: {temp} C is outside {TEMPERATURE_RANGE[0]} to {TEMPERATURE_RANGE[1]} C")
    combined = spice.pdk_root() / "sky130A/libs.tech/combined"

    nominal = {"typ": "nom"}
    rescap = "res_typical__cap_typical" if res == "typ" else f"res_{res}__cap_{cap}"
    files = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{nominal.get(res, res)}.spice",
        f"continuous/parameters_cap_{nominal.get(cap, cap)}.spice",
    ]
    files += [f"continuous/models_{group}.spice" for group in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        f"rescap/{rescap}.spice",
        f"rescap/{rescap}__lin.spice",
    ]
    missing = [file for file in files if not (combined / file).is_file()]
    if missing:
        raise CrossingError(f"{name}: no {', '.join(missing)} under {combined}")

    lines = [
        f"* {name}",
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    lines += [f".include {combined}/{file}" for file in files]
    lines += [f".option seed={seed}", f".temp {temp}", f".param vdd={vdd}"]
    lines += [f".param {key}={value}" for key, value in (params or {}).items()]
    return "\n".join(lines) + "\n"


# Decks


def deck_body(path, root=ROOT, depth=0):
    """Lines of a deck file with its includes inlined and the canceller netlist left out."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = INCLUDE.match(line)
        if not match:
            lines.append(line)
            continue
        target = Path(match.group(1).strip("'\""))
        target = target if target.is_absolute() else root / target
        if target.parent == root / "netlist":
            continue
        if not target.is_file():
            raise CrossingError(f"{path}: included {match.group(1)} is missing")
        if depth > 8:
            raise CrossingError(f"{path}: includes nest deeper than 8")
        lines.append(f"* from {match.group(1)}")
        lines += deck_body(target, root, depth + 1)
    return lines


def runnable_deck(path, header_text, cells):
    """Title line, models, cells and the deck body, as signoff feeds a deck."""
    title, *_ = Path(path).read_text().splitlines() or [""]
    if not title.strip():
        raise CrossingError(f"{path} has no title line")
    body = deck_body(path)[1:]
    return "\n".join([title, header_text.rstrip("\n"), cells.rstrip("\n"), *body]) + "\n"


# Figures


def read_figures(text, names, source):
    """The named figures that a bench printed as "name = number"; a missing or garbled one fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        try:
            value = float(match.group(2))
        except ValueError:
            raise CrossingError(f"{source}: garbled figure line {line.strip()!r}") from None
        if not math.isfinite(value):
            raise CrossingError(f"{source}: {line.strip()!r} is not finite")
        if found.get(name, value) != value:
            raise CrossingError(f"{source}: {name} is printed twice with different values")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise CrossingError(f"{source}: no {', '.join(missing)}")
    return {name: found[name] for name in names}


# Limits


@dataclass(frozen=True)
class Limit:
    low: float = None
    high: float = None
    unit: str = ""
    corners: tuple = ()

    def judged(self, crossing):
        """A row that names its corners is shown elsewhere but judged only there."""
        bounded = self.low is not None or self.high is not None
        return bounded and (not self.corners or crossing in self.corners)

    def holds(self, value):
        if self.low is not None and value < self.low:
            return False
        if self.high is not None and value > self.high:
            return False
        return True

    def margin(self, value):
        """Distance to the limit as a share of it; negative for a miss."""
        margins = []
        if self.low is not None:
            margins.append((value - self.low) / abs(self.low))
        if self.high is not None:
            margins.append((self.high - value) / abs(self.high))
        return min(margins)

    def text(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.low is not None and self.high is not None:
            words = f"{self.low:g} to {self.high:g}{unit}"
        elif self.low is not None:
            words = f"at least {self.low:g}{unit}"
        elif self.high is not None:
            words = f"at most {self.high:g}{unit}"
        else:
            return "none"
        return words if not self.corners else f"{words} at {' '.join(self.corners)} only"


def read_limits(paths=CONFIGS):
    """Limits by "bench.figure" from the specification rows, stretch rows left out.

    A row for every corner wins over one that names its corners, and of two rows of the
    same kind the tighter bound of each side is kept.
    """
    rows = []
    for path in paths:
        try:
            with open(path, "rb") as handle:
                rows += tomllib.load(handle).get("spec", [])
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise CrossingError(f"cannot read limits from {path}: {error}") from None
    limits = {}
    for row in rows:
        if row.get("stretch"):
            continue
        figure = row["figure"]
        new = Limit(row.get("min"), row.get("max"), row.get("unit", ""), tuple(row.get("corners", ())))
        old = limits.get(figure)
        if old is None or (old.corners and not new.corners):
            limits[figure] = new
        elif bool(old.corners) == bool(new.corners):
            limits[figure] = Limit(
                _tighter(old.low, new.low, max), _tighter(old.high, new.high, min), old.unit or new.unit, old.corners
            )
    return limits


def _tighter(first, second, pick):
    values = [value for value in (first, second) if value is not None]
    return pick(values) if values else None


def startup_ramps(paths=CONFIGS):
    """Supply ramps of the start-up row, in us."""
    for path in paths:
        with open(path, "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                if row.get("figure") == "startup.startup_us":
                    ramps = row.get("at", {}).get("ramp_us")
                    if ramps:
                        return [float(ramp) for ramp in (ramps if isinstance(ramps, list) else [ramps])]
    raise CrossingError("the start-up row gives no ramp_us")


# Table


def summary_rows(results, limits):
    """One row per figure, or per failed run, from results keyed by (crossing, label)."""
    rows = []
    for (crossing, label), outcome in results.items():
        bench_name = label.split("@")[0]
        if isinstance(outcome, Exception):
            rows.append(dict(crossing=crossing, bench=label, figure="", value="", limit="", holds="run failed"))
            continue
        for figure, value in outcome.items():
            limit = limits.get(f"{bench_name}.{figure}", Limit())
            holds = ("yes" if limit.holds(value) else "no") if limit.judged(crossing) else "not judged"
            rows.append(
                dict(crossing=crossing, bench=label, figure=figure, value=f"{value:.4g}", limit=limit.text(), holds=holds)
            )
    return rows


def misses(rows):
    return [row for row in rows if row["holds"] == "no"]


def failures(rows):
    return [row for row in rows if row["holds"] == "run failed"]


def write_summary(rows, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=("crossing", "bench", "figure", "value", "limit", "holds"))
        writer.writeheader()
        writer.writerows(rows)


def format_table(rows):
    columns = ("crossing", "bench", "figure", "value", "limit", "holds")
    widths = {column: max([len(column)] + [len(row[column]) for row in rows]) for column in columns}
    lines = ["  ".join(column.ljust(widths[column]) for column in columns).rstrip()]
    lines += ["  ".join(row[column].ljust(widths[column]) for column in columns).rstrip() for row in rows]
    for row in misses(rows):
        lines.append(
            f"MISS {row['crossing']} {row['bench']}: {row['figure']} = {row['value']}, limit {row['limit']}"
        )
    return "\n".join(lines)


def worst_crossings(linearity, limits, count=CALIBRATED):
    """The crossings whose judged linearity figures come closest to, or furthest past, their limits."""
    scores = {}
    for crossing, figures in linearity.items():
        margins = [
            limits[f"linearity.{name}"].margin(value)
            for name, value in figures.items()
            if f"linearity.{name}" in limits and limits[f"linearity.{name}"].judged(crossing)
        ]
        if not margins:
            raise CrossingError(f"{crossing}: no linearity figure has a limit")
        scores[crossing] = min(margins)
    return sorted(scores, key=lambda crossing: scores[crossing])[:count]


# Runs


def environment(crossing, folder, header_path, cells_path):
    process, vdd, temp, _, _ = conditions(crossing)
    return dict(
        os.environ,
        SIGNOFF_HEADER=str(header_path),
        SIGNOFF_NETLIST=str(cells_path),
        SIGNOFF_DIR=str(folder),
        SIGNOFF_CORNER=crossing,
        SIGNOFF_PROCESS=process,
        SIGNOFF_VDD=str(vdd),
        SIGNOFF_TEMP=str(temp),
        SIGNOFF_SEED="1",
    )


def python_step(module, arguments, env, folder, log_name):
    result = subprocess.run(
        [sys.executable, "-m", module, *arguments], cwd=ROOT, env=env, capture_output=True, text=True
    )
    (Path(folder) / log_name).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        detail = (result.stderr.strip().splitlines() or [f"exit code {result.returncode}"])[-1]
        raise CrossingError(f"{module} in {folder}: {detail}")
    return result.stdout


def run_deck(crossing, name, folder, cells, paths, params=None):
    """One deck at one crossing through spice.run, then its post script."""
    spec = BENCHES[name]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header_text = header(crossing, conditions(crossing), params)
    log = spice.run(runnable_deck(ROOT / spec.deck, header_text, cells), folder, "run")
    if not spec.post:
        return read_figures(log, spec.figures, folder / "run.log")
    env = environment(crossing, folder, *paths)
    output = python_step(spec.post, [], env, folder, "post.log")
    return read_figures(output, spec.figures, folder / "post.log")


def run_command(crossing, name, folder, header_path, cells_path):
    """A Python bench with the crossing's header and cells, as signoff runs a command bench."""
    spec = BENCHES[name]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    env = environment(crossing, folder, header_path, cells_path)
    output = python_step(spec.command, ["--workdir", str(folder)], env, folder, "command.log")
    return read_figures(output, spec.figures, folder / "command.log")


def attempt(job):
    try:
        return job()
    except (CrossingError, spice.SimulationError, OSError, ValueError) as error:
        return error


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m canceller.crossed", description=__doc__)
    parser.add_argument("--out", default="build/crossed")
    parser.add_argument("--core", default=str(EXTRACTED))
    parser.add_argument("--crossings", default=",".join(CROSSINGS), help="comma-separated names")
    parser.add_argument("--benches", default=",".join(BENCHES), help="comma-separated names")
    args = parser.parse_args(argv)
    started = time.monotonic()
    out = Path(args.out).resolve()
    names = [name for name in args.crossings.split(",") if name]
    benches = [name for name in args.benches.split(",") if name]

    try:
        unknown = [name for name in benches if name not in BENCHES]
        if unknown:
            raise CrossingError(f"unknown bench {', '.join(unknown)}")
        limits = read_limits()
        ramps = startup_ramps()
        cells = spice.leaf_netlist(core=args.core)
        paths = {}
        for name in names:
            folder = out / name
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "header.spice").write_text(header(name, conditions(name)))
            (folder / "cells.spice").write_text(cells)
            paths[name] = (folder / "header.spice", folder / "cells.spice")
    except (CrossingError, spice.SimulationError, OSError) as error:
        print(f"crossed: {error}", file=sys.stderr)
        return 1
    deck_cells = cells + spice.top_netlist()

    # decks, two ngspice runs at a time
    jobs = {}
    for name in names:
        for bench_name in ("startup", "dnl", "noise", "supply"):
            if bench_name not in benches:
                continue
            if bench_name == "startup":
                for ramp in ramps:
                    label = f"startup@{ramp:g}us"
                    jobs[name, label] = (name, "startup", out / name / f"startup_{ramp:g}us", {"ramp_us": ramp})
            else:
                jobs[name, bench_name] = (name, bench_name, out / name / bench_name, None)
    results = {}
    with ThreadPoolExecutor(max_workers=bench.WORKERS) as pool:
        futures = {
            key: pool.submit(attempt, lambda job=job: run_deck(*job[:3], deck_cells, paths[job[0]], job[3]))
            for key, job in jobs.items()
        }
        for key, future in futures.items():
            results[key] = future.result()
            print(f"{key[0]} {key[1]}: {_brief(results[key])}", flush=True)

    # Python benches run their own two transients at a time, so one at a time here
    linearity = {}
    if "linearity" in benches:
        for name in names:
            key = (name, "linearity")
            results[key] = attempt(lambda: run_command(name, "linearity", out / name / "linearity", *paths[name]))
            print(f"{name} linearity: {_brief(results[key])}", flush=True)
            if not isinstance(results[key], Exception):
                linearity[name] = results[key]
    for bench_name in ("stability", "kick"):
        if bench_name not in benches:
            continue
        for name in names:
            key = (name, bench_name)
            results[key] = attempt(
                lambda: run_command(name, bench_name, out / name / bench_name, *paths[name])
            )
            print(f"{name} {bench_name}: {_brief(results[key])}", flush=True)
    if "calibrate" in benches:
        try:
            if not linearity:
                raise CrossingError("no linearity figures to choose the crossings for calibration")
            chosen = worst_crossings(linearity, limits)
        except CrossingError as error:
            chosen = []
            results["", "calibrate"] = error
        print(f"calibrating at {', '.join(chosen) or 'no crossing'} (least linearity margin)", flush=True)
        for name in chosen:
            key = (name, "calibrate")
            results[key] = attempt(lambda: run_command(name, "calibrate", out / name / "calibrate", *paths[name]))
            print(f"{name} calibrate: {_brief(results[key])}", flush=True)

    order = {name: index for index, name in enumerate(names)}
    results = dict(sorted(results.items(), key=lambda item: order.get(item[0][0], len(order))))
    rows = summary_rows(results, limits)
    write_summary(rows, out / "summary.csv")
    print(format_table(rows))
    for key, outcome in results.items():
        if isinstance(outcome, Exception):
            print(f"FAILED {key[0]} {key[1]}: {outcome}")
    print(f"run time {(time.monotonic() - started) / 60:.1f} min, summary in {out / 'summary.csv'}")
    return 1 if failures(rows) or misses(rows) else 0


def _brief(outcome):
    if isinstance(outcome, Exception):
        return f"failed ({outcome})"
    return ", ".join(f"{name} {value:.4g}" for name, value in outcome.items())


if __name__ == "__main__":
    sys.exit(main())
