"""Answers to the calibration's ngspice decks from a linear stand-in, for the tests."""

import re
from pathlib import Path

import numpy as np

from canceller import bench


def signed(levels, axis):
    magnitude = sum(levels.get(f"{axis}_mag{bit}", 0) << bit for bit in range(6))
    return -magnitude if levels.get(f"{axis}_sign") else magnitude


def answer(deck, workdir, name, point_value, wave_value):
    """The log of one deck, with its transient record written.

    `point_value(code_i, code_q, fine, frequency)` gives each echoed AC point, and
    `wave_value` the fundamental of a transient at the deck's TX frequency. Progress
    counters that the deck appends to are written too.
    """
    workdir = Path(workdir)
    levels = {match.group(1): int(match.group(2))
              for match in re.finditer(r"^vc_(\w+) \S+ 0 dc \{vdd\*(\d)\}$", deck, re.M)}
    frequencies = [bench.FREQUENCY]
    lines = []
    for line in deck.splitlines():
        alter = re.match(r"alter vc_(\w+) dc = (\S+)", line)
        if alter:
            levels[alter.group(1)] = 1 if float(alter.group(2)) > 0 else 0
        analysis = re.match(r"ac lin (\d+) (\S+) (\S+)$", line)
        if analysis:
            frequencies = np.linspace(float(analysis.group(2)), float(analysis.group(3)), int(analysis.group(1)))
        counter = re.match(r'echo "(\d+)" >> (\S+)', line)
        if counter:
            with open(workdir / counter.group(2), "a") as handle:
                handle.write(counter.group(1) + "\n")
        point = re.match(r"echo point (\d+) ", line)
        if point:
            codes = (signed(levels, "i"), signed(levels, "q"), levels.get("fine", 0))
            values = [point_value(*codes, frequency) for frequency in frequencies]
            numbers = [f"{value.real:.9g}" for value in values] + [f"{value.imag:.9g}" for value in values]
            lines.append(f"point {point.group(1)} " + " ".join(numbers))
    source = re.search(r"^btx txsrc 0 v = (\S+?)\*.*sin\((\S+)\*time\)$", deck, re.M)
    if source:
        frequency = float(source.group(2)) / (2 * np.pi)
        count = bench.PERIODS * bench.POINTS_PER_PERIOD
        phase = 2 * np.pi * np.arange(count) / bench.POINTS_PER_PERIOD
        value = wave_value(signed(levels, "i"), signed(levels, "q"), levels.get("fine", 0), frequency)
        wave = np.real(value * float(source.group(1)) * np.exp(1j * phase))
        np.savetxt(workdir / f"{name}.txt", np.column_stack([np.arange(count) * 1e-12, wave]))
    return "\n".join(lines) + "\n"
