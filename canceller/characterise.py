"""Datasheet figures at each corner: the tap on a matched line and the supply current."""

import argparse
import datetime
import json
import re
import sys
import time as clock
from functools import partial
from pathlib import Path

from . import bench, linearity, spice
from .measure import FREQUENCY, MeasurementError, db
from .mismatch import read_figures

CORE = "build/extracted/vm_core.spice"
NETLIST = "extracted vm_core, other blocks schematic"

# The tap node has no DC path into the canceller (the attenuator's input is a MIM block),
# so the line load needs no DC block of its own.
LINE_LOAD = "* matched line load on the tap\nrline tap 0 50\n"

# signoff sim prints this figure in the supply bench's run log
SUPPLY_FIGURE = "supply_ma"

FIGURES = (
    ("line_full_scale_i_ma", "mA", "full scale on a line, I, 0 dBm"),
    ("line_full_scale_q_ma", "mA", "full scale on a line, Q, 0 dBm"),
    ("line_compression_db", "dB", "compression on a line, 0 against -30 dBm"),
    ("line_sign_error_deg", "deg", "sign error on a line"),
    ("insertion_loss_db", "dB", "tap insertion loss, full scale"),
    ("insertion_loss_zero_db", "dB", "tap insertion loss, code 0"),
    ("supply_ma", "mA", "supply current, full scale, 0 dBm"),
)


# tap on a matched line

def line_jobs(header, cells, workdir):
    """linearity's transients with the line load on the tap, keyed as linearity.figures wants."""
    # canceller_current writes its own TX source, so the load goes in with the cells
    loaded = cells + LINE_LOAD
    return {
        ("line", case, level): partial(
            linearity.canceller_current, header, loaded, workdir, f"line_{case}_{level}", *codes, dbm
        )
        for case, codes in linearity.CASES.items()
        for level, dbm in linearity.LEVELS_DBM.items()
    }


def line_figures(results):
    currents = {key[1:]: value for key, value in results.items() if isinstance(key, tuple) and key[0] == "line"}
    figures = linearity.figures(currents)
    return {
        "line_full_scale_i_ma": figures["full_scale_i_ma"],
        "line_full_scale_q_ma": figures["full_scale_q_ma"],
        "line_compression_db": figures["compression_db"],
        "line_sign_error_deg": figures["sign_error_deg"],
    }


def loss_deck(header, cells):
    """AC run of the line with the tap on it, beside a bare line, at full scale and at code 0."""
    vdd = bench.vdd_value(header)
    steps = []
    for label, level in (("full", vdd), ("zero", 0.0)):
        for axis in bench.AXES:
            for bit in range(6):
                steps.append(f"alter vc_{axis}_mag{bit} dc = {level:g}\n")
        steps.append(
            f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}\n"
            "let through = mag(v(tap)) / mag(v(bare))\n"
            f'echo "line {label} $&through"\n'
            "destroy all\n"
        )
    return (
        "* tap insertion loss on a matched line\n" + header + cells + bench.DUT + "\n"
        + "vsupply vdd 0 {vdd}\n" + bench.tx_source(ac=True) + LINE_LOAD
        + "* the same line without the tap\nvbare baresrc 0 dc 0 ac 1\nrbare baresrc bare 50\nrbareline bare 0 50\n"
        + bench.HELD_OUTPUTS + bench.code_sources(63, 63) + bench.SOLVER
        + ".control\n" + "".join(steps) + ".endc\n.end\n"
    )


def insertion_loss(header, cells, workdir):
    """Loss in dB of the line's load voltage with the tap on it, at full scale and at code 0."""
    log = spice.run(loss_deck(header, cells), workdir, "insertion_loss")
    return parse_loss(log)


def parse_loss(log):
    found = {}
    for match in re.finditer(r"^line (full|zero) (\S+)$", log, re.M):
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            raise MeasurementError(f"garbled insertion loss line {match.group(0)!r}") from None
    missing = {"full", "zero"} - set(found)
    if missing:
        raise MeasurementError(f"the insertion loss run printed no {', '.join(sorted(missing))} point")
    return {"insertion_loss_db": -db(found["full"]), "insertion_loss_zero_db": -db(found["zero"])}


# supply current from signoff sim

def supply_current(folder, corner):
    """supply_ma as the supply bench printed it in `signoff sim ... supply --out folder`."""
    run = Path(folder) / "spec" / "supply" / corner
    if not run.is_dir():
        raise MeasurementError(f"no supply run at {run}")
    return read_figures(run, {SUPPLY_FIGURE})[SUPPLY_FIGURE]


# one corner

def characterise(corner, core, workdir, supply_folder):
    supply = supply_current(supply_folder, corner)
    header = spice.header(corner)
    cells = spice.leaf_netlist(core=core) + spice.top_netlist()
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "header.spice").write_text(header)
    (workdir / "cells.spice").write_text(cells)

    jobs = line_jobs(header, cells, workdir)
    jobs["loss"] = partial(insertion_loss, header, cells, workdir)
    results = bench.run_all(jobs)

    figures = line_figures(results)
    figures.update(results["loss"])
    figures["supply_ma"] = supply
    return figures


def summary(corner, figures):
    lines = [f"{corner} ({NETLIST})"]
    for key, unit, about in FIGURES:
        if key == "insertion_loss_zero_db" and abs(figures[key] - figures["insertion_loss_db"]) <= 0.05:
            continue
        lines.append(f"  {about:<44}{figures[key]:9.4g} {unit}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m canceller.characterise", description=__doc__)
    parser.add_argument("corners", nargs="*", default=list(spice.CORNERS), metavar="CORNER")
    parser.add_argument("--core", default=CORE, help="vm_core netlist (default: the extraction)")
    parser.add_argument("--out", default="build/characterise", help="folder of CORNER.json and the runs")
    parser.add_argument(
        "--supply", default=None, help="folder of the supply runs, each SUPPLY/supply_CORNER (default: --out)"
    )
    args = parser.parse_args(argv)

    out = Path(args.out)
    supply_root = Path(args.supply or args.out)
    failed = []
    for corner in args.corners:
        started = clock.monotonic()
        try:
            figures = characterise(corner, args.core, out / corner, supply_root / f"supply_{corner}")
        except (spice.SimulationError, ValueError, OSError) as error:
            print(f"characterise {corner}: {error}", file=sys.stderr)
            failed.append(corner)
            continue
        minutes = (clock.monotonic() - started) / 60
        record = {
            "corner": corner,
            "netlist": NETLIST,
            "core": str(args.core),
            "date": datetime.date.today().isoformat(),
            "run_minutes": round(minutes, 2),
            "units": {key: unit for key, unit, _ in FIGURES},
            "figures": figures,
        }
        (out / f"{corner}.json").write_text(json.dumps(record, indent=2) + "\n")
        print(summary(corner, figures))
        print(f"  {'run time':<44}{minutes:9.3g} min")
    if failed:
        print(f"characterise: failed at {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
