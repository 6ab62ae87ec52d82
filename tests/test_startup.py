import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from canceller import startup  # noqa: E402

SUPPLY = 1.8
TYPICAL = 12e-6
STEP = 1e-9


def ramp_supply(time, ramp):
    if ramp == 0:
        return np.full_like(time, SUPPLY)
    return SUPPLY * np.clip(time / ramp, 0, 1)


def linear_rise(time, start, stop, final=TYPICAL):
    return final * np.clip((time - start) / (stop - start), 0, 1)


def record(ramp=1e-6, length=7e-6):
    time = np.arange(0, length + STEP / 2, STEP)
    return time, ramp_supply(time, ramp)


def measure(time, supply, current):
    return startup.startup_time(time, supply, current, SUPPLY, TYPICAL)


def write_record(path, time, supply, current):
    lines = [" time            v(vdd)          iref"]
    lines += [f" {t:.8e}  {v:.8e}  {i:.8e}" for t, v, i in zip(time, supply, current)]
    path.write_text("\n".join(lines) + "\n")


def write_run(folder, name, delay):
    # flat supply, current rising over 0.1 us from the given delay
    time, supply = record(ramp=0)
    write_record(folder / name, time, supply, linear_rise(time, delay, delay + 0.1e-6))


# known answers

def test_ramp_and_late_current():
    # supply crosses 90 % at 0.9 us, current crosses 90 % at 1.18 us
    time, supply = record()
    current = linear_rise(time, 1.0e-6, 1.2e-6)
    assert measure(time, supply, current) == pytest.approx(0.28, abs=0.002)


def test_flat_supply_counts_from_time_zero():
    time, supply = record(ramp=0, length=6e-6)
    current = linear_rise(time, 0.2e-6, 0.4e-6)
    assert measure(time, supply, current) == pytest.approx(0.38, abs=0.002)


def test_overshoot_and_dip_use_last_rise():
    time, supply = record()
    current = np.interp(
        time,
        [0, 1.0e-6, 1.1e-6, 1.3e-6, 1.5e-6, 2.1e-6, 7e-6],
        [0, 0, 1.2 * TYPICAL, TYPICAL, 0.5 * TYPICAL, TYPICAL, TYPICAL],
    )
    # last rise through 90 % at 1.5 + 0.6 * 0.4 / 0.5 = 1.98 us
    assert measure(time, supply, current) == pytest.approx(1.08, abs=0.002)


def test_current_before_supply_gives_zero():
    time, supply = record()
    current = linear_rise(time, 0.3e-6, 0.5e-6)
    assert measure(time, supply, current) == 0.0


def test_settled_value_is_taken_after_5_us_of_flat_supply():
    # the supply is flat from 1 us; a drift after 6 us must not move the settled value
    time, supply = record()
    current = linear_rise(time, 1.0e-6, 1.2e-6) + linear_rise(time, 6.0e-6, 7.0e-6)
    assert measure(time, supply, current) == pytest.approx(0.28, abs=0.002)


def test_slow_ramp():
    time, supply = record(ramp=10e-6, length=16e-6)
    current = linear_rise(time, 9.5e-6, 10.5e-6)
    # 90 % of the supply at 9 us, 90 % of the current at 10.4 us
    assert measure(time, supply, current) == pytest.approx(1.4, abs=0.002)


# larger of the two runs

@pytest.mark.parametrize("ramp_delay, zero_delay", [(0.2e-6, 0.5e-6), (0.5e-6, 0.2e-6)])
def test_main_reports_the_slower_run(tmp_path, capsys, ramp_delay, zero_delay):
    write_run(tmp_path, "startup_ramp.txt", ramp_delay)
    write_run(tmp_path, "startup_zero.txt", zero_delay)
    assert startup.main(tmp_path) == 0
    line = capsys.readouterr().out.strip()
    name, value = line.split(" = ")
    assert name == "startup_us"
    # 90 % of a 0.1 us rise from 0.5 us
    assert float(value) == pytest.approx(0.59, abs=0.002)


def run_command(folder):
    return subprocess.run(
        [sys.executable, "-m", "canceller.startup"],
        cwd=folder,
        capture_output=True,
        text=True,
        env=dict(os.environ, PYTHONPATH=str(ROOT)),
    )


def test_command_line(tmp_path):
    write_run(tmp_path, "startup_ramp.txt", 0.1e-6)
    write_run(tmp_path, "startup_zero.txt", 0.3e-6)
    result = run_command(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "startup_us = 0.39"


# garbled input

def test_missing_file_fails(tmp_path, capsys):
    write_run(tmp_path, "startup_ramp.txt", 0.1e-6)
    assert startup.main(tmp_path) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "startup_zero.txt is missing" in captured.err


def test_missing_file_fails_on_command_line(tmp_path):
    result = run_command(tmp_path)
    assert result.returncode != 0
    assert "startup_us" not in result.stdout
    assert "missing" in result.stderr


def test_nan_in_file_fails(tmp_path, capsys):
    time, supply = record(ramp=0)
    current = linear_rise(time, 0.1e-6, 0.2e-6)
    current[3000] = math.nan
    write_record(tmp_path / "startup_ramp.txt", time, supply, current)
    write_run(tmp_path, "startup_zero.txt", 0.1e-6)
    assert startup.main(tmp_path) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "NaN" in captured.err


def test_nan_fails():
    time, supply = record()
    current = linear_rise(time, 1.0e-6, 1.2e-6)
    supply[10] = math.nan
    with pytest.raises(startup.StartupError, match="NaN"):
        measure(time, supply, current)


def test_unequal_lengths_fail():
    time, supply = record()
    current = linear_rise(time, 1.0e-6, 1.2e-6)
    with pytest.raises(startup.StartupError, match="length"):
        measure(time, supply, current[:-1])


def test_short_row_fails(tmp_path):
    write_run(tmp_path, "startup_ramp.txt", 0.1e-6)
    path = tmp_path / "startup_ramp.txt"
    path.write_text(path.read_text() + " 7.1e-06  1.8\n")
    with pytest.raises(startup.StartupError, match="expected 3 numbers"):
        startup.read_record(path)


def test_wrong_columns_fail(tmp_path):
    path = tmp_path / "startup_ramp.txt"
    path.write_text(" time v(vdd)\n 0 0\n 1e-9 0.1\n")
    with pytest.raises(startup.StartupError, match="expected columns"):
        startup.read_record(path)


def test_current_that_never_starts_fails():
    time, supply = record()
    current = linear_rise(time, 1.0e-6, 1.2e-6, 0.09 * TYPICAL)
    with pytest.raises(startup.StartupError, match="under 10 %"):
        measure(time, supply, current)


def test_dead_reference_prints_a_failing_bound(tmp_path, capsys):
    write_run(tmp_path, "startup_ramp.txt", 0.2e-6)
    time, supply = record(ramp=0)
    write_record(tmp_path / "startup_zero.txt", time, supply, np.full_like(time, 1e-12))
    assert startup.main(tmp_path) == 0
    captured = capsys.readouterr()
    assert "did not start" in captured.err
    assert captured.out.strip() == "startup_us = 7"


def test_current_just_above_limit_is_measured():
    time, supply = record()
    current = linear_rise(time, 1.0e-6, 1.2e-6, 0.11 * TYPICAL)
    assert measure(time, supply, current) == pytest.approx(0.28, abs=0.002)


def test_short_record_fails():
    # the supply is flat from 1 us, so 5.9 us is short of 5 us of flat supply
    time, supply = record(length=5.9e-6)
    current = linear_rise(time, 1.0e-6, 1.2e-6)
    with pytest.raises(startup.StartupError, match="short of 5 us"):
        measure(time, supply, current)


def test_supply_that_never_arrives_fails():
    time, supply = record()
    with pytest.raises(startup.StartupError, match="never reaches 90 %"):
        startup.startup_time(time, 0.8 * supply, linear_rise(time, 1e-6, 1.2e-6), SUPPLY, TYPICAL)
