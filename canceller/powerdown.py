"""Supply current with en low and the wake-up times, from the record of bench/powerdown.spice."""

import os
import sys
from pathlib import Path

import numpy as np

from .measure import named_record
from .startup import LINES, NotReady, StartupError, ready_time

RECORD = "powerdown.txt"
COLUMNS = ("time", "v(vdd)", "isupply", "v(en)") + LINES

# en is decided high or low 20 % of the supply away from half of it, where its edges are timed
EN_MARGIN = 0.2
# on during the ramp, off, on, then the short pulse low
EDGES = ("rise", "fall", "rise", "fall", "rise")
PULSE = 200e-9
PULSE_TOLERANCE = 0.1

# the lines are down this long after en falls, and the mean takes at least the next 1 us
OFF_SETTLE = 3e-6
OFF_SPAN = 1e-6

# an on interval outlasts the filter-bypass timer, up to 6.5 us after a wake-up, and the 2 us hold
ON_SPAN = 9e-6


class PowerdownError(StartupError):
    pass


def en_edges(time, supply, en, supply_final):
    """The edges of en as (kind, time, before, after).

    `time` is where en crosses half the supply, `before` the last sample decided in the old
    state and `after` the first decided in the new one.
    """
    offset = np.asarray(en, dtype=float) - 0.5 * np.asarray(supply, dtype=float)
    decided = np.flatnonzero(np.abs(offset) > EN_MARGIN * supply_final)
    high = offset[decided] > 0
    edges = []
    for k in np.flatnonzero(high[1:] != high[:-1]):
        before, after = int(decided[k]), int(decided[k + 1])
        span = offset[before:after + 1] > 0
        index = before + int(np.flatnonzero(span[:-1] != span[1:])[-1])
        edges.append(("rise" if high[k + 1] else "fall", _cross(time, offset, index), before, after))
    return edges


def _cross(time, values, index):
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return float(t0 - v0 * (t1 - t0) / (v1 - v0))


def mean_current(time, current, start, stop):
    """Time-weighted mean of the current over the samples from `start` to `stop`."""
    # The trapezoidal integrator rings on the supply current from step to step, by a few uA
    # against a mean of tens of nA. Whole steps average it out, so the window is not
    # interpolated at its ends.
    inside = (time >= start) & (time <= stop)
    window_time = time[inside]
    window_current = current[inside]
    if window_time.size < 2 or window_time[-1] - window_time[0] < OFF_SPAN:
        raise PowerdownError(
            f"en is low for less than {OFF_SPAN * 1e6:.3g} us after the lines are pulled down "
            f"({start * 1e6:.4g} to {stop * 1e6:.4g} us)"
        )
    area = np.sum((window_current[1:] + window_current[:-1]) * np.diff(window_time)) / 2
    return float(area / (window_time[-1] - window_time[0]))


def wake_time(time, supply, lines, supply_final, start, first, last):
    """Ready time in us from `start`, over the samples `first` to `last`."""
    if time[last] - start < ON_SPAN:
        raise PowerdownError(
            f"the record ends {(time[last] - start) * 1e6:.3g} us after en rises at "
            f"{start * 1e6:.4g} us, short of {ON_SPAN * 1e6:.3g} us"
        )
    part = slice(first, last + 1)
    segment = {name: values[part] for name, values in lines.items()}
    return ready_time(time[part], supply[part], segment, supply_final, start=start)


def measure(time, supply, current, en, lines):
    """The figures, and a note for each power-on or wake-up that never got ready.

    A power-on or wake-up whose lines never come up or never settle gets the time its record
    waited, a lower bound that fails the limit.
    """
    # record checks
    for name, values in [("time", time), ("supply", supply), ("isupply", current), ("en", en)] + list(
        lines.items()
    ):
        if not np.all(np.isfinite(values)):
            raise PowerdownError(f"the {name} record holds NaN or infinite samples")
    if np.any(np.diff(time) <= 0):
        raise PowerdownError("time does not run forwards in the record")
    supply_final = float(supply[-1])
    if not supply_final > 0:
        raise PowerdownError(f"the supply ends at {supply_final:g} V")

    # en sequence
    edges = en_edges(time, supply, en, supply_final)
    kinds = tuple(edge[0] for edge in edges)
    if kinds != EDGES:
        raise PowerdownError(f"en should {', '.join(EDGES)}, and it does {', '.join(kinds) or 'nothing'}")
    (_, on, _, _), (_, off, off_before, _), (_, wake, wake_before, _), pulse, pulse_end = edges
    width = pulse_end[1] - pulse[1]
    if abs(width - PULSE) > PULSE_TOLERANCE * PULSE:
        raise PowerdownError(f"en is low for {width * 1e9:.4g} ns in the pulse, not {PULSE * 1e9:.4g} ns")

    # power-on from the ramp
    if time[off_before] - on < ON_SPAN:
        raise PowerdownError(
            f"en falls {(time[off_before] - on) * 1e6:.3g} us after it rises in the ramp, "
            f"short of {ON_SPAN * 1e6:.3g} us"
        )
    part = slice(0, off_before + 1)
    ramp = {name: values[part] for name, values in lines.items()}
    notes = []
    try:
        ramp_ready = ready_time(time[part], supply[part], ramp, supply_final)
    except NotReady as error:
        notes.append(f"ramp_ready_us: {error}; at least {error.bound_us:.4g} us")
        ramp_ready = error.bound_us
    except StartupError as error:
        raise PowerdownError(f"power-on: {error}") from None

    figures = {"off_ua": mean_current(time, current, off + OFF_SETTLE, time[wake_before]) * 1e6}

    # wake-ups
    for name, start, first, last in [
        ("wake_us", wake, wake_before, pulse[2]),
        ("pulse_wake_us", pulse_end[1], pulse_end[2], time.size - 1),
    ]:
        try:
            figures[name] = wake_time(time, supply, lines, supply_final, start, first, last)
        except NotReady as error:
            notes.append(f"{name}: {error}; at least {error.bound_us:.4g} us")
            figures[name] = error.bound_us
        except StartupError as error:
            raise PowerdownError(f"{name}: {error}") from None
    figures["ramp_ready_us"] = ramp_ready
    return figures, notes


def read_record(path):
    """The columns of the wrdata file, in COLUMNS order."""
    return named_record(path, COLUMNS, PowerdownError)


def run_powerdown(path):
    time, supply, current, en, *lines = read_record(path)
    try:
        return measure(time, supply, current, en, dict(zip(LINES, lines)))
    except StartupError as error:
        raise PowerdownError(f"{path}: {error}") from None


def main(folder=None):
    """Print the off current and the three wake-up times."""
    folder = folder or os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures, notes = run_powerdown(Path(folder) / RECORD)
    except StartupError as error:
        print(f"powerdown: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"powerdown: {note}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
