"""Cancellation over the leakage plane at every corner, in canceller current on the extracted core, map pick without refinement."""

import argparse
import cmath
import csv
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import bench, calibrate, spice
from .measure import MeasurementError, rejection_db
from .search import best_pair, code_value, signed_codes

CORNERS = ("tt_27C_1v80", "ss_n40C_1v62", "ss_85C_1v62", "ff_85C_1v98")
MAGNITUDES_PCT = (5, 10, 20, 35, 50, 70, 85, 100)
ANGLE_STEP_DEG = 15
COLUMNS = ("corner", "magnitude_pct", "angle_deg", "code_i", "code_q", "predicted_db", "direct_db")
CORE = "build/extracted/vm_core.spice"
WORKERS = 2

# sign and magnitude
ZERO = (0, 0)
PLUS_FULL = (0, 63)

# The direct session repeats the zero code and both full-scale codes of the map. Both read
# the same deck, so they must agree to this share of the weaker full-scale current.
SESSION_TOLERANCE = 1e-4


def progress(text, source="coverage"):
    calibrate.progress(text, source)


# canceller current, outputs held

def current_deck(header, cells, name, states, counter=None):
    """One AC session that sets each ((sign, magnitude), (sign, magnitude)) pair and echoes its current."""
    steps = calibrate.point_steps(states, bench.vdd_value(header), "i(vsense_p) - i(vsense_n)", counter)
    return (
        f"* coverage canceller current {name}\n" + header + cells + bench.DUT + "\n" + "vsupply vdd 0 {vdd}\n"
        + bench.tx_source(ac=True) + bench.HELD_OUTPUTS + bench.code_sources(0, 0) + bench.SOLVER
        + ".control\n" + steps + ".endc\n.end\n"
    )


def currents(header, cells, workdir, name, states, source):
    """Canceller current at 2.44 GHz per volt of TX source for each pair of states, in one session."""
    counter = Path(workdir) / f"{name}.progress"
    deck = current_deck(header, cells, name, states, counter.name)
    report = calibrate.every_share(name, len(states), source)
    log = calibrate.watched(lambda: spice.run(deck, workdir, name), counter, len(states), report)
    return calibrate.read_points(log, len(states), name)


def current_map(header, cells, workdir, source):
    """Current at every signed code of each axis with the other at zero: 256 points in one session."""
    states = [(code, ZERO) for code in signed_codes()] + [(ZERO, code) for code in signed_codes()]
    values = currents(header, cells, workdir, "current_map", states, source)
    return values[:128], values[128:]


# plane and pick

def full_scale(i_map, q_map):
    """Full-scale current of the weaker axis, |I(+63)|."""
    return min(abs(i_map[63]), abs(q_map[63]))


def plane_points(scale, reference, magnitudes=MAGNITUDES_PCT, step=ANGLE_STEP_DEG):
    """(magnitude %, angle in degrees, leakage current) over the plane, magnitudes in % of `scale`.

    The angle is that of the weight that cancels the leakage, counted from `reference`, the
    current of the positive I weight, so at 0 degrees I alone cancels it.
    """
    if not scale > 0 or not math.isfinite(scale) or reference == 0 or not cmath.isfinite(reference):
        raise MeasurementError(f"no plane for full scale {scale} and reference {reference}")
    unit = reference / abs(reference)
    return [
        (magnitude, angle, -magnitude / 100.0 * scale * cmath.exp(1j * math.radians(angle)) * unit)
        for magnitude in magnitudes
        for angle in range(0, 360, step)
    ]


def choose(i_map, q_map, leakage):
    """The map's pick ((sign, magnitude) of I, of Q) for a leakage current, and its predicted residual.

    Both maps hold the zero code's own current, so the sum of two entries counts it once too
    often. We take it out by passing it with the leakage as best_pair's zero-code residual.
    """
    i_map = np.asarray(i_map, dtype=complex)
    q_map = np.asarray(q_map, dtype=complex)
    if i_map.shape != (128,) or q_map.shape != (128,):
        raise MeasurementError(f"current maps hold {i_map.size} and {q_map.size} points, expected 128 each")
    return best_pair(leakage + i_map, leakage + q_map, leakage + i_map[0])


def check_session(mapped, direct, scale, corner):
    """Map readings repeated in the direct session must agree within SESSION_TOLERANCE of full scale."""
    for state, expected in mapped.items():
        if abs(direct[state] - expected) > SESSION_TOLERANCE * scale:
            raise spice.SimulationError(
                f"{corner}: {state_text(state)} reads {direct[state]:.6g} A/V in the direct run, {expected:.6g} in the map"
            )


def state_text(state):
    (i_sign, i_magnitude), (q_sign, q_magnitude) = state
    return f"I {'-' if i_sign else '+'}{i_magnitude} Q {'-' if q_sign else '+'}{q_magnitude}"


# one corner

def sweep(corner, core, workdir):
    """Rows of the plane at one corner: the map's picks and their direct check, with `core` as vm_core."""
    folder = Path(workdir) / corner
    folder.mkdir(parents=True, exist_ok=True)
    header = spice.header(corner)
    leaves = spice.leaf_netlist(core=core)
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(leaves)
    cells = leaves + spice.top_netlist()
    source = f"coverage {corner}"
    start = time.monotonic()

    i_map, q_map = current_map(header, cells, folder, source)
    scale = full_scale(i_map, q_map)
    progress(
        f"current map done in {time.monotonic() - start:.0f} s: full scale I {abs(i_map[63]) * 1e3:.4g} mA/V,"
        f" Q {abs(q_map[63]) * 1e3:.4g} mA/V, zero code {abs(i_map[0]) * 1e3:.3g} mA/V", source,
    )
    if abs(q_map[0] - i_map[0]) > SESSION_TOLERANCE * scale:
        raise spice.SimulationError(f"{corner}: the zero code reads {i_map[0]:.6g} A/V in the I map, {q_map[0]:.6g} in the Q map")
    points = plane_points(scale, i_map[63] - i_map[0])
    picks = [choose(i_map, q_map, leakage) for _, _, leakage in points]

    mapped = {(ZERO, ZERO): i_map[0], (PLUS_FULL, ZERO): i_map[63], (ZERO, PLUS_FULL): q_map[63]}
    pairs = sorted({(i_state, q_state) for i_state, q_state, _ in picks})
    states = list(mapped) + [pair for pair in pairs if pair not in mapped]
    progress(f"direct check: {len(pairs)} distinct pairs and the map's reference codes", source)
    values = currents(header, cells, folder, "direct", states, source)
    direct = dict(zip(states, values))
    check_session(mapped, direct, scale, corner)

    rows = []
    for (magnitude, angle, leakage), (i_state, q_state, predicted) in zip(points, picks):
        residual = leakage + direct[i_state, q_state]
        rows.append({
            "corner": corner, "magnitude_pct": magnitude, "angle_deg": angle,
            "code_i": code_value(*i_state), "code_q": code_value(*q_state),
            "predicted_db": rejection_db(leakage, predicted), "direct_db": rejection_db(leakage, residual),
        })
    progress(f"done in {time.monotonic() - start:.0f} s, {len(pairs)} distinct pairs", source)
    return rows


# records

def write_rows(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([
                row["corner"], row["magnitude_pct"], row["angle_deg"], row["code_i"], row["code_q"],
                f"{row['predicted_db']:.3f}", f"{row['direct_db']:.3f}",
            ])


def read_rows(path, corner=None):
    """Rows of one corner's record; any missing, extra or unreadable field is an error."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no coverage record at {path}")
    with open(path, newline="") as handle:
        table = list(csv.reader(handle))
    if not table or tuple(table[0]) != COLUMNS:
        raise MeasurementError(f"{path}: header is not {','.join(COLUMNS)}")
    if len(table) < 2:
        raise MeasurementError(f"{path}: no rows")
    rows = []
    for number, fields in enumerate(table[1:], 2):
        if len(fields) != len(COLUMNS):
            raise MeasurementError(f"{path} line {number}: {len(fields)} fields, expected {len(COLUMNS)}")
        try:
            row = {
                "corner": fields[0],
                "magnitude_pct": float(fields[1]),
                "angle_deg": float(fields[2]),
                "code_i": int(fields[3]),
                "code_q": int(fields[4]),
                "predicted_db": float(fields[5]),
                "direct_db": float(fields[6]),
            }
        except ValueError:
            raise MeasurementError(f"{path} line {number}: unreadable row {','.join(fields)}") from None
        numbers = [row[name] for name in COLUMNS[1:]]
        if not all(math.isfinite(value) for value in numbers):
            raise MeasurementError(f"{path} line {number}: a figure is not finite")
        if corner is not None and row["corner"] != corner:
            raise MeasurementError(f"{path} line {number}: corner {row['corner']}, expected {corner}")
        rows.append(row)
    return rows


def worst(rows):
    """The row of least direct cancellation."""
    if not rows:
        raise MeasurementError("no rows to pick a worst from")
    return min(rows, key=lambda row: row["direct_db"])


def corner_table(rows):
    """Worst predicted and direct cancellation at each magnitude, over the angles."""
    lines = [f"{'magnitude %':>11} {'predicted dB':>12} {'at deg':>7} {'direct dB':>10} {'at deg':>7}"]
    for magnitude in sorted({row["magnitude_pct"] for row in rows}):
        ring = [row for row in rows if row["magnitude_pct"] == magnitude]
        predicted = min(ring, key=lambda row: row["predicted_db"])
        direct = worst(ring)
        lines.append(
            f"{magnitude:11g} {predicted['predicted_db']:12.1f} {predicted['angle_deg']:7g}"
            f" {direct['direct_db']:10.1f} {direct['angle_deg']:7g}"
        )
    return lines


def netlist_label(core):
    if core is None or Path(core).resolve() == (spice.ROOT / CORE).resolve():
        return "extracted core"
    return f"vm_core from {core}"


def summary(records, netlist="extracted core"):
    """Worst direct cancellation of each corner, and where, from rows keyed by corner."""
    lines = [
        f"Worst direct cancellation per corner, canceller current on the {netlist}, map pick without refinement",
        f"{'corner':<14}{'direct dB':>10}{'predicted dB':>13}{'magnitude %':>12}{'angle deg':>10}"
        f"{'code I':>7}{'code Q':>7}",
    ]
    for corner, rows in records.items():
        row = worst(rows)
        lines.append(
            f"{corner:<14}{row['direct_db']:10.1f}{row['predicted_db']:13.1f}{row['magnitude_pct']:12g}"
            f"{row['angle_deg']:10g}{row['code_i']:+7d}{row['code_q']:+7d}"
        )
    return lines


def report(corners, out, core=None):
    """Per-corner tables and the summary, read back from the records."""
    records = {corner: read_rows(Path(out) / f"{corner}.csv", corner) for corner in corners}
    netlist = netlist_label(core)
    lines = [f"vm_core netlist: {core}", ""] if core else []
    for corner, rows in records.items():
        lines += [f"{corner}, worst over the angles, predicted from the current maps and checked directly ({netlist})"]
        lines += corner_table(rows) + [""]
    return lines + summary(records, netlist)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m canceller.coverage", description=__doc__.splitlines()[0])
    parser.add_argument("--corners", nargs="+", choices=CORNERS, default=list(CORNERS))
    parser.add_argument("--core", default=CORE, help="vm_core netlist, the extracted one by default")
    parser.add_argument("--out", default="build/coverage", help="folder of the records")
    parser.add_argument("--workdir", default="build/coverage/runs", help="folder of the simulations")
    parser.add_argument("--summary", action="store_true", help="only print the summary of the records in --out")
    args = parser.parse_args(argv)

    out = Path(args.out)
    failed = {}
    if not args.summary:
        out.mkdir(parents=True, exist_ok=True)
        for corner in args.corners:
            (out / f"{corner}.csv").unlink(missing_ok=True)
        start = time.monotonic()
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            futures = {corner: pool.submit(sweep, corner, args.core, args.workdir) for corner in args.corners}
            for corner, future in futures.items():
                try:
                    write_rows(out / f"{corner}.csv", future.result())
                except (spice.SimulationError, ValueError, OSError) as error:
                    failed[corner] = error
                    print(f"coverage: {corner}: {error}", file=sys.stderr)
        progress(f"{len(args.corners)} corners in {time.monotonic() - start:.0f} s")

    done = [corner for corner in args.corners if corner not in failed]
    try:
        lines = report(done, out, None if args.summary else args.core) if done else []
    except MeasurementError as error:
        print(f"coverage: {error}", file=sys.stderr)
        return 1
    if lines:
        text = "\n".join(lines) + "\n"
        print(text, end="")
        if not args.summary:
            (out / "summary.txt").write_text(text)
    if failed:
        print(f"coverage: failed at {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
