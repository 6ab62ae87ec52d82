"""Settling time of the weight current after a code step."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .measure import MeasurementError, number_rows

# the final value is the mean over this window before the next edge
WINDOW = 2e-6
# the band is half an LSB either side of the final value
BAND_LSB = 0.5
# a code span whose current changes by less than this share of the current is no step
STEP_FLOOR = 1e-3
# the window must stay within this share of the band around its mean, or the record ends too soon
DRIFT_SHARE = 0.1


class SettlingError(MeasurementError):
    pass


@dataclass(frozen=True)
class Step:
    edge: float
    code_from: int
    code_to: int
    final: float
    settling: float


def settling_times(time, current, edges, codes, window=WINDOW):
    """Settle time of every code edge in a record of the weight current.

    `codes` holds the code before the first edge and after each edge. Each segment's final
    value is the time-weighted mean over `window` before the next edge (or the end of the
    record), and every segment, the one before the first edge included, must hold within
    DRIFT_SHARE of the band there. The LSB is the spread of the finals over the span of codes,
    and a step settles when the current last enters a band of BAND_LSB around its final value.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    edges = [float(edge) for edge in edges]
    codes = [int(code) for code in codes]

    # record checks
    if time.ndim != 1 or current.shape != time.shape:
        raise SettlingError(f"time and current differ in length ({time.size}, {current.size})")
    if time.size < 2:
        raise SettlingError("the record has fewer than two samples")
    for name, values in (("time", time), ("current", current)):
        if not np.all(np.isfinite(values)):
            raise SettlingError(f"the {name} record holds NaN or infinite samples")
    if np.any(np.diff(time) < 0):
        raise SettlingError("time runs backwards in the record")
    if not edges:
        raise SettlingError("no code edge to judge")
    if len(codes) != len(edges) + 1:
        raise SettlingError(f"{len(edges)} edges need {len(edges) + 1} codes, found {len(codes)}")
    if not (math.isfinite(window) and window > 0):
        raise SettlingError(f"window {window!r} is not a positive time")

    # segments between edges
    bounds = [float(time[0])] + edges + [float(time[-1])]
    for start, stop in zip(bounds[:-1], bounds[1:]):
        if stop - start < window:
            raise SettlingError(
                f"the segment from {start * 1e6:.4g} to {stop * 1e6:.4g} us is shorter than the "
                f"{window * 1e6:.3g} us window"
            )

    # final values
    finals = []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        inside = _window(time, stop, window)
        if np.count_nonzero(inside) < 3:
            raise SettlingError(f"fewer than three samples in the window before {stop * 1e6:.4g} us")
        span = time[inside]
        if span[-1] - span[0] < 0.9 * window:
            raise SettlingError(f"the samples before {stop * 1e6:.4g} us cover less than the window")
        values = current[inside]
        area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(span))
        finals.append(float(area / (span[-1] - span[0])))

    # LSB from the spread of the codes
    low = min(range(len(codes)), key=lambda index: codes[index])
    high = max(range(len(codes)), key=lambda index: codes[index])
    if codes[high] == codes[low]:
        raise SettlingError("every segment holds the same code")
    spread = finals[high] - finals[low]
    if not spread > STEP_FLOOR * max(abs(final) for final in finals):
        raise SettlingError(
            f"the current does not rise with code: {finals[high] * 1e3:.4g} mA at code {codes[high]} "
            f"against {finals[low] * 1e3:.4g} mA at code {codes[low]}"
        )
    lsb = spread / (codes[high] - codes[low])
    band = BAND_LSB * lsb

    # every segment settled at its end
    for start, stop, final in zip(bounds[:-1], bounds[1:], finals):
        inside = _window(time, stop, window)
        drift = float(np.max(np.abs(current[inside] - final)))
        if drift > DRIFT_SHARE * band:
            raise SettlingError(
                f"the current still moves by {drift * 1e6:.3g} uA in the {window * 1e6:.3g} us before "
                f"{stop * 1e6:.4g} us, more than {DRIFT_SHARE:g} of the {band * 1e6:.3g} uA band, "
                "so it never settled there"
            )

    # last entry into the band
    steps = []
    for index, edge in enumerate(edges):
        stop = bounds[index + 2]
        final = finals[index + 1]
        selected = np.flatnonzero((time >= edge) & _before(time, stop))
        error = np.abs(current[selected] - final) - band
        outside = np.flatnonzero(error > 0)
        if outside.size == 0:
            settled = edge
        else:
            last = selected[outside[-1]]
            following = last + 1
            if following > selected[-1]:
                raise SettlingError(f"the current is outside the band at {stop * 1e6:.4g} us")
            excess0 = abs(current[last] - final) - band
            excess1 = abs(current[following] - final) - band
            settled = float(time[last] + excess0 * (time[following] - time[last]) / (excess0 - excess1))
        steps.append(Step(edge, codes[index], codes[index + 1], final, settled - edge))
    return steps


def _before(time, stop):
    """Samples up to `stop`, which is taken only at the end of the record, never at an edge."""
    return time <= stop if stop >= time[-1] else time < stop


def _window(time, stop, window):
    return (time >= stop - window) & _before(time, stop)


def slowest(steps):
    """The step that takes longest to settle."""
    steps = list(steps)
    if not steps:
        raise SettlingError("no step to judge")
    return max(steps, key=lambda step: step.settling)


def read_record(path):
    """Time and value of a wrdata file of one vector."""
    path = Path(path)
    if not path.is_file():
        raise SettlingError(f"{path} is missing")
    return number_rows(path.read_text().splitlines(), 2, path, SettlingError)
