"""Weight DAC DNL and INL measurement."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from canceller import dnl

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "bench" / "dnl.spice"
LSB = 48e-6
OFFSET = 2e-9
VDD = 1.8


def ramp(size=0.3, rises=(10,), falls=(40,)):
    """Ideal ramp with steps of 1 + size LSB after the codes in rises and 1 - size after falls."""
    steps = np.ones(63)
    steps[list(rises)] += size
    steps[list(falls)] -= size
    return OFFSET + LSB * np.concatenate(([0.0], np.cumsum(steps)))


def write(path, currents, codes=None):
    codes = range(len(currents)) if codes is None else codes
    path.write_text("".join(f" {code:.8e}  {current:.8e} \n" for code, current in zip(codes, currents)))


def post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
    return subprocess.run(
        [sys.executable, "-m", "canceller.dnl"], cwd=folder, env=environment, capture_output=True, text=True
    )


# known answer
def test_known_answer():
    step, integral = dnl.linearity(ramp())
    expected_step = np.zeros(63)
    expected_step[10], expected_step[40] = 0.3, -0.3
    expected_integral = np.zeros(64)
    expected_integral[11:41] = 0.3
    assert step == pytest.approx(expected_step, abs=1e-9)
    assert integral == pytest.approx(expected_integral, abs=1e-9)


def test_sign_of_current_does_not_matter():
    step, integral = dnl.linearity(-ramp())
    assert step[10] == pytest.approx(0.3) and integral[20] == pytest.approx(0.3)


# deck drivers and read-back
def drivers(axis):
    """Pin voltage of each bit of one axis against the swept code, from the deck's sources."""
    found = {}
    for match in re.finditer(rf"^b{axis}(\d) {axis}_mag\1_drive 0 v = (.+)$", DECK.read_text(), re.M):
        expression = match[2].replace("{vdd}", "vdd").replace(f"v(code_{axis})", "code")
        found[int(match[1])] = expression
    return found


def read_back(axis, pins):
    """Code the deck writes, from its read-back expression and the pin voltages."""
    match = re.search(rf"^let code = (.*v\({axis}_mag.*)$", DECK.read_text(), re.M)
    expression = re.sub(rf"v\({axis}_mag(\d)\)", lambda bit: f"pins[{bit[1]}]", match[1])
    return eval(expression.replace("v(vdd)", "vdd"), {"pins": pins, "vdd": VDD})


@pytest.mark.parametrize("axis", ["i", "q"])
def test_deck_drives_every_code_and_reads_it_back(axis):
    expressions = drivers(axis)
    assert sorted(expressions) == list(range(6))
    functions = {"floor": math.floor, "nint": lambda x: math.floor(x + 0.5), "vdd": VDD}
    for code in range(dnl.CODES):
        for swept in (code - 0.2, code, code + 0.2):
            pins = {bit: eval(expressions[bit], dict(functions, code=swept)) for bit in range(6)}
            assert pins == {bit: VDD * (code >> bit & 1) for bit in range(6)}
            assert read_back(axis, pins) == pytest.approx(code, abs=1e-12)


@pytest.mark.parametrize("axis", ["i", "q"])
def test_deck_feeds_each_pin_through_1k(axis):
    text = DECK.read_text()
    for bit in range(6):
        assert re.search(rf"^r{axis}{bit} {axis}_mag{bit}_drive {axis}_mag{bit} 1k$", text, re.M)


# worst pick
@pytest.mark.parametrize("values", [[-0.2, 0.35, 0.1], [0.2, -0.35, -0.1]])
def test_worst_is_largest_magnitude(values):
    assert dnl.worst(values) == pytest.approx(0.35)


@pytest.mark.parametrize(
    "size_i, size_q, expected",
    [(0.1, 0.15, ["dnl_lsb = 0.1500", "inl_lsb = 0.3000"]), (0.2, 0.15, ["dnl_lsb = 0.2000", "inl_lsb = 0.4000"])],
)
def test_post_script_takes_worst_of_both(tmp_path, size_i, size_q, expected):
    write(tmp_path / "dnl_i.txt", ramp(size_i, rises=(10, 20), falls=(40, 50)))
    write(tmp_path / "dnl_q.txt", ramp(size_q, rises=(40, 50), falls=(10, 20)))
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == expected


def test_code_read_back_within_tolerance_passes(tmp_path):
    write(tmp_path / "dnl_i.txt", ramp(0.2), codes=np.arange(64) + 1e-3 * np.sin(np.arange(64)))
    write(tmp_path / "dnl_q.txt", ramp(0.1))
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["dnl_lsb = 0.2000", "inl_lsb = 0.2000"]


# garbled inputs
@pytest.mark.parametrize(
    "garble, message",
    [
        (lambda path: None, "not found"),
        (lambda path: write(path, [*ramp()[:20], math.nan, *ramp()[21:]]), "NaN"),
        (lambda path: write(path, ramp()[:63]), "63 codes"),
        (lambda path: write(path, ramp(), codes=[*range(30), 31, 30, *range(32, 64)]), "code column"),
        (lambda path: write(path, ramp(), codes=[*range(40), 40.5, *range(41, 64)]), "code column"),
        (lambda path: write(path, ramp(), codes=[*range(40), 40.02, *range(41, 64)]), "code column"),
        (lambda path: path.write_text("code current\n" + "".join(f"{k} {k}e-6\n" for k in range(64))), "expected 'code current'"),
    ],
)
def test_garbled_input_fails(tmp_path, garble, message):
    write(tmp_path / "dnl_i.txt", ramp())
    garble(tmp_path / "dnl_q.txt")
    result = post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_flat_output_fails():
    with pytest.raises(dnl.MeasurementError, match="equal"):
        dnl.linearity(np.full(64, 1e-3))
