"""Weight settling and cross-talk after code and fine steps, judged against operating points.

One transient runs the step set with 1 ns edges through 1 kohm, with the TX idle and the
outputs held at vdd, and records both DAC output currents through sense sources spliced into
the top netlist. The final value
of every segment comes from an operating point of its pins, so that a slow tail cannot hide
in a late window of the record.
"""

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import bench, spice
from .measure import MeasurementError, named_record

# a judged step gets a segment that outlasts the 1 us limit, a step that only sets up the next one less
JUDGED = 1.5e-6
SETUP = 0.5e-6
EDGE = 1e-9
MAX_STEP = 20e-9
BAND_LSB = 0.5
FULL = 63

# (I code, Q code, fine) of each segment, and what the edge into it steps
SEQUENCE = (
    ((0, 32, 0), ()),
    ((63, 32, 0), ("i",)),
    ((0, 32, 0), ("i",)),
    ((31, 32, 0), ()),
    ((32, 32, 0), ("i",)),
    ((31, 32, 0), ("i",)),
    ((32, 31, 0), ()),
    ((32, 32, 0), ("q",)),
    ((32, 31, 0), ("q",)),
    ((32, 0, 0), ()),
    ((32, 63, 0), ("q",)),
    ((32, 0, 0), ("q",)),
    ((40, 40, 0), ()),
    ((40, 40, 1), ("i", "q")),
    ((40, 40, 0), ("i", "q")),
)

# operating points for the LSB of each range, besides the segments' own
LSB_STATES = {0: ((0, 0, 0), (FULL, FULL, 0)), 1: ((0, 0, 1), (FULL, FULL, 1))}

SENSES = {"i_dac": ("i_dac_core", "vsense_i_dac"), "q_dac": ("q_dac_core", "vsense_q_dac")}
COLUMNS = ("time", "i_current", "time", "q_current")


class SettlingError(MeasurementError):
    pass


@dataclass(frozen=True)
class Step:
    edge: float
    before: tuple
    after: tuple
    axes: tuple
    settle: float
    settled: bool
    cross: float


def states():
    """Every pin state that needs an operating point, in a fixed order."""
    found = []
    for state, _ in SEQUENCE:
        if state not in found:
            found.append(state)
    for pair in LSB_STATES.values():
        for state in pair:
            if state not in found:
                found.append(state)
    return found


def edges(sequence, judged=JUDGED, setup=SETUP):
    """Start time of every segment and the end of the last one."""
    times = [0.0]
    for _, axes in sequence:
        times.append(times[-1] + (judged if axes else setup))
    return times


def pin_waves(sequence, vdd, judged=JUDGED, setup=SETUP, edge=EDGE):
    """PWL sources and 1 kohm resistors for every code and mode pin over the sequence."""
    starts = edges(sequence, judged, setup)
    levels = {}
    for state, _ in sequence:
        i_code, q_code, fine = state
        pins = {}
        for axis, code in zip(bench.AXES, (i_code, q_code)):
            for pin, level in bench.pin_levels(code).items():
                pins[f"{axis}_{pin}"] = level
        pins["fine"] = fine
        pins["en"] = 1
        for pin, level in pins.items():
            levels.setdefault(pin, []).append(level)

    lines = []
    for pin, values in levels.items():
        points = [(0.0, values[0])]
        for index in range(1, len(values)):
            if values[index] != values[index - 1]:
                start = starts[index]
                points += [(start, values[index - 1]), (start + edge, values[index])]
        wave = " ".join(f"{time:.6g} {level * vdd:g}" for time, level in points)
        lines.append(f"vw_{pin} w_{pin} 0 pwl({wave})")
        lines.append(f"rw_{pin} w_{pin} {pin} 1k")
    return "\n".join(lines) + "\n"


def deck_head(title, header, cells):
    return (
        f"* settling: {title}\n" + header + bench.splice_core_senses(cells, SENSES) + bench.DUT + "\n"
        + "vsupply vdd 0 {vdd}\nvtx txsrc 0 0\nrtx txsrc tap 50\n" + bench.HELD_OUTPUTS
    )


def operating_points(header, cells, workdir, vdd):
    """DAC currents at every state, from one ngspice session of operating points."""
    lines = []
    for index, (i_code, q_code, fine) in enumerate(states()):
        lines.append(bench.code_steps(i_code, q_code, vdd) + bench.mode_steps(vdd, fine=fine) + "op\n")
        lines.append(
            f'echo "state {index} $&@v.xdut.vsense_i_dac[i] $&@v.xdut.vsense_q_dac[i]"\ndestroy all\n'
        )
    deck = (
        deck_head("operating points", header, cells) + bench.code_sources() + bench.SOLVER
        + ".control\n" + "".join(lines) + ".endc\n.end\n"
    )
    log = spice.run(deck, workdir, "points")
    return parse_points(log, states())


def parse_points(log, wanted):
    """{state: (I current, Q current)} from the echoed lines; a missing or doubled state fails."""
    found = {}
    for index_text, i_text, q_text in re.findall(r"^state (\d+) (\S+) (\S+)$", log, re.M):
        index = int(index_text)
        if index >= len(wanted):
            raise SettlingError(f"operating point {index} was never asked for")
        if index in found:
            raise SettlingError(f"operating point {index} appears twice")
        values = (float(i_text), float(q_text))
        if not all(math.isfinite(value) for value in values):
            raise SettlingError(f"operating point {index} is not finite")
        found[index] = values
    missing = [index for index in range(len(wanted)) if index not in found]
    if missing:
        raise SettlingError(f"no operating point for states {missing}")
    return {wanted[index]: found[index] for index in range(len(wanted))}


def record(header, cells, workdir, vdd):
    """Time and both DAC currents over the whole sequence."""
    stop = edges(SEQUENCE)[-1]
    deck = (
        deck_head("step sequence", header, cells) + pin_waves(SEQUENCE, vdd)
        + ".options reltol=1e-4\n" + bench.SOLVER + f".tran {MAX_STEP:g} {stop:.6g} 0 {MAX_STEP:g}\n"
        + ".control\nset wr_vecnames\nsave v.xdut.vsense_i_dac#branch v.xdut.vsense_q_dac#branch\nrun\n"
        + "let i_current = v.xdut.vsense_i_dac#branch\nlet q_current = v.xdut.vsense_q_dac#branch\n"
        + "wrdata steps.txt i_current q_current\n.endc\n.end\n"
    )
    spice.run(deck, workdir, "steps")
    return read_record(Path(workdir) / "steps.txt")


def read_record(path):
    """Time, I current and Q current of a wrdata record with vector names."""
    time, i_current, time_q, q_current = named_record(path, COLUMNS, SettlingError)
    if not np.array_equal(time, time_q):
        raise SettlingError(f"{path}: the two time columns differ")
    return time, {"i": i_current, "q": q_current}


def lsb_of(points):
    """LSB of each axis in each range, from the full-scale and zero operating points."""
    lsbs = {}
    for fine, (low, high) in LSB_STATES.items():
        for slot, axis in enumerate(bench.AXES):
            size = (points[high][slot] - points[low][slot]) / FULL
            if not size > 0:
                raise SettlingError(f"the {axis.upper()} current does not rise with code (fine {fine})")
            lsbs[(axis, fine)] = size
    return lsbs


def judge(time, currents, sequence, points, lsbs, judged=JUDGED, setup=SETUP, band=BAND_LSB):
    """Settling and cross-talk of every judged step of a record."""
    starts = edges(sequence, judged, setup)
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2 or np.any(np.diff(time) < 0):
        raise SettlingError("the record's time is not a rising series")
    if time[-1] < starts[-1] * (1 - 1e-9):
        raise SettlingError(f"the record ends at {time[-1] * 1e6:.4g} us, before the last segment does")
    for axis in bench.AXES:
        values = np.asarray(currents.get(axis, ()), dtype=float)
        if values.shape != time.shape or not np.all(np.isfinite(values)):
            raise SettlingError(f"the {axis.upper()} current is missing, short or not finite")

    steps = []
    for index in range(1, len(sequence)):
        state, axes = sequence[index]
        if not axes:
            continue
        edge = starts[index]
        stop = starts[index + 1]
        inside = (time > edge) & (time <= stop)
        if np.count_nonzero(inside) < 3:
            raise SettlingError(f"fewer than three samples after the edge at {edge * 1e6:.4g} us")
        span = time[inside]
        slowest, every_settled, cross = 0.0, True, 0.0
        for slot, axis in enumerate(bench.AXES):
            values = np.asarray(currents[axis], dtype=float)[inside]
            error = np.abs(values - points[state][slot]) / lsbs[(axis, state[2])]
            if axis in axes:
                settle, settled = settle_time(span, error, band, edge)
                slowest = max(slowest, settle if settled else stop - edge)
                every_settled = every_settled and settled
            else:
                cross = max(cross, float(np.max(error)))
        steps.append(Step(edge, sequence[index - 1][0], state, axes, slowest, every_settled, cross))
    if not steps:
        raise SettlingError("the sequence holds no judged step")
    return steps


def settle_time(time, error, band, edge):
    """Time from the edge until the error last enters the band, and whether it is in at the end."""
    outside = np.flatnonzero(error > band)
    if outside.size == 0:
        return 0.0, True
    last = outside[-1]
    if last == error.size - 1:
        return float(time[-1] - edge), False
    ratio = (error[last] - band) / (error[last] - error[last + 1])
    return float(time[last] + ratio * (time[last + 1] - time[last]) - edge), True


def figures(steps):
    """settle_us and cross_lsb, the worst of the judged steps."""
    settle = max(step.settle for step in steps) * 1e6
    crosses = [step.cross for step in steps if len(step.axes) == 1]
    if not crosses:
        raise SettlingError("no single-axis step to judge cross-talk on")
    return {"settle_us": settle, "cross_lsb": max(crosses)}


def describe(step):
    axes = " and ".join(axis.upper() for axis in step.axes)
    text = f"{step.before} -> {step.after} at {step.edge * 1e6:.4g} us, {axes}: settles in {step.settle * 1e6:.4g} us"
    if not step.settled:
        text += " (still outside the band at the next edge)"
    if len(step.axes) == 1:
        text += f", other axis moves {step.cross:.3g} LSB"
    return text


def measure(workdir):
    header, cells = bench.cells_and_header()
    vdd = bench.vdd_value(header)
    results = bench.run_all({
        "points": lambda: operating_points(header, cells, Path(workdir) / "points", vdd),
        "record": lambda: record(header, cells, Path(workdir) / "record", vdd),
    })
    points = results["points"]
    time, currents = results["record"]
    lsbs = lsb_of(points)
    steps = judge(time, currents, SEQUENCE, points, lsbs)
    for step in steps:
        print(f"settling: {describe(step)}", file=sys.stderr)
    for (axis, fine), size in sorted(lsbs.items()):
        print(f"settling: {axis.upper()} LSB {size * 1e6:.4g} uA {'fine' if fine else 'coarse'}", file=sys.stderr)
    return figures(steps)


def main(argv=None):
    return bench.command("settling", __doc__, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
