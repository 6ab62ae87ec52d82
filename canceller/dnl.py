"""DNL and INL of the weight DACs from their 64 output currents."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from .measure import MeasurementError

CODES = 64
FILES = ("dnl_i.txt", "dnl_q.txt")

# the deck reads each code back from the pin voltages
CODE_TOLERANCE = 0.01


def linearity(currents):
    """DNL (63 steps) and INL (64 codes) in LSB, end-point method."""
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (CODES,):
        raise MeasurementError(f"expected {CODES} currents, got shape {currents.shape}")
    if not np.all(np.isfinite(currents)):
        raise MeasurementError("currents contain NaN or infinity")
    lsb = (currents[-1] - currents[0]) / (CODES - 1)
    if lsb == 0:
        raise MeasurementError("full-scale and zero-code currents are equal")

    dnl = np.diff(currents) / lsb - 1
    line = currents[0] + lsb * np.arange(CODES)
    inl = (currents - line) / lsb
    return dnl, inl


def worst(values):
    """Largest absolute value, returned as a magnitude."""
    return float(np.max(np.abs(values)))


def read_currents(path):
    """Currents of one DAC from a file of "code current" lines (wrdata)."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")

    codes, currents = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            if len(fields) != 2:
                raise ValueError
            code, current = float(fields[0]), float(fields[1])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: expected 'code current', got {line.strip()!r}") from None
        if not (math.isfinite(code) and math.isfinite(current)):
            raise MeasurementError(f"{path}:{number}: NaN or infinity in {line.strip()!r}")
        codes.append(code)
        currents.append(current)

    if len(codes) != CODES:
        raise MeasurementError(f"{path}: {len(codes)} codes, expected {CODES}")
    if np.max(np.abs(np.array(codes) - np.arange(CODES))) > CODE_TOLERANCE:
        raise MeasurementError(f"{path}: code column is not 0, 1, ..., {CODES - 1}")
    return np.array(currents)


def measure(folder):
    """Worst absolute DNL and INL over the I and Q DACs in one run folder."""
    dnl_worst = inl_worst = 0.0
    for name in FILES:
        dnl, inl = linearity(read_currents(Path(folder) / name))
        dnl_worst = max(dnl_worst, worst(dnl))
        inl_worst = max(inl_worst, worst(inl))
    return dnl_worst, inl_worst


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        dnl_worst, inl_worst = measure(folder)
    except MeasurementError as error:
        print(f"dnl: {error}", file=sys.stderr)
        return 1
    print(f"dnl_lsb = {dnl_worst:.4f}")
    print(f"inl_lsb = {inl_worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
