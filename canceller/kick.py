"""Ringing of the outputs on the bench load after a current kick into outp, at two weight states."""

import math
import sys
from functools import partial
from pathlib import Path

import numpy as np

from . import bench, fixture, spice
from .measure import MeasurementError, named_record

# (I code, Q code) of each run, by name
STATES = {"i+63_q+63": (63, 63), "i+28_q+29": (28, 29)}

# The transient starts from an operating point, so the outputs are steady from t = 0. The
# kick still waits 1 ns, and that stretch of the record is checked for any movement.
KICK = 1e-9
# 10 fC, a few millivolts on the outputs
CURRENT = 200e-6
WIDTH = 50e-12
EDGE = 5e-12
RECORD = 10e-9
STEP = 5e-12
RELTOL = "1e-5"

EARLY = (0.0, 2e-9)
LATE = (8e-9, 10e-9)

# the outputs before the kick must move less than this share of the kick's first swing
STEADY = 0.01

# ringing is looked for in this band, which holds the tank (2.44 GHz) and the common-mode resonance
BAND = (0.5e9, 20e9)
# the envelope fit stops where a mode has fallen to this share of its largest cycle
FLOOR = 1e-3
FIT_CYCLES = 3

COLUMNS = ("time", "vp", "time", "vn")
MODES = ("cm", "dm")


class KickError(MeasurementError):
    pass


def kick_source():
    # the pulse is 50 ps wide at half height
    flat = WIDTH - EDGE
    return f"ikick vdd outp dc 0 pulse(0 {CURRENT:g} {KICK:g} {EDGE:g} {EDGE:g} {flat:g} 1)\n"


def kick_deck(header, cells, i_code, q_code, step=STEP, reltol=RELTOL):
    stop = KICK + RECORD
    return (
        f"* kick at i {i_code:+d} q {q_code:+d}\n" + header + cells + bench.DUT + "\n"
        + "vsupply vdd 0 {vdd}\nvtx txsrc 0 0\nrtx txsrc tap 50\n"
        + fixture.read() + "\n"
        + bench.code_sources(i_code, q_code) + kick_source()
        + f".options reltol={reltol}\n" + bench.SOLVER + f".tran {step:g} {stop:g} 0 {step:g}\n"
        + ".save v(outp) v(outn)\n.control\nset wr_vecnames\nrun\n"
        + "let vp = v(outp)\nlet vn = v(outn)\nwrdata kick.txt vp vn\n.endc\n.end\n"
    )


def run_state(header, cells, workdir, name, i_code, q_code, step=STEP, reltol=RELTOL):
    workdir = Path(workdir) / name
    spice.run(kick_deck(header, cells, i_code, q_code, step, reltol), workdir, "kick")
    return read_record(workdir / "kick.txt")


def read_record(path):
    """Time, v(outp) and v(outn) of one run."""
    time, vp, time_n, vn = named_record(path, COLUMNS, KickError)
    if not np.array_equal(time, time_n):
        raise KickError(f"{path}: the two time columns differ")
    return time, vp, vn


def modes(vp, vn):
    """Common mode (vp + vn) / 2 and differential mode vp - vn."""
    vp, vn = np.asarray(vp, dtype=float), np.asarray(vn, dtype=float)
    return {"cm": (vp + vn) / 2, "dm": vp - vn}


def check_record(time, *signals, kick=KICK, record=RECORD):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2 or np.any(np.diff(time) <= 0):
        raise KickError("the record's time is not a rising series")
    if time[0] > 0 or time[-1] < (kick + record) * (1 - 1e-9):
        raise KickError(f"the record spans {time[0] * 1e9:.4g} to {time[-1] * 1e9:.4g} ns, short of the kick's {record * 1e9:g} ns")
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        if signal.shape != time.shape or not np.all(np.isfinite(signal)):
            raise KickError("a waveform is missing, short or not finite")


def swing(time, signal, start, stop):
    """Peak-to-peak of a signal over start <= t <= stop, from at least three samples."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise KickError(f"fewer than three samples from {start * 1e9:.4g} to {stop * 1e9:.4g} ns")
    values = signal[inside]
    return float(values.max() - values.min())


def ring_frequency(time, signal, kick=KICK, record=RECORD, band=BAND):
    """Strongest frequency of the ringing within the band, from a uniformly resampled record."""
    count = int(round(record / np.median(np.diff(time))))
    grid = kick + np.arange(count) * record / count
    values = np.interp(grid, time, signal)
    values = (values - values.mean()) * np.hanning(count)
    spectrum = np.abs(np.fft.rfft(values, 8 * count))
    frequencies = np.fft.rfftfreq(8 * count, record / count)
    inside = (frequencies >= band[0]) & (frequencies <= band[1])
    if not np.any(inside):
        raise KickError("the record's step is too coarse for the ringing band")
    return float(frequencies[inside][np.argmax(spectrum[inside])])


def envelope(time, signal, period, kick=KICK, record=RECORD):
    """Centre time and peak-to-peak of each whole cycle window after the kick."""
    count = int(record // period)
    if count < FIT_CYCLES + 1:
        raise KickError(f"a {period * 1e9:.3g} ns cycle leaves fewer than {FIT_CYCLES + 1} windows")
    centres, swings = [], []
    for index in range(count):
        start = kick + index * period
        centres.append(start + period / 2)
        swings.append(swing(time, signal, start, start + period))
    return np.array(centres), np.array(swings)


def decay_rate(time, signal, kick=KICK, record=RECORD):
    """Slope of the log of the envelope against time (1/s) and the ringing frequency.

    The first window holds the kick itself and is left out. The fit ends where the envelope
    falls below FLOOR of its largest cycle, to keep the numerical floor out of it, but spans
    at least FIT_CYCLES windows.
    """
    frequency = ring_frequency(time, signal, kick, record)
    centres, swings = envelope(time, signal, 1 / frequency, kick, record)
    centres, swings = centres[1:], swings[1:]
    below = np.flatnonzero(swings < FLOOR * swings.max())
    end = max(int(below[0]) if below.size else swings.size, FIT_CYCLES)
    if np.any(swings[:end] <= 0):
        raise KickError("a cycle window after the kick does not move")
    slope = np.polyfit(centres[:end], np.log(swings[:end]), 1)[0]
    return float(slope), frequency


def decay_time(slope):
    """Decay time from a fitted slope; a growing or flat envelope gives a negative or -inf time."""
    if slope == 0:
        return -math.inf
    return -1 / slope


def state_figures(time, vp, vn, kick=KICK, record=RECORD):
    """Ring ratio, envelope slope and frequency of each mode of one run."""
    check_record(time, vp, vn, kick=kick, record=record)
    time = np.asarray(time, dtype=float)
    result = {}
    for mode, signal in modes(vp, vn).items():
        early = swing(time, signal, kick + EARLY[0], kick + EARLY[1])
        if not early > 0:
            raise KickError(f"the {mode} mode does not move after the kick")
        before = swing(time, signal, 0.0, kick)
        if before > STEADY * early:
            raise KickError(
                f"the {mode} mode moves {before:.3g} V before the kick, against {early:.3g} V after it"
            )
        late = swing(time, signal, kick + LATE[0], kick + LATE[1])
        slope, frequency = decay_rate(time, signal, kick, record)
        result[mode] = {"ratio": late / early, "slope": slope, "frequency": frequency}
    return result


def figures(per_state):
    """The worst ring ratio over modes and states, and each mode's slowest decay."""
    if not per_state:
        raise KickError("no run to judge")
    for name, values in per_state.items():
        missing = [mode for mode in MODES if mode not in values]
        if missing:
            raise KickError(f"run {name} has no {' or '.join(missing)} mode")
    ratio, state, mode = max((values[mode]["ratio"], name, mode) for name, values in per_state.items() for mode in MODES)
    result = {"ring_ratio": ratio, "ring_state": state, "ring_mode": mode}
    for mode in MODES:
        slope, name = max((values[mode]["slope"], name) for name, values in per_state.items())
        result[f"tau_{mode}_ns"] = decay_time(slope) * 1e9
        result[f"tau_{mode}_state"] = name
        result[f"f_{mode}_ghz"] = per_state[name][mode]["frequency"] * 1e-9
    return result


def measure(workdir, step=STEP, reltol=RELTOL):
    header, cells = bench.cells_and_header()
    jobs = {
        name: partial(run_state, header, cells, workdir, name, *codes, step, reltol)
        for name, codes in STATES.items()
    }
    records = bench.run_all(jobs)
    per_state = {name: state_figures(*record) for name, record in records.items()}
    for name, values in per_state.items():
        for mode, figure in values.items():
            print(
                f"kick: {name} {mode} ratio {figure['ratio']:.4g}, {figure['frequency'] * 1e-9:.4g} GHz, "
                f"tau {decay_time(figure['slope']) * 1e9:.4g} ns",
                file=sys.stderr,
            )
    return figures(per_state)


def options(parser):
    # a tighter step or tolerance, to check that the figures do not depend on them
    parser.add_argument("--step", type=float, default=STEP)
    parser.add_argument("--reltol", default=RELTOL)


def main(argv=None):
    return bench.command("kick", __doc__, measure, argv, options)


if __name__ == "__main__":
    sys.exit(main())
