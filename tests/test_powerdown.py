import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from canceller import powerdown  # noqa: E402

SUPPLY = 1.8
RAMP = 10e-6
STEP = 10e-9
EDGE = 1e-9

# en schedule of the bench
ON = 5e-6
OFF = 18e-6
WAKE = 24e-6
PULSE = 34e-6
PULSE_END = PULSE + 200e-9
STOP = PULSE_END + 10e-6

LEVELS = {"v(xdut.vcm)": 1.1, "v(xdut.vcasc)": 1.05, "v(xdut.vbn_i)": 0.68, "v(xdut.vbn_q)": 0.68}
TAU = 0.1e-6
# 1 % of an exponential step is reached after ln(100) time constants
SETTLE_1PCT = TAU * math.log(100)

# lines start to settle this long after the supply's 90 % or the middle of an en edge
RAMP_DELAY = 0.5e-6
WAKE_DELAY = 0.3e-6
PULSE_DELAY = 0.2e-6

ON_CURRENT = 6.5e-3
OFF_CURRENT = 0.5e-6
# step-to-step ringing of the integrator, larger than the off current
RING = 3e-6


def middle(edge):
    return edge + EDGE / 2


def timeline(stop=STOP, edges=(ON, OFF, WAKE, PULSE, PULSE_END)):
    corners = [t for edge in edges for t in (edge, edge + EDGE)]
    time = np.union1d(np.arange(0, stop + STEP / 2, STEP), corners)
    return time[time <= stop + STEP / 2]


def en_state(time, edges):
    points, levels, level = [0.0], [0.0], 0.0
    for edge in edges:
        points += [edge, edge + EDGE]
        levels += [level, 1 - level]
        level = 1 - level
    return np.interp(time, points, levels)


def settle(time, events):
    """A first-order line: from 0 V, each (time, target, tau) event starts a new approach."""
    values = np.zeros_like(time)
    value, since, target, tau = 0.0, 0.0, 0.0, TAU
    for when, new_target, new_tau in sorted(events) + [(math.inf, None, None)]:
        part = (time >= since) & (time < when)
        values[part] = target + (value - target) * np.exp(-(time[part] - since) / tau)
        if new_target is None:
            break
        value = target + (value - target) * math.exp(-(when - since) / tau)
        since, target, tau = when, new_target, new_tau
    return values


def line(time, level, ramp=RAMP_DELAY, wake=WAKE_DELAY, pulse=PULSE_DELAY, tau=TAU, wake_tau=TAU):
    # pulled down fast after each fall, so every wake-up starts from 0 V
    return settle(time, [
        (0.9 * RAMP + ramp, level, tau),
        (middle(OFF), 0.0, 0.1e-6),
        (middle(WAKE) + wake, level, wake_tau),
        (middle(PULSE), 0.0, 0.01e-6),
        (middle(PULSE_END) + pulse, level, tau),
    ])


def supply_current(time, state):
    # an exponential tail after the fall that the mean must skip
    ringing = RING * (-1) ** np.arange(time.size)
    tail = 100e-6 * np.exp(-np.clip(time - middle(OFF), 0, None) / 0.2e-6)
    off = OFF_CURRENT + ringing + np.where(time >= middle(OFF), tail, 0)
    return np.where(state > 0.5, ON_CURRENT, off)


def record(stop=STOP, edges=(ON, OFF, WAKE, PULSE, PULSE_END), **line_options):
    time = timeline(stop, edges)
    supply = SUPPLY * np.clip(time / RAMP, 0, 1)
    state = en_state(time, edges)
    columns = {
        "time": time,
        "v(vdd)": supply,
        "isupply": supply_current(time, state),
        "v(en)": supply * state,
    }
    for name, level in LEVELS.items():
        columns[name] = line(time, level, **line_options)
    return columns


def write(folder, columns):
    text = [" " + "  ".join(f"{name:16s}" for name in powerdown.COLUMNS)]
    rows = zip(*(columns[name] for name in powerdown.COLUMNS))
    text += [" " + "  ".join(f"{value:.10e}" for value in row) for row in rows]
    (folder / powerdown.RECORD).write_text("\n".join(text) + "\n")


def figures(folder, capsys):
    assert powerdown.main(folder) == 0
    captured = capsys.readouterr()
    return {name: float(value) for name, value in (line.split(" = ") for line in captured.out.splitlines())}


def fails(folder, capsys, message):
    assert powerdown.main(folder) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


# known answers

def test_known_record(tmp_path, capsys):
    write(tmp_path, record())
    measured = figures(tmp_path, capsys)
    assert list(measured) == ["off_ua", "wake_us", "pulse_wake_us", "ramp_ready_us"]
    assert measured["off_ua"] == pytest.approx(OFF_CURRENT * 1e6, rel=0.01)
    assert measured["wake_us"] == pytest.approx((WAKE_DELAY + SETTLE_1PCT) * 1e6, abs=0.002)
    assert measured["pulse_wake_us"] == pytest.approx((PULSE_DELAY + SETTLE_1PCT) * 1e6, abs=0.002)
    assert measured["ramp_ready_us"] == pytest.approx((RAMP_DELAY + SETTLE_1PCT) * 1e6, abs=0.002)


def test_edges_are_timed_at_half_the_supply():
    columns = record()
    edges = powerdown.en_edges(columns["time"], columns["v(vdd)"], columns["v(en)"], SUPPLY)
    assert [kind for kind, *_ in edges] == list(powerdown.EDGES)
    for (_, when, _, _), edge in zip(edges, (ON, OFF, WAKE, PULSE, PULSE_END)):
        assert when == pytest.approx(middle(edge), abs=1e-12)


def test_ringing_averages_out():
    time = np.arange(0, 2e-6 + STEP / 2, STEP)
    current = 20e-9 + RING * (-1) ** np.arange(time.size)
    assert powerdown.mean_current(time, current, 0.0, 2e-6) == pytest.approx(20e-9, rel=1e-6)


def test_command_line(tmp_path):
    write(tmp_path, record())
    result = subprocess.run(
        [sys.executable, "-m", "canceller.powerdown"],
        cwd=ROOT,
        capture_output=True,
        text=True,
        env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
    )
    assert result.returncode == 0, result.stderr
    printed = [line.split(" = ") for line in result.stdout.splitlines()]
    assert [name for name, _ in printed] == ["off_ua", "wake_us", "pulse_wake_us", "ramp_ready_us"]
    expected = [OFF_CURRENT * 1e6] + [(delay + SETTLE_1PCT) * 1e6 for delay in (WAKE_DELAY, PULSE_DELAY, RAMP_DELAY)]
    assert [float(value) for _, value in printed] == pytest.approx(expected, abs=0.002)


# each figure from its own edge, and the slowest line

@pytest.mark.parametrize("wake, pulse", [(0.2e-6, 0.6e-6), (0.6e-6, 0.2e-6)])
def test_wake_and_pulse_keep_their_own_times(tmp_path, capsys, wake, pulse):
    write(tmp_path, record(wake=wake, pulse=pulse))
    measured = figures(tmp_path, capsys)
    assert measured["wake_us"] == pytest.approx((wake + SETTLE_1PCT) * 1e6, abs=0.002)
    assert measured["pulse_wake_us"] == pytest.approx((pulse + SETTLE_1PCT) * 1e6, abs=0.002)


@pytest.mark.parametrize("slow, fast", [("v(xdut.vbn_i)", "v(xdut.vbn_q)"), ("v(xdut.vbn_q)", "v(xdut.vbn_i)")])
def test_wake_waits_for_the_slower_dac_line(tmp_path, capsys, slow, fast):
    columns = record()
    columns[slow] = line(columns["time"], LEVELS[slow], wake_tau=3 * TAU)
    write(tmp_path, columns)
    measured = figures(tmp_path, capsys)
    assert measured["wake_us"] == pytest.approx((WAKE_DELAY + 3 * SETTLE_1PCT) * 1e6, abs=0.002)
    assert measured["pulse_wake_us"] == pytest.approx((PULSE_DELAY + SETTLE_1PCT) * 1e6, abs=0.002)


# a wake-up that never gets ready

def test_dead_wake_prints_a_failing_bound(tmp_path, capsys):
    columns = record()
    time = columns["time"]
    for name, level in LEVELS.items():
        columns[name] = np.where(time < middle(OFF), line(time, level), 0.0)
    write(tmp_path, columns)
    assert powerdown.main(tmp_path) == 0
    captured = capsys.readouterr()
    assert "wake_us: v(xdut.vcm) ends at 0 mV, so the bias never came up; at least" in captured.err
    measured = dict(line.split(" = ") for line in captured.out.splitlines())
    # from the middle of each rising edge to the end of its record
    assert float(measured["wake_us"]) == pytest.approx((PULSE - middle(WAKE)) * 1e6, abs=0.001)
    assert float(measured["pulse_wake_us"]) == pytest.approx((STOP - middle(PULSE_END)) * 1e6, abs=0.001)
    assert float(measured["ramp_ready_us"]) == pytest.approx((RAMP_DELAY + SETTLE_1PCT) * 1e6, abs=0.002)


def test_line_still_rising_after_the_pulse_is_a_bound(tmp_path, capsys):
    columns = record()
    time = columns["time"]
    columns["v(xdut.vcasc)"] = np.where(
        time < middle(PULSE_END), columns["v(xdut.vcasc)"], 1.05 * (1 - np.exp(-(time - middle(PULSE_END)) / 5e-6))
    )
    write(tmp_path, columns)
    assert powerdown.main(tmp_path) == 0
    captured = capsys.readouterr()
    assert "pulse_wake_us: v(xdut.vcasc) still moves" in captured.err
    measured = dict(line.split(" = ") for line in captured.out.splitlines())
    assert float(measured["pulse_wake_us"]) > 9
    assert float(measured["wake_us"]) == pytest.approx((WAKE_DELAY + SETTLE_1PCT) * 1e6, abs=0.002)


# records that cannot be judged

def test_missing_record_fails(tmp_path, capsys):
    fails(tmp_path, capsys, "powerdown.txt is missing")


def test_missing_record_fails_on_command_line(tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "canceller.powerdown"],
        cwd=ROOT,
        capture_output=True,
        text=True,
        env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
    )
    assert result.returncode != 0
    assert result.stdout == ""
    assert "missing" in result.stderr


def test_garbled_number_fails(tmp_path, capsys):
    write(tmp_path, record())
    path = tmp_path / powerdown.RECORD
    text = path.read_text().splitlines()
    text[500] = text[500].replace("e-", "x-", 1)
    path.write_text("\n".join(text) + "\n")
    fails(tmp_path, capsys, ":501:")


def test_short_row_fails(tmp_path, capsys):
    write(tmp_path, record())
    path = tmp_path / powerdown.RECORD
    path.write_text(path.read_text() + " 4.43e-05  1.8\n")
    fails(tmp_path, capsys, "expected 8 numbers, found 2")


def test_startup_columns_fail(tmp_path, capsys):
    (tmp_path / powerdown.RECORD).write_text(
        " time v(vdd) iref v(xdut.vcm) v(xdut.vcasc) v(xdut.vbn_i) v(xdut.vbn_q)\n 0 0 0 0 0 0 0\n"
    )
    fails(tmp_path, capsys, "expected columns")


def test_empty_record_fails(tmp_path, capsys):
    (tmp_path / powerdown.RECORD).write_text("")
    fails(tmp_path, capsys, "is empty")


@pytest.mark.parametrize("name", ["v(en)", "isupply", "v(xdut.vbn_q)"])
def test_nan_fails(tmp_path, capsys, name):
    columns = record()
    columns[name][2000] = math.nan
    write(tmp_path, columns)
    fails(tmp_path, capsys, "NaN")


def test_record_cut_after_the_pulse_fails(tmp_path, capsys):
    columns = record()
    keep = columns["time"] <= PULSE_END + 3e-6
    write(tmp_path, {name: values[keep] for name, values in columns.items()})
    fails(tmp_path, capsys, "short of 9 us")


def test_record_cut_before_the_pulse_fails(tmp_path, capsys):
    columns = record()
    keep = columns["time"] <= PULSE - 1e-6
    write(tmp_path, {name: values[keep] for name, values in columns.items()})
    fails(tmp_path, capsys, "en should rise, fall, rise, fall, rise, and it does rise, fall, rise")


def test_long_pulse_fails(tmp_path, capsys):
    edges = (ON, OFF, WAKE, PULSE, PULSE + 400e-9)
    write(tmp_path, record(stop=PULSE + 10.4e-6, edges=edges))
    fails(tmp_path, capsys, "low for 400 ns in the pulse")


def test_short_off_interval_fails(tmp_path, capsys):
    edges = (ON, OFF, OFF + 3.5e-6, PULSE, PULSE_END)
    write(tmp_path, record(edges=edges))
    fails(tmp_path, capsys, "en is low for less than 1 us")


def test_supply_that_never_rises_fails(tmp_path, capsys):
    columns = record()
    columns["v(vdd)"] = np.zeros_like(columns["time"])
    write(tmp_path, columns)
    fails(tmp_path, capsys, "the supply ends at 0 V")


def test_supply_that_stalls_fails(tmp_path, capsys):
    # the supply stalls at 80 % until en falls, and the ready time has nothing to count from
    columns = record()
    time = columns["time"]
    columns["v(vdd)"] = np.where(time < OFF, np.minimum(columns["v(vdd)"], 0.8 * SUPPLY), SUPPLY)
    write(tmp_path, columns)
    fails(tmp_path, capsys, "power-on: the record ends less than 2 us after the supply rises")


def test_lines_that_never_come_up_give_failing_bounds(tmp_path, capsys):
    columns = record()
    for name in LEVELS:
        columns[name] = np.zeros_like(columns["time"])
    write(tmp_path, columns)
    assert powerdown.main(tmp_path) == 0
    captured = capsys.readouterr()
    result = {name: float(value) for name, value in (line.split(" = ") for line in captured.out.splitlines())}
    assert result["ramp_ready_us"] > 1 and result["wake_us"] > 1 and result["pulse_wake_us"] > 1
    assert "ramp_ready_us: v(xdut.vcm) ends at 0 mV, so the bias never came up" in captured.err
