import csv
import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from canceller import bench, calibrate, channels, model, spice, sweeps

import stand_in

HEADER = "* no models\n.param vdd=1.8\n"
CELLS = "* transistor cells\n"
MODEL_CELLS = "* model cells\n"

# a linear stand-in with a leakage delayed by 1 ns, as in the delayed bench fixture
LEAKAGE = 0.2805 - 0.2897j
I_STEP = -0.01
Q_STEP = 0.01j
FINE_SCALE = 0.3
DELAY = 1e-9

OP_RAW = """Title: * calibration start point
Date: today
Plotname: Operating Point
Flags: real
No. Variables: 2
No. Points: 1
Variables:
\t0\tv(tap)\tvoltage
\t1\tv(xdut.vcm)\tvoltage
Values:
 0\t0.000000000000000e+00
\t9.000000000000000e-01

"""


def weight(code_i, code_q, fine=0, gain=1.0):
    return gain * (FINE_SCALE if fine else 1.0) * (I_STEP * code_i + Q_STEP * code_q)


def leakage(frequency):
    return LEAKAGE * np.exp(-2j * np.pi * (frequency - bench.FREQUENCY) * DELAY)


def residual(code_i, code_q, fine, frequency, gain=1.0):
    return leakage(frequency) + weight(code_i, code_q, fine, gain)


def fake_run(decks, model_gain):
    """A spice.run that answers the AC points, full-scale gains and transients from the stand-in.

    The model's weights are `model_gain` times the transistors'.
    """

    def run(deck, workdir, name="run", timeout=3600):
        decks.append(deck)
        Path(workdir).mkdir(parents=True, exist_ok=True)
        gain = model_gain if MODEL_CELLS in deck else 1.0
        if re.search(r"^write (\S+) all$", deck, re.M):
            (Path(workdir) / calibrate.START_RAW).write_text(OP_RAW)

        def point(code_i, code_q, fine, frequency):
            if "full-scale gains" in deck:
                return weight(code_i, code_q, fine, gain)
            return residual(code_i, code_q, fine, frequency, gain)

        def wave(code_i, code_q, fine, frequency):
            return residual(code_i, code_q, fine, frequency, gain)

        return stand_in.answer(deck, workdir, name, point, wave)

    return run


def stand_in_table():
    """The stand-in's nearest code at each channel, as the channel table gives it."""
    rows = []
    for frequency in calibrate.channel_frequencies():
        target = -leakage(frequency)
        code_i, code_q = int(round(target.real / I_STEP)), int(round((target / Q_STEP).real))
        rows.append({"frequency": frequency, "fine": 0, "code_i": code_i, "code_q": code_q,
                     "predicted_db": 20 * math.log10(abs(leakage(frequency)) / abs(residual(code_i, code_q, 0, frequency))),
                     "confirmed_db": None})
    for row in rows:
        if row["frequency"] in calibrate.CONFIRMED_CHANNELS:
            row["confirmed_db"] = row["predicted_db"] + 0.5
    return rows


def fake_calibration(failing=()):
    def run_calibration(corner, cells_folder, workdir, jobs):
        if corner in failing:
            raise channels.ChannelError(f"calibrate --channels failed at {corner}: no convergence")
        rows = stand_in_table()
        figures = {"channels": 40.0, "fine_channels": 0.0,
                   "predicted_worst_db": min(row["predicted_db"] for row in rows),
                   "cancel_channel_db": min(row["confirmed_db"] for row in rows if row["confirmed_db"]),
                   "cancel_one_code_db": 13.0}
        return figures, rows

    return run_calibration


@pytest.fixture
def simulated(monkeypatch):
    decks = []
    gain = {"model": 1.0}
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: fake_run(decks, gain["model"])(*args, **kwargs))
    monkeypatch.setattr(sweeps, "corner_cells", lambda corner, folder: (HEADER, CELLS))
    monkeypatch.setattr(model, "block_parameters", lambda header, cells, workdir: ({}, {}))
    monkeypatch.setattr(model, "model_netlist", lambda card, workdir: MODEL_CELLS)
    monkeypatch.setattr(channels, "run_calibration", fake_calibration())
    return decks, gain


def read_csv(path):
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


# windows around each centre

def test_sweep_covers_every_window_in_whole_megahertz():
    frequencies = channels.sweep_frequencies()
    assert len(frequencies) == 99
    assert frequencies[0] == pytest.approx(2.392e9) and frequencies[-1] == pytest.approx(2.490e9)
    assert calibrate.ac_command(frequencies) == "ac lin 99 2392000000 2490000000\n"


def test_window_figures_take_the_worst_within_each_reach():
    frequencies = channels.sweep_frequencies()
    centre = 2.440e9
    offsets = (frequencies - centre) / 1e6
    # 40 dB at the centre, 37 and 35 dB at -1 and +1 MHz, 20 dB at -10 MHz and 10 dB just outside
    depth = np.full(len(frequencies), 30.0)
    depth[np.isclose(offsets, 0)] = 40.0
    depth[np.isclose(offsets, -1)] = 37.0
    depth[np.isclose(offsets, 1)] = 35.0
    depth[np.isclose(offsets, -10)] = 20.0
    depth[np.isclose(offsets, 11)] = 10.0
    zero = np.ones(len(frequencies), dtype=complex)
    coded = 10 ** (-depth / 20) * np.exp(1j * offsets)
    depths = channels.window_depths(frequencies, zero, coded, centre)
    assert len(depths) == 21 and min(depths) == -10e6 and max(depths) == 10e6
    figures = channels.window_figures(depths)
    assert figures == pytest.approx({"centre_db": 40.0, "near_db": 35.0, "far_db": 20.0})


def test_a_window_short_of_points_fails():
    frequencies = channels.sweep_frequencies()
    with pytest.raises(channels.ChannelError, match="sweep points"):
        channels.window_depths(frequencies, np.ones(99), np.ones(99), 2.482e9 + 5e6)


def test_corner_figures_are_the_worst_over_the_channels():
    rows = [{"frequency": f, "fine": fine, "code_i": 1, "code_q": 2, "predicted_db": predicted, "confirmed_db": None}
            for f, fine, predicted in ((2.402e9, 0, 35.0), (2.404e9, 1, 31.0), (2.406e9, 1, 44.0))]
    windows = [{"centre_db": 40.0, "near_db": 38.0, "far_db": 22.0},
               {"centre_db": 33.0, "near_db": 30.5, "far_db": 25.0},
               {"centre_db": 45.0, "near_db": 41.0, "far_db": 21.5}]
    agreement = {2.402e9: {"error_i_pct": 0.3, "error_q_pct": 0.9, "error_fine_pct": 7.0,
                           "model_db": 30.0, "extracted_db": 35.0},
                 2.480e9: {"error_i_pct": 1.2, "error_q_pct": 0.2, "error_fine_pct": 0.1,
                           "model_db": 41.0, "extracted_db": 39.0}}
    figures = {"cancel_channel_db": 33.3, "cancel_one_code_db": 12.9}
    result = channels.corner_figures(rows, windows, figures, rows[1], 30.2, agreement)
    assert result["worst_channel_ghz"] == pytest.approx(2.404) and result["worst_predicted_db"] == 31.0
    assert result["worst_confirmed_db"] == 30.2
    assert (result["near_worst_db"], result["near_worst_ghz"]) == (30.5, pytest.approx(2.404))
    assert (result["far_worst_db"], result["far_worst_ghz"]) == (21.5, pytest.approx(2.406))
    assert result["fine_channels"] == 2 and result["cancel_one_code_db"] == 12.9
    # the coarse axes give the gain error; the fine figure is in the agreement file
    assert result["model_error_pct"] == 1.2 and result["model_depth_error_db"] == 5.0


def test_corner_figures_need_the_calibrations_figures():
    rows = [{"frequency": 2.402e9, "fine": 0, "predicted_db": 30.0}]
    windows = [{"centre_db": 30.0, "near_db": 29.0, "far_db": 20.0}]
    agreement = {2.402e9: {"error_i_pct": 0.1, "error_q_pct": 0.1, "model_db": 30.0, "extracted_db": 30.0}}
    with pytest.raises(channels.ChannelError, match="cancel_one_code_db"):
        channels.corner_figures(rows, windows, {"cancel_channel_db": 30.0}, rows[0], 30.0, agreement)


# the model's agreement

def edge(error_i=0.5, error_q=0.5, error_fine=0.5, model_db=40.0, extracted_db=41.0):
    return {"error_i_pct": error_i, "error_q_pct": error_q, "error_fine_pct": error_fine,
            "model_db": model_db, "extracted_db": extracted_db}


@pytest.mark.parametrize("agreement, fine_used, agrees, reason", [
    ({2.402e9: edge(), 2.48e9: edge()}, False, True, None),
    ({2.402e9: edge(), 2.48e9: edge(error_q=5.2)}, False, False, "q gain 5.20 % off at 2.480 GHz"),
    ({2.402e9: edge(error_fine=9.0), 2.48e9: edge()}, False, True, None),
    ({2.402e9: edge(error_fine=9.0), 2.48e9: edge()}, True, False, "fine gain 9.00 % off at 2.402 GHz"),
    ({2.402e9: edge(model_db=36.0, extracted_db=39.5), 2.48e9: edge()}, False, False,
     "depth 36.0 dB against 39.5 dB at 2.402 GHz"),
    ({2.402e9: edge(model_db=37.0, extracted_db=40.0), 2.48e9: edge()}, False, True, None),
    ({2.402e9: edge(error_i=float("nan")), 2.48e9: edge()}, False, False, "i gain nan % off"),
])
def test_model_agreement_decision(agreement, fine_used, agrees, reason):
    decision, reasons = channels.model_agrees(agreement, 5.0, fine_used)
    assert decision == agrees
    if reason is None:
        assert reasons == []
    else:
        assert any(reason in text for text in reasons)


def test_agreement_limit_is_the_model_row():
    assert channels.agreement_limit() == 5.0


# whole corners on the stand-in

def expected_windows(rows, gain):
    near, far = [], []
    for row in rows:
        depths = []
        for offset in np.arange(-10, 11) * 1e6:
            frequency = row["frequency"] + offset
            depth = 20 * math.log10(abs(leakage(frequency))
                                    / abs(residual(row["code_i"], row["code_q"], 0, frequency, gain)))
            depths.append((abs(offset), depth))
        near.append(min(depth for offset, depth in depths if offset <= 1e6))
        far.append(min(depth for _, depth in depths))
    return min(near), min(far)


def test_a_corner_where_the_model_agrees_takes_its_band_figures_from_the_model(simulated, tmp_path, capsys):
    decks, _ = simulated
    assert channels.main(["--corners", "tt_27C_1v80", "--out", str(tmp_path), "--jobs", "1"]) == 0
    summary = read_csv(tmp_path / "summary.csv")
    assert len(summary) == 1 and summary[0]["status"] == "pass"
    row = summary[0]
    assert row["band_view"] == "model" and row["model_agrees"] == "yes"
    assert float(row["model_error_pct"]) == pytest.approx(0.0, abs=1e-3)
    near, far = expected_windows(stand_in_table(), 1.0)
    assert float(row["near_worst_db"]) == pytest.approx(near, abs=0.05)
    assert float(row["far_worst_db"]) == pytest.approx(far, abs=0.05)
    # the band sweep ran on the model only, one session over the whole grid
    sweeps_run = [deck for deck in decks if "* calibration AC ac_band" in deck]
    assert len(sweeps_run) == 1 and MODEL_CELLS in sweeps_run[0]
    assert "ac lin 99 2392000000 2490000000\n" in sweeps_run[0]
    band = read_csv(tmp_path / "tt_27C_1v80" / "band.csv")
    assert len(band) == 40 and {line["view"] for line in band} == {"model"}
    points = read_csv(tmp_path / "tt_27C_1v80" / "band_points.csv")
    assert len(points) == 40 * 21
    text = (tmp_path / "summary.md").read_text()
    assert "| tt_27C_1v80 |" in text and "Verilog-A model" in text
    assert text in capsys.readouterr().out


def test_a_corner_where_the_model_misses_sweeps_the_transistors(simulated, tmp_path):
    decks, gain = simulated
    gain["model"] = 1.08
    assert channels.main(["--corners", "ss_85C_1v62", "--out", str(tmp_path), "--jobs", "2"]) == 0
    row = read_csv(tmp_path / "summary.csv")[0]
    assert row["band_view"] == "extracted" and row["model_agrees"] == "no"
    assert float(row["model_error_pct"]) == pytest.approx(8.0, abs=0.01)
    near, far = expected_windows(stand_in_table(), 1.0)
    assert float(row["near_worst_db"]) == pytest.approx(near, abs=0.05)
    assert float(row["far_worst_db"]) == pytest.approx(far, abs=0.05)
    band = read_csv(tmp_path / "ss_85C_1v62" / "band.csv")
    assert {line["view"] for line in band} == {"model", "extracted"}
    transistor_sweeps = [deck for deck in decks if "* calibration AC ac_band" in deck and CELLS in deck]
    assert len(transistor_sweeps) == 2
    text = (tmp_path / "summary.md").read_text()
    assert "ss_85C_1v62: the model was not used (i gain 8.00 % off at 2.402 GHz" in text
    assert "extracted core" in text


def test_the_worst_channel_is_confirmed_by_its_own_transients(simulated, tmp_path):
    decks, _ = simulated
    assert channels.main(["--corners", "tt_27C_1v80", "--out", str(tmp_path), "--jobs", "1"]) == 0
    rows = stand_in_table()
    worst = min(rows, key=lambda row: row["predicted_db"])
    row = read_csv(tmp_path / "summary.csv")[0]
    assert float(row["worst_channel_ghz"]) == pytest.approx(worst["frequency"] / 1e9)
    assert worst["confirmed_db"] is None
    transients = [deck for deck in decks if "* calibration transient" in deck]
    assert len(transients) == 2
    assert all(f"sin({2 * np.pi * worst['frequency']:.8g}*time)" in deck for deck in transients)
    assert float(row["worst_confirmed_db"]) == pytest.approx(worst["predicted_db"], abs=0.1)


def test_a_failed_corner_fails_the_target_and_the_others_still_run(simulated, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(channels, "run_calibration", fake_calibration(failing=("ss_n40C_1v62",)))
    corners = ["tt_27C_1v80", "ss_n40C_1v62", "ff_85C_1v98"]
    assert channels.main(["--corners", *corners, "--out", str(tmp_path), "--jobs", "1"]) == 1
    captured = capsys.readouterr()
    assert "channels: failed at ss_n40C_1v62" in captured.err
    summary = read_csv(tmp_path / "summary.csv")
    assert [row["corner"] for row in summary] == corners
    assert [row["status"] for row in summary] == ["pass", "failed", "pass"]
    assert summary[1]["near_worst_db"] == "" and summary[1]["far_worst_db"] == ""
    text = (tmp_path / "summary.md").read_text()
    assert "| ss_n40C_1v62 | failed |" in text
    assert "ss_n40C_1v62 failed: calibrate --channels failed at ss_n40C_1v62: no convergence" in text


def test_a_corner_whose_model_fails_is_a_failed_corner(simulated, tmp_path, monkeypatch):
    def broken(card, workdir):
        raise spice.SimulationError("openvaf is not on PATH")

    monkeypatch.setattr(model, "model_netlist", broken)
    assert channels.main(["--corners", "tt_27C_1v80", "--out", str(tmp_path), "--jobs", "1"]) == 1
    assert read_csv(tmp_path / "summary.csv")[0]["status"] == "failed"


# the calibration's own process and table

def write_table(path, rows):
    calibrate.write_table(path, [{**row, "frequency_ghz": row["frequency"] / 1e9} for row in rows])


def test_read_table_round_trip(tmp_path):
    rows = stand_in_table()
    write_table(tmp_path / "table.csv", rows)
    read = channels.read_table(tmp_path / "table.csv")
    assert [row["code_i"] for row in read] == [row["code_i"] for row in rows]
    assert [row["confirmed_db"] is None for row in read] == [row["confirmed_db"] is None for row in rows]


def test_read_table_refuses_a_missing_channel_and_a_garbled_row(tmp_path):
    rows = stand_in_table()
    write_table(tmp_path / "short.csv", rows[:-1])
    with pytest.raises(channels.ChannelError, match="39 rows"):
        channels.read_table(tmp_path / "short.csv")
    write_table(tmp_path / "garbled.csv", rows)
    text = (tmp_path / "garbled.csv").read_text().replace(",coarse,", ",medium,", 1)
    (tmp_path / "garbled.csv").write_text(text)
    with pytest.raises(channels.ChannelError, match="line 2"):
        channels.read_table(tmp_path / "garbled.csv")
    with pytest.raises(channels.ChannelError, match="no channel table"):
        channels.read_table(tmp_path / "none.csv")


def test_a_failed_calibration_process_names_its_corner(tmp_path, monkeypatch):
    def run(command, cwd, env, stdout, stderr, text):
        assert env["SIGNOFF_CORNER"] == "ss_85C_1v62" and "--channels" in command
        assert command[command.index("--fixture") + 1].endswith("bench/fixture_delay.spice")
        stderr.write("calibrate: AC run ac_map_0: an operating point failed and came from a transient\n")
        return subprocess.CompletedProcess(command, 1, stdout="")

    monkeypatch.setattr(channels.subprocess, "run", run)
    with pytest.raises(channels.ChannelError, match="failed at ss_85C_1v62: .*came from a transient"):
        channels.run_calibration("ss_85C_1v62", tmp_path, tmp_path / "calibrate", 2)
