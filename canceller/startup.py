"""Start-up and ready times of the bias reference from the transient records of bench/startup.spice."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from .measure import MeasurementError, named_record

# reference current at tt_27C_1v80
REFERENCE_TYPICAL = 12.8e-6
FLAT_SETTLE = 5e-6
RUNS = ("startup_ramp.txt", "startup_zero.txt")
LINES = ("v(xdut.vcm)", "v(xdut.vcasc)", "v(xdut.vbn_i)", "v(xdut.vbn_q)")
COLUMNS = ("time", "v(vdd)", "iref") + LINES

# bias lines within 1 % of the value at the end of the record
READY_BAND = 0.01
# the last 2 us must stay within a tenth of that band, or the record is too short
HOLD = 2e-6
# a line under 10 mV at the end was never biased
LINE_FLOOR = 0.01


class StartupError(MeasurementError):
    pass


class NotStarted(StartupError):
    """The reference never started; `bound_us` is how long the record waited for it."""

    def __init__(self, message, bound_us):
        super().__init__(message)
        self.bound_us = bound_us


class NotReady(StartupError):
    """A bias line never came up or never settled; `bound_us` is how long the record waited for it."""

    def __init__(self, message, bound_us):
        super().__init__(message)
        self.bound_us = bound_us


def startup_time(time, supply, current, supply_final, current_typical, flat_settle=FLAT_SETTLE):
    """Start-up time in us from 90 % of the supply to the last rise through 90 % of the settled current."""
    time = np.asarray(time, dtype=float)
    supply = np.asarray(supply, dtype=float)
    current = np.asarray(current, dtype=float)

    # record checks
    if time.ndim != 1 or supply.shape != time.shape or current.shape != time.shape:
        raise StartupError(
            f"time, supply and current differ in length ({time.size}, {supply.size}, {current.size})"
        )
    if time.size < 2:
        raise StartupError("the record has fewer than two samples")
    for name, values in (("time", time), ("supply", supply), ("current", current)):
        if not np.all(np.isfinite(values)):
            raise StartupError(f"the {name} record holds NaN or infinite samples")
    if np.any(np.diff(time) < 0):
        raise StartupError("time runs backwards in the record")
    if not (math.isfinite(supply_final) and supply_final > 0):
        raise StartupError(f"final supply {supply_final!r} is not a positive number")
    if not (math.isfinite(current_typical) and current_typical > 0):
        raise StartupError(f"typical reference current {current_typical!r} is not a positive number")

    # supply at 90 %
    supply_start = _first_rise(time, supply, 0.9 * supply_final)
    if supply_start is None:
        raise StartupError(f"the supply never reaches 90 % of {supply_final:g} V")

    # settled current after the flat-supply time
    outside = np.flatnonzero(np.abs(supply - supply_final) > 0.01 * supply_final)
    if outside.size == 0:
        flat_start = time[0]
    elif outside[-1] == time.size - 1:
        raise StartupError(f"the supply ends away from its final {supply_final:g} V")
    else:
        flat_start = time[outside[-1] + 1]
    settle_time = flat_start + flat_settle
    if settle_time > time[-1]:
        raise StartupError(
            f"the record ends {(time[-1] - flat_start) * 1e6:.3g} us after the supply is flat, "
            f"short of {flat_settle * 1e6:.3g} us"
        )
    settled = float(np.interp(settle_time, time, current))
    if settled < 0.1 * current_typical:
        raise NotStarted(
            f"the reference settles at {settled * 1e6:.4g} uA, under 10 % of the typical "
            f"{current_typical * 1e6:.4g} uA, so it did not start",
            (time[-1] - supply_start) * 1e6,
        )

    # last rise of the current through 90 %
    current_start = _last_rise(time, current, 0.9 * settled)
    return max(0.0, (current_start - supply_start) * 1e6)


def ready_time(time, supply, lines, supply_final, band=READY_BAND, hold=HOLD, start=None):
    """Time in us from 90 % of the supply until every line stays within `band` of its final value.

    `lines` maps a net name to its record. The final value is the last sample, and the last
    `hold` of the record must stay within a tenth of the band around it. With `start`, the
    time counts from there instead, and the supply must be at 90 % by then.
    """
    time = np.asarray(time, dtype=float)
    supply = np.asarray(supply, dtype=float)

    # record checks
    if time.ndim != 1 or supply.shape != time.shape:
        raise StartupError(f"time and supply differ in length ({time.size}, {supply.size})")
    if time.size < 2:
        raise StartupError("the record has fewer than two samples")
    if not lines:
        raise StartupError("no bias line to judge")
    for name, values in [("time", time), ("supply", supply)]:
        if not np.all(np.isfinite(values)):
            raise StartupError(f"the {name} record holds NaN or infinite samples")
    if np.any(np.diff(time) < 0):
        raise StartupError("time runs backwards in the record")
    if not (math.isfinite(supply_final) and supply_final > 0):
        raise StartupError(f"final supply {supply_final!r} is not a positive number")
    if abs(supply[-1] - supply_final) > 0.01 * supply_final:
        raise StartupError(f"the supply ends away from its final {supply_final:g} V")
    supply_start = _first_rise(time, supply, 0.9 * supply_final)
    if supply_start is None:
        raise StartupError(f"the supply never reaches 90 % of {supply_final:g} V")
    if start is not None:
        if not math.isfinite(start):
            raise StartupError(f"start time {start!r} is not a number")
        if supply_start > start:
            raise StartupError(
                f"the supply is under 90 % of {supply_final:g} V at the start, {start * 1e6:.4g} us"
            )
        supply_start = start
    if time[-1] - hold < supply_start:
        origin = "the supply rises" if start is None else "the start"
        raise StartupError(f"the record ends less than {hold * 1e6:.3g} us after {origin}")
    waited = (time[-1] - supply_start) * 1e6

    latest = supply_start
    for name, values in lines.items():
        values = np.asarray(values, dtype=float)
        if values.shape != time.shape:
            raise StartupError(f"{name} differs in length from time ({values.size}, {time.size})")
        if not np.all(np.isfinite(values)):
            raise StartupError(f"the {name} record holds NaN or infinite samples")
        final = float(values[-1])
        if abs(final) < LINE_FLOOR:
            raise NotReady(f"{name} ends at {final * 1e3:.3g} mV, so the bias never came up", waited)

        # settled by the end of the record
        tail = values[time >= time[-1] - hold]
        drift = float(np.max(np.abs(tail - final)))
        if drift > 0.1 * band * abs(final):
            raise NotReady(
                f"{name} still moves by {drift * 1e3:.3g} mV in the last {hold * 1e6:.3g} us, "
                "so the record ends before it settles",
                waited,
            )

        # last exit from the band
        error = np.abs(values - final) - band * abs(final)
        outside = np.flatnonzero(error > 0)
        if outside.size:
            index = outside[-1]
            entry = _cross(time, error, 0.0, index)
            latest = max(latest, entry)
    return (latest - supply_start) * 1e6


def _first_rise(time, values, level):
    if values[0] >= level:
        return float(time[0])
    rises = np.flatnonzero((values[:-1] < level) & (values[1:] >= level))
    if rises.size == 0:
        return None
    return _cross(time, values, level, rises[0])


def _last_rise(time, values, level):
    rises = np.flatnonzero((values[:-1] < level) & (values[1:] >= level))
    if rises.size == 0:
        return float(time[0])
    return _cross(time, values, level, rises[-1])


def _cross(time, values, level, index):
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def read_record(path):
    """The columns of one wrdata file, in COLUMNS order."""
    return named_record(path, COLUMNS, StartupError)


def run_startup(path):
    """Start-up and ready times of one record.

    A bias line that is not settled by the end of the record gives the time that the record
    waited as the ready time, a lower bound that fails, as the power-down bench does.
    """
    time, supply, current, *lines = read_record(path)
    supply_final = float(supply[-1])
    try:
        start = startup_time(time, supply, current, supply_final, REFERENCE_TYPICAL)
        ready = ready_time(time, supply, dict(zip(LINES, lines)), supply_final)
    except NotStarted as error:
        raise NotStarted(f"{path}: {error}", error.bound_us) from None
    except NotReady as error:
        print(f"startup: {path}: ready_us: {error}; at least {error.bound_us:.4g} us", file=sys.stderr)
        ready = error.bound_us
    except StartupError as error:
        raise StartupError(f"{path}: {error}") from None
    return start, ready


def worst(values):
    """The largest of the times of the runs."""
    if not values:
        raise StartupError("no start-up run to judge")
    return max(values)


def main(folder=None):
    """Print the start-up and ready times, each the larger of both runs.

    A reference that never starts has neither time. We then print how long the record
    waited for it, which is a lower bound and fails the limit, so that a dead reference reads
    as a failed figure rather than as a run that could not be judged.
    """
    folder = folder or os.environ.get("SIGNOFF_DIR", ".")
    starts = []
    readies = []
    try:
        for name in RUNS:
            try:
                start, ready = run_startup(Path(folder) / name)
            except NotStarted as error:
                print(f"startup: {error}; at least {error.bound_us:.4g} us", file=sys.stderr)
                start = ready = error.bound_us
            starts.append(start)
            readies.append(ready)
    except StartupError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    print(f"startup_us = {worst(starts):.4g}")
    print(f"ready_us = {worst(readies):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
