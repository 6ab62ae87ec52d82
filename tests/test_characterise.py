import shutil
from pathlib import Path

import pytest

from canceller import characterise, linearity
from canceller.measure import MeasurementError, tap_peak_volts

CASES = Path(__file__).resolve().parent / "cases" / "characterise"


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


def test_loss_deck_runs_enabled_in_the_coarse_range():
    deck = characterise.loss_deck(".param vdd=1.8\n", "")
    assert "vc_en c_en 0 dc {vdd*1}" in deck and "rc_en c_en en 1k" in deck
    assert "vc_fine c_fine 0 dc {vdd*0}" in deck and "rc_fine c_fine fine 1k" in deck
    assert "alter vc_fine" not in deck and "alter vc_en" not in deck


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
