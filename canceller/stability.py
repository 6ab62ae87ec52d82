"""Passivity of the canceller's outputs from their 2 x 2 admittance, 10 MHz to 30 GHz, in every weight state."""

import math
import re
import sys
from pathlib import Path

import numpy as np

from . import bench, fixture, spice
from .measure import MeasurementError, named_record

START = 1e7
STOP = 3e10
POINTS_PER_DECADE = 20
MAGNITUDES = (1, 4, 16, 63)
FULL = 63
ROUNDS = 8

DRIVES = ("p", "n")
COLUMNS = ("frequency", "yp", "yp", "frequency", "yn", "yn")

GROUND_NODES = {"0", "gnd", "vdd"}
OUTPUT_NODES = {"outp", "outn", "tank_p", "tank_n"}


class StabilityError(MeasurementError):
    pass


def label(i_code, q_code, fine=0, en=1):
    text = f"i{i_code:+d}_q{q_code:+d}"
    if fine:
        text += "_fine"
    if not en:
        text += "_off"
    return text


def states():
    """(label, I code, Q code, fine, en) of every state, in run order."""
    codes = [(0, 0)]
    for magnitude in MAGNITUDES:
        for sign in (1, -1):
            codes += [(sign * magnitude, 0), (0, sign * magnitude)]
        for i_sign, q_sign in ((1, 1), (1, -1), (-1, 1), (-1, -1)):
            codes.append((i_sign * magnitude, q_sign * magnitude))
    found = [(label(i, q), i, q, 0, 1) for i, q in codes]
    found.append((label(FULL, FULL, fine=1), FULL, FULL, 1, 1))
    found.append((label(FULL, FULL, en=0), FULL, FULL, 0, 0))
    return found


def record_name(index, drive):
    return f"state{index}_{drive}.txt"


def admittance_deck(header, cells, vdd, wanted):
    steps = ["set wr_vecnames\n"]
    for index, (_, i_code, q_code, fine, en) in enumerate(wanted):
        steps.append(bench.code_steps(i_code, q_code, vdd) + bench.mode_steps(vdd, en=en, fine=fine))
        for drive in DRIVES:
            other = "n" if drive == "p" else "p"
            steps.append(f"alter vd_{drive} ac = 1\nalter vd_{other} ac = 0\n")
            steps.append(f"ac dec {POINTS_PER_DECADE} {START:g} {STOP:g}\n")
            # wrdata reads "-i(a) -i(b)" as one expression, so each current gets its own vector
            steps.append(f"let yp = -i(vd_p)\nlet yn = -i(vd_n)\nwrdata {record_name(index, drive)} yp yn\n")
            steps.append("destroy all\n")
    return (
        "* output admittance\n" + header + cells + bench.DUT + "\n" + "vsupply vdd 0 {vdd}\n"
        + "vtx txsrc 0 0\nrtx txsrc tap 50\n"
        + "* outputs at vdd, current into each pin is -i(vd_*)\n"
        + "vd_p outp vdd dc 0 ac 0\nvd_n outn vdd dc 0 ac 0\n"
        + bench.code_sources() + bench.SOLVER + ".control\n" + "".join(steps) + ".endc\n.end\n"
    )


def read_column_pair(path):
    """Frequency and the two pin currents of one drive's record."""
    frequency, yp_re, yp_im, frequency_n, yn_re, yn_im = named_record(path, COLUMNS, StabilityError)
    if not np.array_equal(frequency, frequency_n):
        raise StabilityError(f"{path}: the two frequency columns differ")
    values = np.column_stack([frequency, yp_re, yp_im, yn_re, yn_im])
    if not np.all(np.isfinite(values)):
        raise StabilityError(f"{path}: a value is not finite")
    return frequency, yp_re + 1j * yp_im, yn_re + 1j * yn_im


def read_admittance(path_p, path_n):
    """Frequency and Y (points x 2 x 2) from the records of the outp and the outn drive."""
    frequency, y_pp, y_np = read_column_pair(path_p)
    frequency_n, y_pn, y_nn = read_column_pair(path_n)
    if not np.array_equal(frequency, frequency_n):
        raise StabilityError(f"{path_p} and {path_n} hold different frequencies")
    check_sweep(frequency, path_p)
    matrix = np.empty((frequency.size, 2, 2), dtype=complex)
    matrix[:, 0, 0], matrix[:, 1, 0] = y_pp, y_np
    matrix[:, 0, 1], matrix[:, 1, 1] = y_pn, y_nn
    return frequency, matrix


def check_sweep(frequency, source):
    if np.any(np.diff(frequency) <= 0):
        raise StabilityError(f"{source}: the frequencies do not rise")
    if frequency[0] > START * 1.001 or frequency[-1] < STOP * 0.999:
        raise StabilityError(
            f"{source}: the sweep covers {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, not {START:g} to {STOP:g}"
        )
    decades = math.log10(frequency[-1] / frequency[0])
    if frequency.size - 1 < math.floor(POINTS_PER_DECADE * decades + 1e-6):
        raise StabilityError(f"{source}: {frequency.size} points over {decades:.2f} decades is too coarse")


def read_states(workdir, wanted):
    """{label: (frequency, Y)} for every wanted state; a missing or garbled record fails."""
    workdir = Path(workdir)
    found = {}
    for index, (name, *_) in enumerate(wanted):
        paths = [workdir / record_name(index, drive) for drive in DRIVES]
        found[name] = read_admittance(*paths)
    return found


def least_eigenvalue(matrix):
    """Least eigenvalue of (Y + Y^H) / 2 at every point of a stack of 2 x 2 matrices.

    It is the least power that the pins take in per volt squared over every drive, so a
    negative value means that some passive load can make the outputs oscillate, even when
    the common and the differential mode alone look lossy.
    """
    matrix = np.asarray(matrix, dtype=complex)
    hermitian = (matrix + np.conj(np.swapaxes(matrix, -1, -2))) / 2
    return np.linalg.eigvalsh(hermitian)[..., 0]


def worst(admittances):
    """(conductance, state, frequency) of the least eigenvalue over every state and frequency."""
    if not admittances:
        raise StabilityError("no state to judge")
    result = None
    for name, (frequency, matrix) in admittances.items():
        values = least_eigenvalue(matrix)
        index = int(np.argmin(values))
        if result is None or values[index] < result[0]:
            result = (float(values[index]), name, float(frequency[index]))
    return result


def common_mode(matrix):
    """Sum of the four entries: the current into both pins for 1 V on both."""
    return np.asarray(matrix)[..., 0, 0] + matrix[..., 0, 1] + matrix[..., 1, 0] + matrix[..., 1, 1]


def load_elements(text):
    """Common-mode inductance of the tank (both inductors in parallel) and the load's capacitance to ground."""
    inductors = []
    for name in ("ltank_p", "ltank_n"):
        match = re.search(rf"^{name}\s+\S+\s+\S+\s+(\S+)\s*$", text, re.M | re.I)
        if not match:
            raise StabilityError(f"the bench load has no {name}")
        inductors.append(float(match.group(1)))
    if not all(value > 0 for value in inductors):
        raise StabilityError("the tank inductors must be positive")
    grounded = 0.0
    for line in text.splitlines():
        fields = line.split()
        if len(fields) < 4 or not fields[0].lower().startswith("c"):
            continue
        nodes = {fields[1].lower(), fields[2].lower()}
        if nodes & GROUND_NODES and nodes & OUTPUT_NODES:
            grounded += float(fields[3])
    return inductors[0] * inductors[1] / (inductors[0] + inductors[1]), grounded


def resonance(frequency, matrix, inductance, grounded, rounds=ROUNDS):
    """Common-mode resonance of the load with the canceller, and the canceller's conductance there.

    f = 1 / (2 pi sqrt(L C)), with L the tank inductors in parallel and C the load's
    capacitance to ground plus the canceller's common-mode capacitance Im(sum Y) / omega.
    That capacitance is read at the resonance itself, so we repeat from 2.44 GHz a fixed
    number of rounds.
    """
    total = common_mode(matrix)
    guess = 2.44e9
    for _ in range(rounds):
        omega = 2 * math.pi * guess
        farads = np.interp(guess, frequency, total.imag) / omega + grounded
        if not farads > 0:
            raise StabilityError(f"the common-mode capacitance at {guess:.4g} Hz is {farads:.3g} F, not positive")
        guess = 1 / (2 * math.pi * math.sqrt(inductance * farads))
        if not frequency[0] <= guess <= frequency[-1]:
            raise StabilityError(f"the common-mode resonance {guess:.4g} Hz lies outside the sweep")
    return guess, float(np.interp(guess, frequency, total.real)), farads


def figures(admittances, inductance, grounded):
    conductance, state, frequency = worst(admittances)
    full = label(FULL, FULL)
    if full not in admittances:
        raise StabilityError(f"no state {full} for the common-mode resonance")
    resonant, common, farads = resonance(*admittances[full], inductance, grounded)
    return {
        "g_min_us": conductance * 1e6,
        "g_min_state": state,
        "g_min_ghz": frequency * 1e-9,
        "f_cm_res_ghz": resonant * 1e-9,
        "c_cm_ff": farads * 1e15,
        "g_cm_res_us": common * 1e6,
    }


def measure(workdir):
    header, cells = bench.cells_and_header()
    vdd = bench.vdd_value(header)
    wanted = states()
    spice.run(admittance_deck(header, cells, vdd, wanted), workdir, "admittance")
    admittances = read_states(workdir, wanted)
    for name, (frequency, matrix) in admittances.items():
        values = least_eigenvalue(matrix)
        index = int(np.argmin(values))
        print(f"stability: {name} least {values[index] * 1e6:.4g} uS at {frequency[index] * 1e-9:.4g} GHz", file=sys.stderr)
    inductance, grounded = load_elements(fixture.read())
    return figures(admittances, inductance, grounded)


def main(argv=None):
    return bench.command("stability", __doc__, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
