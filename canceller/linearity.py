"""Full scale and compression of the canceller current, both signs of each axis, and the fine range."""

import cmath
import math
import sys
from functools import partial
from pathlib import Path

from . import bench, spice
from .measure import FREQUENCY, MeasurementError, db, tap_peak_volts

CASES = {"i_pos": (63, 0), "i_neg": (-63, 0), "q_pos": (0, 63), "q_neg": (0, -63), "both": (63, 63)}
LEVELS_DBM = {"m30": -30.0, "p0": 0.0}

# -30 dBm puts about 1.5 mV on the lower-pair gates, so its currents come from one AC session
# scaled to that level, where a transient per case would cost a minute each on the extracted
# core. Compression then reads about 0.015 dB higher than against a -30 dBm transient,
# because the 0 dBm transient's discretisation is no longer divided out.
SMALL_LEVEL = "m30"

# fine range: each axis at +63 with fine high, 0 dBm only
FINE_CASES = {"i_fine": (63, 0), "q_fine": (0, 63)}
FINE_LEVEL = "p0"


def canceller_current(header, cells, workdir, name, i_code, q_code, dbm, fine=0):
    """Fundamental of i(vsense_p) - i(vsense_n), outputs held at vdd, no leakage path."""
    deck = (
        f"* linearity {name}\n" + header + cells + bench.DUT + "\n" + "vsupply vdd 0 {vdd}\n"
        + bench.tx_source(dbm) + bench.HELD_OUTPUTS + bench.code_sources(i_code, q_code, fine=fine)
        + bench.transient_lines("1e-5")
        + ".control\nrun\nlet current = i(vsense_p) - i(vsense_n)\nlinearize current\n"
        + f"wrdata {name}.txt current\n.endc\n.end\n"
    )
    spice.run(deck, workdir, name)
    return bench.read_fundamental(Path(workdir) / f"{name}.txt")


def small_signal_currents(header, cells, workdir, dbm):
    """Canceller current of every case at a small tap level, from AC at 2.44 GHz.

    The AC source of 1 V stands for the open-circuit peak, so each phasor is scaled by the
    level's peak voltage. Its phase reference differs from the transient's by the same angle
    in every case, and only magnitudes and ratios within one level are used.
    """
    vdd = bench.vdd_value(header)
    steps = []
    for case, codes in CASES.items():
        steps.append(bench.code_steps(*codes, vdd) + f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}\n")
        steps.append(bench.echo_complex(case, "i(vsense_p) - i(vsense_n)") + "destroy all\n")
    deck = (
        "* linearity small signal\n" + header + cells + bench.DUT + "\n" + "vsupply vdd 0 {vdd}\n"
        + bench.tx_source(ac=True) + bench.HELD_OUTPUTS + bench.code_sources() + bench.SOLVER
        + ".control\n" + "".join(steps) + ".endc\n.end\n"
    )
    log = spice.run(deck, workdir, "small_signal")
    values = bench.parse_complex(log, list(CASES))
    return {case: value * tap_peak_volts(dbm) for case, value in values.items()}


def sign_reversal_deg(positive, negative):
    """How far the negative weight's phase lies from the positive one's plus 180 degrees."""
    difference = math.degrees(cmath.phase(complex(negative) / complex(positive)))
    return abs(180.0 - abs(difference))


def axis_full_scale(positive, negative):
    """The weaker of the positive weight and the part of the negative one opposite to it.

    A sign bit that kills the negative weight, or turns it away from 180 degrees, shrinks
    this figure, so a dead sign fails full scale instead of hiding behind a good positive code.
    """
    positive, negative = complex(positive), complex(negative)
    opposite = -(negative * positive.conjugate()).real / abs(positive)
    return min(abs(positive), max(opposite, 0.0))


def figures(currents):
    """Full scale (weaker axis and each axis), compression and sign error from fundamentals keyed by (case, level)."""
    expected = {(case, level) for case in CASES for level in LEVELS_DBM}
    missing = expected - set(currents)
    if missing:
        raise MeasurementError(f"missing runs: {', '.join(sorted(f'{c}@{l}' for c, l in missing))}")
    for key, value in currents.items():
        if not cmath.isfinite(complex(value)) or value == 0:
            raise MeasurementError(f"run {key} has no usable fundamental ({value})")

    axes = {
        axis: axis_full_scale(currents[f"{axis}_pos", "p0"], currents[f"{axis}_neg", "p0"]) for axis in ("i", "q")
    }
    sign_error = max(
        sign_reversal_deg(currents[f"{axis}_pos", level], currents[f"{axis}_neg", level])
        for axis in ("i", "q")
        for level in LEVELS_DBM
    )
    scale = tap_peak_volts(LEVELS_DBM["m30"]) / tap_peak_volts(LEVELS_DBM["p0"])
    compression = max(
        abs(db(abs(currents[case, "p0"]) * scale / abs(currents[case, "m30"]))) for case in CASES
    )
    return {
        "full_scale_ma": min(axes.values()) * 1e3,
        "full_scale_i_ma": axes["i"] * 1e3,
        "full_scale_q_ma": axes["q"] * 1e3,
        "compression_db": compression,
        "sign_error_deg": sign_error,
    }


def fine_figures(currents):
    """Full scale with fine high (weaker axis and each axis) and its ratio to the coarse range.

    Each axis also gets its own ratio, because a fine input dead in one DAC leaves the other
    axis the weaker one in the fine range and the weaker-axis ratio looks good.

    We take the ratio on the axis that is weaker in the fine range, against that same
    axis's coarse +63 current. Within one axis the I/Q split and the cell's gain cancel,
    and they differ between the axes, so the ratio shows the DAC's division alone. The
    coarse figure is the +63 code's current, not the sign-checked axis full scale,
    because the fine range is only run at +63.
    """
    keys = [(f"{axis}_{kind}", FINE_LEVEL) for axis in bench.AXES for kind in ("pos", "fine")]
    missing = [key for key in keys if key not in currents]
    if missing:
        raise MeasurementError(f"missing runs: {', '.join(f'{c}@{l}' for c, l in missing)}")
    for key in keys:
        value = complex(currents[key])
        if not cmath.isfinite(value) or value == 0:
            raise MeasurementError(f"run {key} has no usable fundamental ({value})")

    fine = {axis: abs(currents[f"{axis}_fine", FINE_LEVEL]) for axis in bench.AXES}
    coarse = {axis: abs(currents[f"{axis}_pos", FINE_LEVEL]) for axis in bench.AXES}
    weaker = min(bench.AXES, key=lambda axis: fine[axis])
    return {
        "full_scale_fine_ma": fine[weaker] * 1e3,
        "full_scale_fine_i_ma": fine["i"] * 1e3,
        "full_scale_fine_q_ma": fine["q"] * 1e3,
        "fine_ratio": fine[weaker] / coarse[weaker],
        "fine_ratio_i": fine["i"] / coarse["i"],
        "fine_ratio_q": fine["q"] / coarse["q"],
    }


def measure(workdir):
    header, cells = bench.cells_and_header()
    jobs = {
        (case, level): partial(canceller_current, header, cells, workdir, f"{case}_{level}", *codes, dbm)
        for case, codes in CASES.items()
        for level, dbm in LEVELS_DBM.items()
        if level != SMALL_LEVEL
    }
    jobs[SMALL_LEVEL] = partial(small_signal_currents, header, cells, workdir, LEVELS_DBM[SMALL_LEVEL])
    for case, codes in FINE_CASES.items():
        name = f"{case}_{FINE_LEVEL}"
        jobs[case, FINE_LEVEL] = partial(
            canceller_current, header, cells, workdir, name, *codes, LEVELS_DBM[FINE_LEVEL], fine=1
        )
    currents = bench.run_all(jobs)
    for case, value in currents.pop(SMALL_LEVEL).items():
        currents[case, SMALL_LEVEL] = value
    return {**figures(currents), **fine_figures(currents)}


def main(argv=None):
    return bench.command("linearity", __doc__, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
