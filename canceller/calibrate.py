"""Calibration at one corner: AC map, code search and confirming transients."""

import re
import sys
from functools import partial
from pathlib import Path

import numpy as np

from . import bench, spice
from .measure import FREQUENCY, rejection_db
from .search import best_pair, code_value, leak_share, signed_codes

LEVELS_DBM = {"m10": -10.0, "m30": -30.0, "p0": 0.0}


def ac_residuals(header, cells, workdir, name, pairs):
    """Residual at 2.44 GHz per volt of source for each ((sign, magnitude), (sign, magnitude)) pair."""
    vdd = bench.vdd_value(header)
    steps = []
    for index, states in enumerate(pairs):
        for axis, (sign, magnitude) in zip(bench.AXES, states):
            steps.append(f"alter vc_{axis}_sign dc = {sign * vdd:g}\n")
            for bit in range(6):
                steps.append(f"alter vc_{axis}_mag{bit} dc = {((magnitude >> bit) & 1) * vdd:g}\n")
        steps.append(
            f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}\n"
            "let res_re = real(v(tank_p) - v(tank_n))\n"
            "let res_im = imag(v(tank_p) - v(tank_n))\n"
            f'echo "point {index} $&res_re $&res_im"\n'
            "destroy all\n"
        )
    deck = (
        f"* calibration AC {name}\n" + header + cells + bench.DUT + "\n" + "vsupply vdd 0 {vdd}\n"
        + bench.tx_source(ac=True) + bench.fixture() + bench.code_sources(0, 0) + bench.SOLVER
        + ".control\n" + "".join(steps) + ".endc\n.end\n"
    )
    log = spice.run(deck, workdir, name)
    found = {}
    for match in re.finditer(r"^point (\d+) (\S+) (\S+)$", log, re.M):
        found[int(match.group(1))] = complex(float(match.group(2)), float(match.group(3)))
    if sorted(found) != list(range(len(pairs))):
        raise spice.SimulationError(f"AC run {name} gave {len(found)} of {len(pairs)} points")
    return [found[index] for index in range(len(pairs))]


def ac_map(header, cells, workdir):
    """Every signed code of each axis with the other at zero: 256 points in one session."""
    zero = (0, 0)
    pairs = [(code, zero) for code in signed_codes()] + [(zero, code) for code in signed_codes()]
    values = np.array(ac_residuals(header, cells, workdir, "ac_map", pairs))
    return values[:128], values[128:]


def refine(header, cells, workdir, start, rounds=4, reach=3):
    """Local search by direct AC runs around the mapped choice.

    The axis maps are taken with the other axis at zero, while the lower-pair gate load of
    one axis changes the drive of the other, so the sum of two map entries can be off by a
    few percent of the leakage. We settle the last codes by measuring pairs directly.
    """
    best = start
    residual = None
    for round_index in range(rounds):
        center = best
        values = [
            (center[0] + di, center[1] + dq)
            for di in range(-reach, reach + 1)
            for dq in range(-reach, reach + 1)
            if abs(center[0] + di) <= 63 and abs(center[1] + dq) <= 63
        ]
        pairs = [(code_state(i), code_state(q)) for i, q in values]
        results = ac_residuals(header, cells, workdir, f"ac_refine_{round_index}", pairs)
        index = int(np.argmin(np.abs(results)))
        best, residual = values[index], results[index]
        on_edge = max(abs(best[0] - center[0]), abs(best[1] - center[1])) == reach
        if not on_edge:
            break
    return best, residual


def code_state(code):
    return (1 if code < 0 else 0, abs(int(code)))


def transient_residual(header, cells, workdir, name, i_code, q_code, dbm):
    """Complex fundamental of the tank's differential voltage in a settled transient."""
    deck = (
        f"* calibration transient {name}\n" + header + cells + bench.DUT + "\n" + "vsupply vdd 0 {vdd}\n"
        + bench.tx_source(dbm) + bench.fixture() + bench.code_sources(i_code, q_code)
        + bench.transient_lines("1e-5")
        + ".control\nrun\nlinearize v(tank_p) v(tank_n)\n"
        + f"wrdata {name}.txt v(tank_p)-v(tank_n)\n.endc\n.end\n"
    )
    spice.run(deck, workdir, name)
    return bench.read_fundamental(Path(workdir) / f"{name}.txt")


def calibrate(workdir):
    header, cells = bench.cells_and_header()
    i_map, q_map = ac_map(header, cells, workdir)
    leakage = i_map[0]
    i_choice, q_choice, _ = best_pair(i_map, q_map, leakage)
    share, angle = leak_share(i_map[63], q_map[63], leakage)
    codes, predicted = refine(header, cells, workdir, (code_value(*i_choice), code_value(*q_choice)))

    figures = {"code_i": codes[0], "code_q": codes[1], "leak_fs_pct": share, "leak_angle_deg": angle}
    figures["predicted_db"] = rejection_db(leakage, predicted)
    jobs = {
        (level, label): partial(transient_residual, header, cells, workdir, f"tran_{label}_{level}", *pair, dbm)
        for level, dbm in LEVELS_DBM.items()
        for label, pair in (("zero", (0, 0)), ("code", codes))
    }
    residuals = bench.run_all(jobs)
    figures["cancel_db"] = rejection_db(residuals["m10", "zero"], residuals["m10", "code"])
    figures["cancel_m30_db"] = rejection_db(residuals["m30", "zero"], residuals["m30", "code"])
    figures["cancel_p0_db"] = rejection_db(residuals["p0", "zero"], residuals["p0", "code"])
    figures["prediction_error_db"] = abs(figures["cancel_db"] - figures["predicted_db"])
    return figures


def main(argv=None):
    return bench.command("calibrate", __doc__, calibrate, argv)


if __name__ == "__main__":
    sys.exit(main())
