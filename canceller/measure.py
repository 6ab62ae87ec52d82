"""Waveform measurements: DFT fundamental, decibels and tap levels."""

import math
from pathlib import Path

import numpy as np

FREQUENCY = 2.44e9
SOURCE_OHMS = 50.0


class MeasurementError(ValueError):
    pass


def tap_peak_volts(dbm, source_ohms=SOURCE_OHMS):
    """Open-circuit peak voltage of a source whose available power is `dbm`."""
    return math.sqrt(8.0 * source_ohms * 1e-3 * 10.0 ** (dbm / 10.0))


def fundamental(samples, periods):
    """Complex peak amplitude of the fundamental of uniformly sampled whole periods."""
    values = np.asarray(samples, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise MeasurementError("expected a one-dimensional, non-empty record")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("record holds NaN or infinite values")
    if periods < 1 or values.size % periods or values.size // periods < 4:
        raise MeasurementError(f"{values.size} samples are not whole periods of {periods} cycles")
    return dft_bin(values, periods)


def dft_bin(samples, cycles):
    """Complex peak amplitude of the component that makes `cycles` whole periods in the record."""
    values = np.asarray(samples, dtype=float)
    if values.ndim != 1 or values.size < 2 * cycles + 1:
        raise MeasurementError(f"{values.size} samples cannot hold {cycles} cycles")
    phase = np.exp(-2j * np.pi * cycles * np.arange(values.size) / values.size)
    return 2.0 * np.sum(values * phase) / values.size


def db(ratio):
    """20 log10 of a magnitude ratio; refuses zero, negative and non-finite ratios."""
    value = float(abs(ratio)) if isinstance(ratio, complex) else float(ratio)
    if not math.isfinite(value) or value <= 0.0:
        raise MeasurementError(f"cannot take dB of {ratio!r}")
    return 20.0 * math.log10(value)


def rejection_db(before, after):
    """Cancellation: the residual before over the residual after, in dB."""
    return db(abs(before) / _nonzero(abs(after)))


def _nonzero(value):
    if value == 0.0:
        raise MeasurementError("residual is exactly zero, which no simulation gives")
    return value


def number_rows(lines, count, source, error=MeasurementError, first=1):
    """Rows of `count` numbers from text lines (blank lines skipped), as columns; fewer than two rows fail."""
    rows = []
    for number, line in enumerate(lines, start=first):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != count:
            raise error(f"{source}:{number}: expected {count} numbers, found {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as problem:
            raise error(f"{source}:{number}: {problem}") from None
    if len(rows) < 2:
        raise error(f"{source} holds fewer than two samples")
    return np.array(rows).T


def named_record(path, columns, error=MeasurementError):
    """Columns of a wrdata file written with wr_vecnames, whose header must name `columns`."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise error(f"{path} is empty")
    names = tuple(name.lower() for name in lines[0].split())
    if names != tuple(columns):
        raise error(f"{path}: expected columns {' '.join(columns)}, found {' '.join(names)!r}")
    return number_rows(lines[1:], len(columns), path, error, first=2)
