"""Recorded sweeps: cancellation against tap level and across the ISM band, gain against code."""

import argparse
import csv
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import bench, calibrate, fixture, model, spice
from .measure import FREQUENCY, MeasurementError, rejection_db
from .search import best_pair, code_value, signed_codes

EXTRACTED = spice.ROOT / "build" / "extracted" / "vm_core.spice"
TAP_LEVELS_DBM = tuple(range(-40, 10, 5))
CALIBRATION_DBM = -10.0
ISM_START, ISM_STOP, ISM_POINTS = 2.400e9, 2.4835e9, 168
CI_LEVELS = {"cancel_m30_db": -30.0, "cancel_db": -10.0, "cancel_p0_db": 0.0}


def corner_cells(corner, workdir):
    """Model header and cells (extracted core) for one corner, written where the benches read them."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    if not EXTRACTED.is_file():
        raise spice.SimulationError(f"no extracted core at {EXTRACTED}; run make extract")
    header = spice.header(corner)
    cells = spice.leaf_netlist(core=EXTRACTED)
    (workdir / "header.spice").write_text(header)
    (workdir / "cells.spice").write_text(cells)
    return header, cells + spice.top_netlist()


def calibrated_code(header, cells, workdir):
    """The calibration's AC map and refinement at 2.44 GHz, as calibrate runs them."""
    nodeset = calibrate.warm_start(header, cells, workdir)
    i_map, q_map = calibrate.ac_map(header, cells, workdir, nodeset=nodeset)[0]
    i_choice, q_choice, _ = best_pair(i_map, q_map, i_map[0])
    codes, residual = calibrate.refine(
        header, cells, workdir, (code_value(*i_choice), code_value(*q_choice)), nodeset=nodeset
    )
    return codes, i_map[0], residual


def level_cancellation(residuals):
    """Cancellation per tap level from {(level, 'zero' | 'code'): residual}."""
    levels = sorted({level for level, _ in residuals})
    for level in levels:
        if (level, "zero") not in residuals or (level, "code") not in residuals:
            raise MeasurementError(f"level {level} dBm lacks its zero-code or calibrated run")
    return {level: rejection_db(residuals[level, "zero"], residuals[level, "code"]) for level in levels}


def transistor_calibration(corner, cells_folder, workdir):
    """calibrate run on the transistors at one corner, as CI runs it; returns its printed figures."""
    Path(workdir).mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, SIGNOFF_HEADER=str(Path(cells_folder) / "header.spice"),
               SIGNOFF_NETLIST=str(Path(cells_folder) / "cells.spice"), SIGNOFF_CORNER=corner)
    result = subprocess.run(
        [sys.executable, "-m", "canceller.calibrate", "--workdir", str(workdir)],
        cwd=spice.ROOT, env=env, capture_output=True, text=True,
    )
    (Path(workdir) / "calibrate.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise spice.SimulationError(f"calibrate at {corner} failed: {result.stderr.strip()[-300:]}")
    return parse_figures(result.stdout)


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if not equals:
            continue
        try:
            figures[name.strip()] = float(value)
        except ValueError:
            raise MeasurementError(f"unparsed figure line {line!r}") from None
    return figures


def tap_sweep(corner, out):
    folder = Path(out) / f"tap_{corner}"
    header, cells = corner_cells(corner, folder)
    card, _ = model.block_parameters(header, cells, folder / "blocks")
    model_cells = model.model_netlist(card, folder)
    codes, _, _ = calibrated_code(header, model_cells, folder / "model_map")

    runs = {}
    for level in TAP_LEVELS_DBM:
        for label, pair in (("zero", (0, 0)), ("code", codes)):
            name = f"model_{label}_{level:+d}".replace("+", "p").replace("-", "m")
            runs[level, label] = calibrate.transient_residual(header, model_cells, folder, name, *pair, level)
    model_cancel = level_cancellation(runs)

    transistors = transistor_calibration(corner, folder, folder / "transistors")
    rows = [
        {"corner": corner, "source": "model", "tap_dbm": level, "code_i": codes[0], "code_q": codes[1],
         "cancel_db": round(value, 3)}
        for level, value in model_cancel.items()
    ]
    rows += [
        {"corner": corner, "source": "extracted", "tap_dbm": level, "code_i": int(transistors["code_i"]),
         "code_q": int(transistors["code_q"]), "cancel_db": round(transistors[key], 3)}
        for key, level in CI_LEVELS.items()
    ]
    return rows


def ac_band(header, cells, workdir, name, codes, frequencies):
    """Residual across the band for one code pair, AC from the 50 ohm source."""
    start, stop, count = frequencies[0], frequencies[-1], len(frequencies)
    deck = (
        f"* ISM band {name}\n" + header + cells + bench.DUT + "\n" + "vsupply vdd 0 {vdd}\n"
        + bench.tx_source(ac=True) + fixture.read() + bench.code_sources(*codes) + bench.SOLVER
        + ".control\n" + f"ac lin {count} {start:g} {stop:g}\n"
        + "let res = v(tank_p) - v(tank_n)\nlet res_re = real(res)\nlet res_im = imag(res)\n"
        + f"wrdata {name}.txt res_re res_im\n.endc\n.end\n"
    )
    spice.run(deck, workdir, name)
    path = Path(workdir) / f"{name}.txt"
    if not path.is_file():
        raise spice.SimulationError(f"missing AC record {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape != (count, 4):
        raise spice.SimulationError(f"{path} holds {data.shape}, expected {count} rows of four columns")
    if not np.allclose(data[:, 0], frequencies, rtol=1e-7):
        raise spice.SimulationError(f"{path} has another frequency grid")
    return data[:, 1] + 1j * data[:, 3]


def ism_frequencies():
    return np.linspace(ISM_START, ISM_STOP, ISM_POINTS)


def ism_sweep(corner, out):
    folder = Path(out) / f"ism_{corner}"
    header, cells = corner_cells(corner, folder)
    card, _ = model.block_parameters(header, cells, folder / "blocks")
    model_cells = model.model_netlist(card, folder)
    frequencies = ism_frequencies()
    rows = []
    for source, netlist in (("model", model_cells), ("extracted", cells)):
        codes, _, _ = calibrated_code(header, netlist, folder / f"{source}_map")
        zero = ac_band(header, netlist, folder, f"{source}_zero", (0, 0), frequencies)
        coded = ac_band(header, netlist, folder, f"{source}_code", codes, frequencies)
        for frequency, before, after in zip(frequencies, zero, coded):
            rows.append({"corner": corner, "source": source, "frequency_ghz": round(frequency / 1e9, 6),
                         "code_i": codes[0], "code_q": codes[1], "cancel_db": round(rejection_db(before, after), 3)})
    return rows


def gain_deck(header, cells, axis):
    vdd = bench.vdd_value(header)
    steps = []
    for index, (sign, magnitude) in enumerate(signed_codes()):
        code = code_value(sign, magnitude)
        steps.append(bench.code_steps(*((code, 0) if axis == "i" else (0, code)), vdd))
        steps.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}\n")
        steps.append(bench.echo_complex(f"g_{index}", "(i(vsense_p) - i(vsense_n)) / v(tap)"))
        steps.append("destroy all\n")
    return (
        f"* gain against code, {axis}\n" + header + cells + bench.DUT + "\n" + "vsupply vdd 0 {vdd}\n"
        + bench.tx_source(ac=True) + bench.HELD_OUTPUTS + bench.code_sources(0, 0) + bench.SOLVER
        + ".control\n" + "".join(steps) + ".endc\n.end\n"
    )


def gain_sweep(corner, out):
    """Canceller current per volt of tap at every signed code of each axis, outputs held."""
    folder = Path(out) / f"gain_{corner}"
    header, cells = corner_cells(corner, folder)
    card, _ = model.block_parameters(header, cells, folder / "blocks")
    model_cells = model.model_netlist(card, folder)
    rows = []
    labels = [f"g_{index}" for index in range(len(signed_codes()))]
    for source, netlist in (("extracted", cells), ("model", model_cells)):
        for axis in bench.AXES:
            log = spice.run(gain_deck(header, netlist, axis), folder, f"{source}_{axis}")
            values = bench.parse_complex(log, labels)
            for index, (sign, magnitude) in enumerate(signed_codes()):
                gain = values[f"g_{index}"]
                rows.append({"corner": corner, "source": source, "axis": axis,
                             "code": code_value(sign, magnitude), "gain_ms": round(abs(gain) * 1e3, 6),
                             "phase_deg": round(float(np.degrees(np.angle(gain))), 4)})
    return rows


SWEEPS = {"tap": tap_sweep, "ism": ism_sweep, "gain": gain_sweep}


def write_rows(path, rows):
    if not rows:
        raise MeasurementError(f"no rows for {path}")
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m canceller.sweeps", description=__doc__)
    parser.add_argument("sweep", choices=sorted(SWEEPS))
    parser.add_argument("--corners", nargs="+", default=list(spice.CORNERS), choices=list(spice.CORNERS))
    parser.add_argument("--out", default="build/sweeps")
    parser.add_argument("--jobs", type=int, default=2, help="corners run at once")
    args = parser.parse_args(argv)

    sweep = SWEEPS[args.sweep]
    failed = []
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {corner: pool.submit(sweep, corner, args.out) for corner in args.corners}
        rows = []
        for corner, future in futures.items():
            try:
                rows += future.result()
            except (spice.SimulationError, MeasurementError, OSError) as error:
                print(f"{args.sweep} {corner}: {error}", file=sys.stderr)
                failed.append(corner)
    if rows:
        write_rows(Path(args.out) / f"{args.sweep}.csv", rows)
        print(f"wrote {Path(args.out) / f'{args.sweep}.csv'} ({len(rows)} rows)")
    return 1 if failed or not rows else 0


if __name__ == "__main__":
    sys.exit(main())
