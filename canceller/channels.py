"""Channel tables on the delayed leakage path at every corner, and the cancellation around each centre."""

import argparse
import csv
import os
import subprocess
import sys
import time
from functools import partial
from pathlib import Path

import numpy as np

from . import bench, calibrate, crossed, fixture, model, spice, sweeps
from .measure import MeasurementError, rejection_db

CORNERS = tuple(spice.CORNERS)
FIXTURE = fixture.DELAY
EDGES = (calibrate.CONFIRMED_CHANNELS[0], calibrate.CONFIRMED_CHANNELS[-1])

# windows around each channel centre
STEP = 1e6
NEAR = 1e6
FAR = 10e6

# The model is judged at the band edges on the agreement row's limit for its full-scale
# gains, and on the depth that it gives the transistors' own code there. A few dB of depth
# at 30 to 45 dB is a residual of about 1 % of the leakage, where the model's linear table
# between its codes is already off, so a model that misses by more is not used.
AGREEMENT_FIGURE = "model.model_error_pct"
DEPTH_TOLERANCE_DB = 3.0

VIEWS = {"model": "Verilog-A model", "extracted": "extracted core"}
SUMMARY_FIELDS = (
    "corner", "status", "band_view", "worst_channel_ghz", "worst_predicted_db", "worst_confirmed_db",
    "cancel_channel_db", "near_worst_db", "near_worst_ghz", "far_worst_db", "far_worst_ghz", "fine_channels",
    "cancel_one_code_db", "model_error_pct", "model_depth_error_db", "model_agrees", "minutes", "folder",
)


class ChannelError(MeasurementError):
    pass


def progress(text):
    calibrate.progress(text, "channels")


# the calibration on the transistors

def run_calibration(corner, cells_folder, workdir, jobs):
    """The channel mode of calibrate at one corner, as its own process; returns its figures and table."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, SIGNOFF_HEADER=str(Path(cells_folder) / "header.spice"),
               SIGNOFF_NETLIST=str(Path(cells_folder) / "cells.spice"), SIGNOFF_CORNER=corner)
    command = [sys.executable, "-m", "canceller.calibrate", "--fixture", str(FIXTURE), "--channels",
               "--jobs", str(jobs), "--workdir", str(workdir)]
    with open(workdir / "calibrate.log", "w") as log:
        result = subprocess.run(command, cwd=spice.ROOT, env=env, stdout=subprocess.PIPE, stderr=log, text=True)
    (workdir / "figures.txt").write_text(result.stdout)
    if result.returncode != 0:
        tail = (workdir / "calibrate.log").read_text().strip().splitlines()[-3:]
        raise ChannelError(f"calibrate --channels failed at {corner}: {' / '.join(tail)}")
    return sweeps.parse_figures(result.stdout), read_table(workdir / calibrate.CHANNEL_TABLE)


def read_table(path):
    """Rows of a channel table; every channel centre must be there once, in order."""
    path = Path(path)
    if not path.is_file():
        raise ChannelError(f"no channel table at {path}")
    ranges = {name: level for level, name in calibrate.RANGES.items()}
    rows = []
    with open(path, newline="") as handle:
        for number, record in enumerate(csv.DictReader(handle), start=2):
            try:
                confirmed = record["confirmed_db"]
                rows.append({
                    "frequency": float(record["frequency_ghz"]) * 1e9,
                    "fine": ranges[record["range"]],
                    "code_i": int(record["code_i"]),
                    "code_q": int(record["code_q"]),
                    "predicted_db": float(record["predicted_db"]),
                    "confirmed_db": float(confirmed) if confirmed else None,
                })
            except (KeyError, TypeError, ValueError):
                raise ChannelError(f"{path} line {number} is not a channel row") from None
    found = [row["frequency"] for row in rows]
    expected = calibrate.channel_frequencies()
    if len(found) != len(expected) or not np.allclose(found, expected, rtol=0, atol=1e3):
        raise ChannelError(f"{path} holds {len(found)} rows, not the {len(expected)} channel centres in order")
    return rows


def confirm_worst(header, cells, workdir, row, load, jobs):
    """-10 dBm transients of the worst channel, with its code and with zero codes, unless the table has them."""
    if row["confirmed_db"] is not None:
        return row["confirmed_db"]
    frequency = row["frequency"]
    runs = {}
    for label, codes, fine in (("zero", (0, 0), 0), ("code", (row["code_i"], row["code_q"]), row["fine"])):
        name = f"tran_{label}_{frequency / 1e6:.0f}"
        runs[label] = partial(calibrate.transient_residual, header, cells, workdir, name, *codes,
                              calibrate.LEVELS_DBM["m10"], load, False, fine, frequency)
    residuals = bench.run_all(runs, workers=jobs)
    return rejection_db(residuals["zero"], residuals["code"])


# cancellation around each centre

def sweep_frequencies():
    """1 MHz steps from FAR below the first channel to FAR above the last."""
    channels = calibrate.channel_frequencies()
    count = int(round((channels[-1] - channels[0] + 2 * FAR) / STEP)) + 1
    return channels[0] - FAR + STEP * np.arange(count)


def band_residuals(header, cells, workdir, rows, load, jobs):
    """Residual over sweep_frequencies() with zero codes and with each channel's code, in AC.

    The operating points start from the zero-code one, as in the calibration.
    """
    frequencies = sweep_frequencies()
    nodeset = calibrate.warm_start(header, cells, workdir, load, source="channels")
    pairs = [((0, 0), (0, 0))] + [(calibrate.code_state(row["code_i"]), calibrate.code_state(row["code_q"]))
                                  for row in rows]
    fines = [0] + [row["fine"] for row in rows]
    values = calibrate.ac_residuals(header, cells, workdir, "ac_band", pairs, load, jobs=jobs, nodeset=nodeset,
                                    frequencies=frequencies, fines=fines)
    return frequencies, values[0], values[1:]


def window_depths(frequencies, zero, coded, centre):
    """Cancellation at each point within FAR of `centre`, by offset in Hz."""
    offsets = np.asarray(frequencies) - centre
    inside = np.flatnonzero(np.abs(offsets) <= FAR + STEP / 100)
    expected = int(round(2 * FAR / STEP)) + 1
    if len(inside) != expected:
        raise ChannelError(f"{len(inside)} sweep points within {FAR / 1e6:g} MHz of {centre / 1e9:.3f} GHz, "
                           f"not {expected}")
    return {float(round(offsets[index])): rejection_db(zero[index], coded[index]) for index in inside}


def window_figures(depths):
    """Depth at the centre and the worst within NEAR and within FAR."""
    def worst(reach):
        return min(value for offset, value in depths.items() if abs(offset) <= reach + STEP / 100)

    if 0.0 not in depths:
        raise ChannelError("the window holds no point at its centre")
    return {"centre_db": depths[0.0], "near_db": worst(NEAR), "far_db": worst(FAR)}


def channel_windows(frequencies, zero, coded, rows):
    """Each channel's window depths and figures, with its own code."""
    if len(coded) != len(rows):
        raise ChannelError(f"{len(coded)} swept codes for {len(rows)} channels")
    windows = []
    for row, values in zip(rows, coded):
        depths = window_depths(frequencies, zero, values, row["frequency"])
        windows.append({"depths": depths, **window_figures(depths)})
    return windows


# the model against the transistors at the band edges

def gain_deck(header, cells, frequencies):
    """Canceller current per volt of tap at full scale (I, Q, and both in the fine range), outputs held."""
    states = [(calibrate.code_state(i), calibrate.code_state(q)) for i, q, _ in model.CHAIN_CODES.values()]
    fines = [fine for *_, fine in model.CHAIN_CODES.values()]
    steps = calibrate.point_steps(states, bench.vdd_value(header), "(i(vsense_p) - i(vsense_n)) / v(tap)",
                                  frequencies=frequencies, fines=fines)
    return (
        "* channel table: full-scale gains\n" + header + cells + bench.DUT + "\n" + "vsupply vdd 0 {vdd}\n"
        + bench.tx_source(ac=True) + bench.HELD_OUTPUTS + bench.code_sources(0, 0) + bench.SOLVER
        + calibrate.AC_OPTIONS + ".control\n" + steps + ".endc\n.end\n"
    )


def full_scale_gains(header, cells, workdir, name):
    """{CHAIN_CODES key: gain over the channel centres}, one AC session."""
    frequencies = calibrate.channel_frequencies()
    log = spice.run(gain_deck(header, cells, frequencies), workdir, name)
    calibrate.check_ops(log, name)
    values = calibrate.read_points(log, len(model.CHAIN_CODES), name, width=len(frequencies))
    return dict(zip(model.CHAIN_CODES, values))


def edge_agreement(model_gains, transistor_gains, model_depths, transistor_depths):
    """Error vectors of the full-scale gains and the depth of each edge channel's code, per edge."""
    agreement = {}
    for edge in EDGES:
        column = calibrate.channel_column(edge)
        figures = {f"error_{key}_pct": model.error_pct(model_gains[key][column], transistor_gains[key][column])
                   for key in model.CHAIN_CODES}
        figures["model_db"] = model_depths[edge]
        figures["extracted_db"] = transistor_depths[edge]
        agreement[edge] = figures
    return agreement


def model_agrees(agreement, limit_pct, fine_used, tolerance_db=DEPTH_TOLERANCE_DB):
    """Whether the model may stand for the transistors in the band sweeps, and why not.

    Both coarse axes are judged at each edge, and the fine range too when a channel uses it.
    """
    keys = ["i", "q"] + (["fine"] if fine_used else [])
    reasons = []
    for edge, figures in agreement.items():
        for key in keys:
            error = figures[f"error_{key}_pct"]
            if not error <= limit_pct:
                reasons.append(f"{key} gain {error:.2f} % off at {edge / 1e9:.3f} GHz")
        miss = abs(figures["model_db"] - figures["extracted_db"])
        if not miss <= tolerance_db:
            reasons.append(f"depth {figures['model_db']:.1f} dB against {figures['extracted_db']:.1f} dB "
                           f"at {edge / 1e9:.3f} GHz")
    return not reasons, reasons


def agreement_limit():
    limit = crossed.read_limits().get(AGREEMENT_FIGURE)
    if limit is None or limit.high is None:
        raise ChannelError(f"no limit for {AGREEMENT_FIGURE} in the configuration")
    return limit.high


# one corner

def corner_run(corner, out, jobs, limit_pct):
    """Calibration, model, edge check and band sweeps at one corner; returns its figures and rows."""
    folder = Path(out) / corner
    header, cells = sweeps.corner_cells(corner, folder)
    load = fixture.load(FIXTURE)

    progress(f"{corner}: channel calibration, log in {folder / 'calibrate' / 'calibrate.log'}")
    begun = time.monotonic()
    figures, rows = run_calibration(corner, folder, folder / "calibrate", jobs)
    progress(f"{corner}: channel table in {time.monotonic() - begun:.0f} s, "
             f"worst predicted {figures['predicted_worst_db']:.1f} dB")

    progress(f"{corner}: model from block runs")
    card, _ = model.block_parameters(header, cells, folder / "model" / "blocks")
    model_cells = model.model_netlist(card, folder / "model")
    gains = bench.run_all({
        "model": partial(full_scale_gains, header, model_cells, folder / "gains", "gains_model"),
        "extracted": partial(full_scale_gains, header, cells, folder / "gains", "gains_extracted"),
    }, workers=min(jobs, 2))

    progress(f"{corner}: band sweep on the model")
    swept = {"model": band_residuals(header, model_cells, folder / "band_model", rows, load, jobs)}
    windows = {"model": channel_windows(*swept["model"], rows)}
    by_frequency = {row["frequency"]: index for index, row in enumerate(rows)}
    agreement = edge_agreement(
        gains["model"], gains["extracted"],
        {edge: windows["model"][by_frequency[edge]]["centre_db"] for edge in EDGES},
        {edge: rows[by_frequency[edge]]["predicted_db"] for edge in EDGES},
    )
    agrees, reasons = model_agrees(agreement, limit_pct, any(row["fine"] for row in rows))
    if agrees:
        view = "model"
        progress(f"{corner}: the model agrees at both edges, band figures from the model")
    else:
        view = "extracted"
        progress(f"{corner}: the model does not agree ({'; '.join(reasons)}), band sweep on the extracted core")
        swept["extracted"] = band_residuals(header, cells, folder / "band_extracted", rows, load, jobs)
        windows["extracted"] = channel_windows(*swept["extracted"], rows)

    worst = min(rows, key=lambda row: row["predicted_db"])
    progress(f"{corner}: confirming the worst channel, {worst['frequency'] / 1e9:.3f} GHz")
    confirmed = confirm_worst(header, cells, folder / "confirm", worst, load, jobs)

    write_channel_rows(folder / "band.csv", corner, rows, windows)
    write_points(folder / "band_points.csv", corner, rows, windows)
    write_agreement(folder / "agreement.csv", corner, agreement)
    result = corner_figures(rows, windows[view], figures, worst, confirmed, agreement)
    result.update(corner=corner, status="pass", band_view=view, model_agrees="yes" if agrees else "no",
                  reasons=reasons, folder=str(folder))
    return result


def corner_figures(rows, windows, figures, worst, confirmed, agreement):
    """Worst-of figures of one corner from its table, its windows in the chosen view and the calibration's figures."""
    near = min(range(len(rows)), key=lambda index: windows[index]["near_db"])
    far = min(range(len(rows)), key=lambda index: windows[index]["far_db"])
    for name in ("cancel_channel_db", "cancel_one_code_db"):
        if name not in figures:
            raise ChannelError(f"the calibration printed no {name}")
    return {
        "worst_channel_ghz": worst["frequency"] / 1e9,
        "worst_predicted_db": worst["predicted_db"],
        "worst_confirmed_db": confirmed,
        "cancel_channel_db": figures["cancel_channel_db"],
        "near_worst_db": windows[near]["near_db"],
        "near_worst_ghz": rows[near]["frequency"] / 1e9,
        "far_worst_db": windows[far]["far_db"],
        "far_worst_ghz": rows[far]["frequency"] / 1e9,
        "fine_channels": sum(row["fine"] for row in rows),
        "cancel_one_code_db": figures["cancel_one_code_db"],
        "model_error_pct": max(value for edge in agreement.values()
                               for key, value in edge.items() if key in ("error_i_pct", "error_q_pct")),
        "model_depth_error_db": max(abs(edge["model_db"] - edge["extracted_db"]) for edge in agreement.values()),
    }


# records

def write_csv(path, fields, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields, extrasaction="ignore")
        writer.writeheader()
        writer.writerows(rows)


def write_channel_rows(path, corner, rows, windows):
    fields = ("corner", "view", "frequency_ghz", "range", "code_i", "code_q", "predicted_db", "confirmed_db",
              "centre_db", "near_db", "far_db")
    records = []
    for view, figures in windows.items():
        for row, window in zip(rows, figures):
            records.append({
                "corner": corner, "view": view, "frequency_ghz": f"{row['frequency'] / 1e9:.3f}",
                "range": calibrate.RANGES[row["fine"]], "code_i": row["code_i"], "code_q": row["code_q"],
                "predicted_db": f"{row['predicted_db']:.2f}",
                "confirmed_db": "" if row["confirmed_db"] is None else f"{row['confirmed_db']:.2f}",
                **{name: f"{window[name]:.2f}" for name in ("centre_db", "near_db", "far_db")},
            })
    write_csv(path, fields, records)


def write_points(path, corner, rows, windows):
    records = [
        {"corner": corner, "view": view, "channel_ghz": f"{row['frequency'] / 1e9:.3f}",
         "offset_mhz": f"{offset / 1e6:+.0f}", "cancel_db": f"{value:.2f}"}
        for view, figures in windows.items()
        for row, window in zip(rows, figures)
        for offset, value in sorted(window["depths"].items())
    ]
    write_csv(path, ("corner", "view", "channel_ghz", "offset_mhz", "cancel_db"), records)


def write_agreement(path, corner, agreement):
    fields = ("corner", "edge_ghz", "error_i_pct", "error_q_pct", "error_fine_pct", "model_db", "extracted_db")
    records = [{"corner": corner, "edge_ghz": f"{edge / 1e9:.3f}",
                **{key: f"{value:.3f}" if key.endswith("_pct") else f"{value:.2f}" for key, value in figures.items()}}
               for edge, figures in agreement.items()]
    write_csv(path, fields, records)


def summary_rows(results):
    """One row a corner, in CORNERS order; a failed corner has its status and no figures."""
    rows = []
    for result in results:
        row = {field: result.get(field, "") for field in SUMMARY_FIELDS}
        for field, value in row.items():
            if isinstance(value, float):
                row[field] = f"{value:.3f}" if field.endswith("_ghz") else f"{value:.1f}"
        rows.append(row)
    return rows


def summary_text(results, title_run):
    """The Markdown summary: figures per corner, then the model's misses and the failed corners."""
    lines = [
        "# Channel table across the band",
        "",
        f"Run: {title_run}. Delayed leakage path (`bench/fixture_delay.spice`), 40 channels from 2.402 to "
        "2.480 GHz. The channel table, its predictions and the confirming -10 dBm transients are on the "
        "extracted core with the other blocks as schematics. The windows are AC, each channel's own code "
        "against zero codes, worst within 1 MHz and within 10 MHz of the centre, in the view named per corner.",
        "",
        "| Corner | Worst channel | Predicted | Confirmed | Edges and centre | Within 1 MHz | Within 10 MHz "
        "| View | Fine channels | Centre code at edges | Model gain error at edges | Model depth error at edges "
        "| Minutes |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in summary_rows(results):
        if row["status"] != "pass":
            lines.append(f"| {row['corner']} | {row['status']} |" + " |" * 10 + f" {row['minutes']} |")
            continue
        lines.append(
            f"| {row['corner']} | {row['worst_channel_ghz']} GHz | {row['worst_predicted_db']} dB "
            f"| {row['worst_confirmed_db']} dB | {row['cancel_channel_db']} dB "
            f"| {row['near_worst_db']} dB ({row['near_worst_ghz']} GHz) | {row['far_worst_db']} dB "
            f"({row['far_worst_ghz']} GHz) | {VIEWS[row['band_view']]} | {row['fine_channels']} "
            f"| {row['cancel_one_code_db']} dB | {row['model_error_pct']} % | {row['model_depth_error_db']} dB "
            f"| {row['minutes']} |"
        )
    notes = [f"- {result['corner']}: the model was not used ({'; '.join(result['reasons'])})."
             for result in results if result.get("reasons")]
    notes += [f"- {result['corner']} failed: {result['error']}" for result in results if result.get("error")]
    if notes:
        lines += [""] + notes
    return "\n".join(lines) + "\n"


def commit():
    """The worktree's short commit, marked when it has changes, for the summary's run line."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=spice.ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=spice.ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + (" with uncommitted changes" if changes else "")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m canceller.channels", description=__doc__)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--out", default="build/channels")
    parser.add_argument("--jobs", type=calibrate.positive_jobs, default=2,
                        help="simulations at once; the corners run one after another")
    args = parser.parse_args(argv)
    out = Path(args.out).resolve()
    started = time.monotonic()

    results = []
    try:
        limit_pct = agreement_limit()
    except ChannelError as error:
        print(f"channels: {error}", file=sys.stderr)
        return 1
    for corner in args.corners:
        begun = time.monotonic()
        try:
            result = corner_run(corner, out, args.jobs, limit_pct)
        except (spice.SimulationError, MeasurementError, ValueError, OSError, KeyError) as error:
            progress(f"{corner}: failed: {error}")
            result = {"corner": corner, "status": "failed", "error": str(error), "folder": str(out / corner)}
        result["minutes"] = (time.monotonic() - begun) / 60
        results.append(result)

    minutes = (time.monotonic() - started) / 60
    text = summary_text(results, f"make channels on commit {commit()} in {out}, {minutes:.0f} min")
    out.mkdir(parents=True, exist_ok=True)
    (out / "summary.md").write_text(text)
    write_csv(out / "summary.csv", SUMMARY_FIELDS, summary_rows(results))
    print(text, end="")
    failed = [result["corner"] for result in results if result["status"] != "pass"]
    if failed:
        print(f"channels: failed at {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
