import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from canceller import characterise, linearity, settling
from canceller.measure import MeasurementError, tap_peak_volts

CASES = Path(__file__).resolve().parent / "cases" / "characterise"

FULL_SCALE = 3e-3
STEP = 10e-9
RISE = characterise.FIRST_EDGE
FALL = RISE + characterise.RISE_HOLD
STOP = FALL + characterise.FALL_HOLD
# half an LSB of a 63-step full scale is 1/126 of the full-scale step
BAND_LOG = math.log(126)


def step_record(rise_tau=2e-6, fall_tau=0.1e-6, full_scale=FULL_SCALE, floor=0.0):
    """0 to +63 at RISE and back at FALL, each an exponential approach."""
    time = np.arange(0, STOP + STEP / 2, STEP)
    current = np.full_like(time, floor)
    rising = (time >= RISE) & (time < FALL)
    current[rising] += full_scale * (1 - np.exp(-(time[rising] - RISE) / rise_tau))
    falling = time >= FALL
    start = full_scale * (1 - math.exp(-(FALL - RISE) / rise_tau))
    current[falling] += start * np.exp(-(time[falling] - FALL) / fall_tau)
    return time, current


def measure(time, current, edges=(RISE, FALL), codes=(0, 63, 0)):
    return settling.settling_times(time, current, edges, codes)


# known answers

def test_rise_and_fall_of_exponential_steps():
    rise, fall = measure(*step_record(rise_tau=2e-6, fall_tau=0.1e-6))
    assert rise.settling == pytest.approx(2e-6 * BAND_LOG, abs=10e-9)
    assert fall.settling == pytest.approx(0.1e-6 * BAND_LOG, abs=10e-9)
    assert rise.final == pytest.approx(FULL_SCALE, rel=1e-6)
    assert fall.final == pytest.approx(0.0, abs=1e-9)
    assert (rise.code_from, rise.code_to, fall.code_from, fall.code_to) == (0, 63, 63, 0)


def test_offset_current_does_not_move_the_band():
    # 50 uA of leakage at code 0 shifts every final but not the LSB
    rise, fall = measure(*step_record(floor=50e-6))
    assert rise.settling == pytest.approx(2e-6 * BAND_LOG, abs=10e-9)
    assert fall.final == pytest.approx(50e-6, rel=1e-6)


def test_dip_after_settling_counts_from_its_recovery():
    # the current settles, then dips by 2 LSB at 20 us and recovers with 1 us
    time, current = step_record(rise_tau=0.2e-6)
    lsb = FULL_SCALE / 63
    dip = (time >= 20e-6) & (time < FALL)
    current[dip] -= 2 * lsb * np.exp(-(time[dip] - 20e-6) / 1e-6)
    rise, _ = measure(time, current)
    assert rise.settling == pytest.approx(18e-6 + 1e-6 * math.log(4), abs=10e-9)


def test_step_that_stays_in_the_band_settles_at_the_edge():
    time, current = step_record(rise_tau=1e-12)
    rise, _ = measure(time, current)
    assert rise.settling == pytest.approx(0.0, abs=10e-9)


def test_uneven_samples():
    # ngspice steps finely at the edges and coarsely later
    time, current = step_record()
    keep = np.ones(time.size, dtype=bool)
    keep[1::3] = False
    keep[np.abs(time - RISE) < 0.1e-6] = True
    rise, _ = measure(time[keep], current[keep])
    assert rise.settling == pytest.approx(2e-6 * BAND_LOG, abs=20e-9)


# slowest step, both orders

@pytest.mark.parametrize("first, second", [(1e-6, 3e-6), (3e-6, 1e-6)])
def test_slowest_of_several_steps(first, second):
    time = np.arange(0, 102e-6 + STEP / 2, STEP)
    current = np.zeros_like(time)
    for start, tau in ((2e-6, first), (52e-6, second)):
        inside = (time >= start) & (time < start + 40e-6)
        current[inside] = FULL_SCALE * (1 - np.exp(-(time[inside] - start) / tau))
    steps = measure(time, current, (2e-6, 42e-6, 52e-6, 92e-6), (0, 63, 0, 63, 0))
    assert settling.slowest(steps).settling == pytest.approx(3e-6 * BAND_LOG, abs=10e-9)
    assert settling.slowest(steps).edge == (2e-6 if first > second else 52e-6)


@pytest.mark.parametrize("i_tau, q_tau", [(1e-6, 2.5e-6), (2.5e-6, 1e-6)])
def test_settle_figure_is_the_slower_axis(i_tau, q_tau):
    records = {"i": step_record(rise_tau=i_tau), "q": step_record(rise_tau=q_tau, full_scale=2e-3)}
    figures = characterise.settling_figures(records)
    assert figures["settle_us"] == pytest.approx(2.5 * BAND_LOG, abs=0.01)
    assert figures["settle_i_rise_us"] == pytest.approx(i_tau * 1e6 * BAND_LOG, abs=0.01)
    assert figures["settle_q_rise_us"] == pytest.approx(q_tau * 1e6 * BAND_LOG, abs=0.01)
    assert figures["tail_i_ma"] == pytest.approx(3.0, rel=1e-4)
    assert figures["tail_q_ma"] == pytest.approx(2.0, rel=1e-4)


def test_slowest_of_nothing_fails():
    with pytest.raises(settling.SettlingError, match="no step"):
        settling.slowest([])


# records that never settle

def test_slow_record_fails():
    # a 30 us time constant is still far from its final value 60 us after the edge
    with pytest.raises(settling.SettlingError, match="never settled"):
        measure(*step_record(rise_tau=30e-6))


def test_ringing_record_fails():
    time, current = step_record()
    lsb = FULL_SCALE / 63
    current[time >= RISE] += 0.2 * lsb * np.sin(2 * math.pi * 1e6 * time[time >= RISE])
    with pytest.raises(settling.SettlingError, match="never settled"):
        measure(time, current)


def test_unsettled_start_fails():
    # the operating point was not the settled state, so the current still moves before the edge
    time, current = step_record()
    current[time < RISE] += FULL_SCALE * np.exp(-time[time < RISE] / 1e-6)
    with pytest.raises(settling.SettlingError, match="before 2 us"):
        measure(time, current)


def test_axis_that_never_settles_fails_the_figures():
    records = {"i": step_record(), "q": step_record(rise_tau=30e-6)}
    with pytest.raises(settling.SettlingError, match="Q axis"):
        characterise.settling_figures(records)


# garbled input

def test_dead_dac_fails():
    time, _ = step_record()
    with pytest.raises(settling.SettlingError, match="does not rise"):
        measure(time, np.full_like(time, 1e-6))


def test_current_falling_with_code_fails():
    time, current = step_record()
    with pytest.raises(settling.SettlingError, match="does not rise"):
        measure(time, -current)


def test_nan_fails():
    time, current = step_record()
    current[100] = math.nan
    with pytest.raises(settling.SettlingError, match="NaN"):
        measure(time, current)


def test_unequal_lengths_fail():
    time, current = step_record()
    with pytest.raises(settling.SettlingError, match="length"):
        measure(time, current[:-1])


def test_time_backwards_fails():
    time, current = step_record()
    time[50], time[51] = time[51], time[50]
    with pytest.raises(settling.SettlingError, match="backwards"):
        measure(time, current)


def test_wrong_code_count_fails():
    with pytest.raises(settling.SettlingError, match="need 3 codes"):
        measure(*step_record(), codes=(0, 63))


def test_record_ending_at_the_edge_fails():
    time, current = step_record()
    with pytest.raises(settling.SettlingError, match="shorter than"):
        measure(time[time <= FALL + 1e-6], current[time <= FALL + 1e-6])


def test_missing_axis_fails():
    with pytest.raises(MeasurementError, match="Q axis"):
        characterise.settling_figures({"i": step_record()})


def test_read_record(tmp_path):
    path = tmp_path / "settle_i.txt"
    path.write_text(" 0.00000000e+00  1.0e-06 \n 1.00000000e-08  2.0e-06 \n")
    time, current = settling.read_record(path)
    assert list(time) == [0.0, 1e-8] and list(current) == [1e-6, 2e-6]


@pytest.mark.parametrize(
    "text, message",
    [
        (" 0 1e-6\n 1e-8 2e-6 5\n", "expected 2 numbers"),
        (" 0 1e-6\n 1e-8 x\n", "could not convert"),
        (" 0 1e-6\n", "fewer than two"),
    ],
)
def test_garbled_record_fails(tmp_path, text, message):
    path = tmp_path / "settle_i.txt"
    path.write_text(text)
    with pytest.raises(settling.SettlingError, match=message):
        settling.read_record(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(settling.SettlingError, match="missing"):
        settling.read_record(tmp_path / "settle_i.txt")


# decks

def test_step_sources_drive_one_axis():
    text = characterise.step_sources("q", 1.8)
    driven = [line for line in text.splitlines() if "pwl" in line]
    assert sorted(line.split()[0] for line in driven) == [f"vc_q_mag{bit}" for bit in range(6)]
    assert "pwl(0 0 2e-06 0 2.0001e-06 1.8 6.2e-05 1.8 6.20001e-05 0)" in driven[0]
    assert "vc_q_sign c_q_sign 0 dc 0" in text and "vc_i_mag5 c_i_mag5 0 dc 0" in text
    assert text.count(" 1k\n") == 14
    assert characterise.step_edges() == pytest.approx([2e-6, 62e-6], abs=1e-15)


# tap on a matched line

def test_line_figures_keep_the_axes_apart():
    ratio = tap_peak_volts(-30.0) / tap_peak_volts(0.0)
    phasors = {"i_pos": 0.5e-3, "i_neg": -0.5e-3, "q_pos": 0.4e-3j, "q_neg": -0.4e-3j, "both": 0.6e-3}
    results = {}
    for case, value in phasors.items():
        results["line", case, "p0"] = value * (10 ** (-0.1 / 20) if case == "both" else 1)
        results["line", case, "m30"] = value * ratio
    results["loss"] = {}
    figures = characterise.line_figures(results)
    assert figures["line_full_scale_i_ma"] == pytest.approx(0.5)
    assert figures["line_full_scale_q_ma"] == pytest.approx(0.4)
    assert figures["line_compression_db"] == pytest.approx(0.1, abs=1e-9)


def test_line_figures_need_every_run():
    jobs = characterise.line_jobs("", "", "unused")
    assert len(jobs) == len(linearity.CASES) * len(linearity.LEVELS_DBM)
    with pytest.raises(MeasurementError, match="missing"):
        characterise.line_figures({("line", "i_pos", "p0"): 1e-3})


def test_line_load_sits_on_the_tap():
    assert "rline tap 0 50" in characterise.LINE_LOAD
    deck = characterise.loss_deck(".param vdd=1.8\n", "")
    assert "rbareline bare 0 50" in deck and deck.count("echo") == 2


def test_insertion_loss_known_answer():
    figures = characterise.parse_loss("line full 0.9\nline zero 0.95\n")
    assert figures["insertion_loss_db"] == pytest.approx(0.9151, abs=1e-4)
    assert figures["insertion_loss_zero_db"] == pytest.approx(0.4455, abs=1e-4)


@pytest.mark.parametrize("log", ["line full 0.9\n", "line full 0.9\nline zero nan\n", "line full 0\nline zero 1\n"])
def test_missing_or_garbled_loss_fails(log):
    with pytest.raises(MeasurementError):
        characterise.parse_loss(log)


# supply current

def test_supply_current_from_the_bench_log(tmp_path):
    shutil.copytree(CASES / "supply_tt_27C_1v80", tmp_path / "supply")
    assert characterise.supply_current(tmp_path / "supply", "tt_27C_1v80") == pytest.approx(5.83607)


def test_supply_current_of_another_corner_is_missing():
    with pytest.raises(MeasurementError, match="no supply run"):
        characterise.supply_current(CASES / "supply_tt_27C_1v80", "ss_n40C_1v62")


def test_garbled_supply_log_fails(tmp_path):
    run = tmp_path / "spec" / "supply" / "tt_27C_1v80"
    run.mkdir(parents=True)
    (run / "run.log").write_text("supply_ma = 5.8x\n")
    with pytest.raises(MeasurementError, match="garbled"):
        characterise.supply_current(tmp_path, "tt_27C_1v80")


def test_supply_log_without_figure_fails(tmp_path):
    run = tmp_path / "spec" / "supply" / "tt_27C_1v80"
    run.mkdir(parents=True)
    (run / "run.log").write_text("No. of Data Rows : 7424\n")
    with pytest.raises(MeasurementError, match="no supply_ma"):
        characterise.supply_current(tmp_path, "tt_27C_1v80")


# summary

def test_summary_lists_code_zero_loss_only_when_it_differs():
    figures = {key: 1.0 for key, _, _ in characterise.FIGURES}
    assert "code 0" not in characterise.summary("tt_27C_1v80", figures)
    figures["insertion_loss_zero_db"] = 1.06
    assert "code 0" in characterise.summary("tt_27C_1v80", figures)


def test_command_without_supply_run_fails(tmp_path, capsys):
    assert characterise.main(["tt_27C_1v80", "--out", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no supply run" in captured.err
    assert not (tmp_path / "tt_27C_1v80.json").exists()
