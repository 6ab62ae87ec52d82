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
# bias line levels and their settling time constant
LEVELS = {"v(xdut.vcm)": 1.1, "v(xdut.vcasc)": 1.05, "v(xdut.vbn_i)": 0.68, "v(xdut.vbn_q)": 0.68}
TAU = 0.1e-6
# 1 % of an exponential step is reached after ln(100) time constants
SETTLE_1PCT = TAU * math.log(100)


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


def settling(time, start, final, tau=TAU):
    return final * (1 - np.exp(-np.clip(time - start, 0, None) / tau))


def bias_lines(time, start, tau=TAU):
    return {name: settling(time, start, level, tau) for name, level in LEVELS.items()}


def ready(time, supply, lines):
    return startup.ready_time(time, supply, lines, SUPPLY)


def write_record(path, time, supply, current, lines=None):
    lines = bias_lines(time, 0.0) if lines is None else lines
    columns = [time, supply, current] + [lines[name] for name in startup.LINES]
    text = [" time            v(vdd)          iref " + " ".join(startup.LINES)]
    text += [" " + "  ".join(f"{value:.8e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(text) + "\n")


def write_run(folder, name, delay, line_delay=None):
    # flat supply, current rising over 0.1 us from the given delay, lines settling from line_delay
    time, supply = record(ramp=0)
    line_delay = delay if line_delay is None else line_delay
    write_record(folder / name, time, supply, linear_rise(time, delay, delay + 0.1e-6),
                 bias_lines(time, line_delay))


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
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    # 90 % of a 0.1 us rise from 0.5 us
    assert float(figures["startup_us"]) == pytest.approx(0.59, abs=0.002)
    assert float(figures["ready_us"]) == pytest.approx(0.5e-6 * 1e6 + SETTLE_1PCT * 1e6, abs=0.002)


@pytest.mark.parametrize("ramp_delay, zero_delay", [(0.3e-6, 1.2e-6), (1.2e-6, 0.3e-6)])
def test_main_reports_the_slower_ready_run(tmp_path, capsys, ramp_delay, zero_delay):
    # both references start at once, the lines of one run settle late
    write_run(tmp_path, "startup_ramp.txt", 0.1e-6, ramp_delay)
    write_run(tmp_path, "startup_zero.txt", 0.1e-6, zero_delay)
    assert startup.main(tmp_path) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["startup_us"]) == pytest.approx(0.19, abs=0.002)
    assert float(figures["ready_us"]) == pytest.approx(1.2 + SETTLE_1PCT * 1e6, abs=0.002)


def test_lines_still_moving_give_the_wait_as_ready_time(tmp_path, capsys):
    # the reference starts, but the lines only begin to settle 6 us into a 7 us record
    write_run(tmp_path, "startup_ramp.txt", 0.1e-6, 6.0e-6)
    write_run(tmp_path, "startup_zero.txt", 0.1e-6)
    assert startup.main(tmp_path) == 0
    captured = capsys.readouterr()
    figures = dict(line.split(" = ") for line in captured.out.splitlines())
    assert float(figures["startup_us"]) == pytest.approx(0.19, abs=0.002)
    assert float(figures["ready_us"]) == pytest.approx(7.0, abs=0.01)
    assert "still moves" in captured.err and "at least 7 us" in captured.err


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
    assert result.stdout.splitlines() == ["startup_us = 0.39", "ready_us = 0.7605"]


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
    with pytest.raises(startup.StartupError, match="expected 7 numbers"):
        startup.read_record(path)


def test_wrong_columns_fail(tmp_path):
    path = tmp_path / "startup_ramp.txt"
    path.write_text(" time v(vdd)\n 0 0\n 1e-9 0.1\n")
    with pytest.raises(startup.StartupError, match="expected columns"):
        startup.read_record(path)


def test_record_without_bias_lines_fails(tmp_path, capsys):
    # a record in the old three-column form
    time, supply = record(ramp=0)
    current = linear_rise(time, 0.1e-6, 0.2e-6)
    text = [" time            v(vdd)          iref"]
    text += [f" {t:.8e}  {v:.8e}  {i:.8e}" for t, v, i in zip(time, supply, current)]
    (tmp_path / "startup_ramp.txt").write_text("\n".join(text) + "\n")
    write_run(tmp_path, "startup_zero.txt", 0.1e-6)
    assert startup.main(tmp_path) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "expected columns" in captured.err


# ready time, known answers

def test_ready_after_flat_supply():
    time, supply = record(ramp=0)
    lines = bias_lines(time, 0.2e-6)
    assert ready(time, supply, lines) == pytest.approx((0.2e-6 + SETTLE_1PCT) * 1e6, abs=0.002)


def test_ready_counts_from_90_percent_of_the_ramp():
    # supply crosses 90 % at 0.9 us, lines start at 1.5 us
    time, supply = record()
    lines = bias_lines(time, 1.5e-6)
    assert ready(time, supply, lines) == pytest.approx((0.6e-6 + SETTLE_1PCT) * 1e6, abs=0.002)


def test_ready_of_a_falling_line():
    # vbn_q comes down from twice its value, so it leaves the band from above
    time, supply = record(ramp=0)
    lines = bias_lines(time, 0.0)
    lines["v(xdut.vbn_q)"] = 0.68 * (1 + np.exp(-time / TAU))
    assert ready(time, supply, lines) == pytest.approx(SETTLE_1PCT * 1e6, abs=0.002)


def test_ready_before_the_supply_gives_zero():
    time, supply = record()
    lines = bias_lines(time, 0.1e-6)
    assert ready(time, supply, lines) == 0.0


def test_ready_uses_the_last_exit_from_the_band():
    # vcm settles, then a 3 % dip at 2 us recovers with the same time constant
    time, supply = record(ramp=0)
    lines = bias_lines(time, 0.0)
    dip = np.where(time >= 2e-6, 0.03 * np.exp(-(time - 2e-6) / TAU), 0)
    lines["v(xdut.vcm)"] = lines["v(xdut.vcm)"] - 1.1 * dip
    expected = 2e-6 + TAU * math.log(3)
    assert ready(time, supply, lines) == pytest.approx(expected * 1e6, abs=0.002)


@pytest.mark.parametrize("slow", list(LEVELS))
def test_ready_waits_for_the_slowest_line(slow):
    time, supply = record(ramp=0)
    lines = bias_lines(time, 0.1e-6)
    lines[slow] = settling(time, 0.1e-6, LEVELS[slow], tau=3 * TAU)
    expected = 0.1e-6 + 3 * SETTLE_1PCT
    assert ready(time, supply, lines) == pytest.approx(expected * 1e6, abs=0.002)


def test_ready_counts_from_a_given_start():
    # lines start 0.2 us after the count does, long after the supply is up
    time, supply = record(ramp=0)
    lines = bias_lines(time, 1.2e-6)
    measured = startup.ready_time(time, supply, lines, SUPPLY, start=1.0e-6)
    assert measured == pytest.approx((0.2e-6 + SETTLE_1PCT) * 1e6, abs=0.002)


def test_ready_with_a_start_before_the_lines_move_gives_zero():
    time, supply = record(ramp=0)
    lines = bias_lines(time, 0.5e-6)
    assert startup.ready_time(time, supply, lines, SUPPLY, start=3e-6) == 0.0


def test_ready_start_during_the_ramp_fails():
    # the supply reaches 90 % at 0.9 us
    time, supply = record()
    lines = bias_lines(time, 1.0e-6)
    with pytest.raises(startup.StartupError, match="under 90 %"):
        startup.ready_time(time, supply, lines, SUPPLY, start=0.5e-6)


# ready time, garbled input

def test_dead_line_gives_the_wait_from_the_start():
    time, supply = record(ramp=0)
    lines = bias_lines(time, 0.1e-6)
    lines["v(xdut.vcm)"] = np.zeros_like(time)
    with pytest.raises(startup.NotReady, match="never came up") as caught:
        startup.ready_time(time, supply, lines, SUPPLY, start=2e-6)
    assert caught.value.bound_us == pytest.approx(5.0, abs=1e-6)


def test_moving_line_gives_the_wait_from_90_percent():
    time, supply = record()
    lines = bias_lines(time, 1.0e-6)
    lines["v(xdut.vbn_q)"] = settling(time, 1.0e-6, 0.68, tau=3e-6)
    with pytest.raises(startup.NotReady, match="still moves") as caught:
        ready(time, supply, lines)
    assert caught.value.bound_us == pytest.approx(6.1, abs=1e-6)


def test_ready_fails_when_a_line_still_moves():
    # a 3 us time constant has not settled to a tenth of the band in a 7 us record
    time, supply = record(ramp=0)
    lines = bias_lines(time, 0.1e-6)
    lines["v(xdut.vcasc)"] = settling(time, 0.1e-6, 1.05, tau=3e-6)
    with pytest.raises(startup.StartupError, match="v\\(xdut.vcasc\\) still moves"):
        ready(time, supply, lines)


def test_ready_fails_for_a_dead_line():
    time, supply = record(ramp=0)
    lines = bias_lines(time, 0.1e-6)
    lines["v(xdut.vbn_i)"] = np.full_like(time, 1e-4)
    with pytest.raises(startup.StartupError, match="never came up"):
        ready(time, supply, lines)


def test_ready_fails_on_nan():
    time, supply = record(ramp=0)
    lines = bias_lines(time, 0.1e-6)
    lines["v(xdut.vcm)"][100] = math.nan
    with pytest.raises(startup.StartupError, match="NaN"):
        ready(time, supply, lines)


def test_ready_fails_on_unequal_lengths():
    time, supply = record(ramp=0)
    lines = bias_lines(time, 0.1e-6)
    lines["v(xdut.vbn_q)"] = lines["v(xdut.vbn_q)"][:-1]
    with pytest.raises(startup.StartupError, match="length"):
        ready(time, supply, lines)


def test_ready_fails_without_lines():
    time, supply = record(ramp=0)
    with pytest.raises(startup.StartupError, match="no bias line"):
        ready(time, supply, {})


def test_ready_fails_when_the_supply_ends_low():
    time, supply = record()
    lines = bias_lines(time, 1.0e-6)
    with pytest.raises(startup.StartupError, match="ends away"):
        ready(time, 0.95 * supply, lines)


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
    assert captured.out.splitlines() == ["startup_us = 7", "ready_us = 7"]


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
