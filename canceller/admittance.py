"""Output admittance for the datasheet: common-mode and differential conductance and capacitance against frequency."""

import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np

from . import bench, spice, stability
from .measure import MeasurementError

# (label, I code, Q code, fine, en)
STATES = (("full", 63, 63, 0, 1), ("zero", 0, 0, 0, 1), ("off", 63, 63, 0, 0))
COLUMNS = ("corner", "state", "frequency_ghz", "g_cm_us", "c_cm_ff", "g_dm_us", "c_dm_ff")


def modes(frequency, matrix):
    """Common mode (both pins driven together) and differential mode (1 V across the pins) admittances."""
    matrix = np.asarray(matrix, dtype=complex)
    common = stability.common_mode(matrix)
    differential = (matrix[..., 0, 0] - matrix[..., 0, 1] - matrix[..., 1, 0] + matrix[..., 1, 1]) / 4
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    return common.real, common.imag / omega, differential.real, differential.imag / omega


def rows(corner, admittances):
    found = []
    for state, *_ in STATES:
        if state not in admittances:
            raise MeasurementError(f"no record of state {state}")
        frequency, matrix = admittances[state]
        g_cm, c_cm, g_dm, c_dm = modes(frequency, matrix)
        for index, value in enumerate(frequency):
            found.append({
                "corner": corner, "state": state, "frequency_ghz": f"{value * 1e-9:.6g}",
                "g_cm_us": f"{g_cm[index] * 1e6:.6g}", "c_cm_ff": f"{c_cm[index] * 1e15:.6g}",
                "g_dm_us": f"{g_dm[index] * 1e6:.6g}", "c_dm_ff": f"{c_dm[index] * 1e15:.6g}",
            })
    return found


def measure(corner, core, workdir):
    header, cells = spice.header(corner), spice.full_netlist(core)
    spice.run(stability.admittance_deck(header, cells, bench.vdd_value(header), STATES), workdir, "admittance")
    return rows(corner, stability.read_states(workdir, STATES))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m canceller.admittance", description=__doc__)
    parser.add_argument("--core", required=True, help="vm_core netlist, the extracted one for the datasheet")
    parser.add_argument("--out", default="build/characterise/admittance.csv")
    parser.add_argument("--workdir", default="build/characterise/admittance")
    parser.add_argument("corners", nargs="+")
    args = parser.parse_args(argv)
    found = []
    try:
        for corner in args.corners:
            found += measure(corner, args.core, Path(args.workdir) / corner)
    except (spice.SimulationError, MeasurementError, OSError) as error:
        print(f"admittance: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    with open(out, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        writer.writerows(found)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
