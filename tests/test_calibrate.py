import argparse
import re
import sys
from pathlib import Path

import numpy as np
import pytest

from canceller import bench, calibrate, spice

import stand_in

CASES = Path(__file__).parent / "cases"
HEADER = "* no models\n.param vdd=1.8\n"

# a linear stand-in for the canceller: residual per volt of source at signed codes (i, q)
LEAKAGE = 0.2805 - 0.2897j
I_STEP = -0.01
Q_STEP = 0.01j


# the fine range scales each step, and the leakage path has a delay of its own
FINE_SCALE = 0.3
DELAY = 1e-9


# a term of both codes together, which the map of one axis at a time cannot see
CROSS = 0.0


def residual(code_i, code_q, fine=0, frequency=bench.FREQUENCY):
    turn = np.exp(-2j * np.pi * (frequency - bench.FREQUENCY) * DELAY)
    scale = FINE_SCALE if fine else 1.0
    return LEAKAGE * turn + scale * (I_STEP * code_i + Q_STEP * code_q + CROSS * code_i * code_q)


# the stand-in's output common mode: 0.9 V with a 4 mV peak-to-peak ripple during the first ns
# after the ramp, and 1 mV peak-to-peak at the end
CM_START_MV = 4.0
CM_END_MV = 1.0

OP_RAW = """Title: * calibration start point
Date: today
Plotname: Operating Point
Flags: real
No. Variables: 5
No. Points: 1
Variables:
\t0\tv(tap)\tvoltage
\t1\tv(xdut.vcm)\tvoltage
\t2\tv(c_i_mag0)\tvoltage
\t3\tv(m.xdut.xbias.xenn.msky130_fd_pr__nfet_01v8#body)\tvoltage
\t4\ti(vsense_p)\tcurrent
Values:
 0\t0.000000000000000e+00
\t9.000000000000000e-01
\t0.000000000000000e+00
\t0.000000000000000e+00
\t-1.000000000000000e-03

"""


def common_mode_record():
    step = bench.PERIOD / bench.POINTS_PER_PERIOD
    time = np.arange(int(round(bench.STOP / step)) + 1) * step
    ripple = np.where(time < bench.RAMP + 1e-9, CM_START_MV, CM_END_MV) * 1e-3 / 2
    return np.column_stack([time, 0.9 + ripple * np.sin(2 * np.pi * bench.FREQUENCY * time)])


def fake_run(decks):
    """A spice.run that answers AC points and writes transient records from the linear stand-in."""

    def run(deck, workdir, name="run", timeout=3600):
        decks.append(deck)
        Path(workdir).mkdir(parents=True, exist_ok=True)
        raw = re.search(r"^write (\S+) all$", deck, re.M)
        if raw:
            (Path(workdir) / raw.group(1)).write_text(OP_RAW)
        log = stand_in.answer(deck, workdir, name, residual, residual)
        if f"wrdata {name}_cm.txt" in deck:
            np.savetxt(Path(workdir) / f"{name}_cm.txt", common_mode_record())
        return log

    return run


@pytest.fixture
def simulated(monkeypatch):
    decks = []
    monkeypatch.setattr(spice, "run", fake_run(decks))
    monkeypatch.setattr(bench, "cells_and_header", lambda: (HEADER, "* no cells\n"))
    monkeypatch.setattr(calibrate, "POLL", 0.01)
    return decks


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def titled(decks, title):
    return [deck for deck in decks if deck.startswith(f"* {title}")]


def test_every_deck_runs_enabled_and_only_the_fine_range_sets_fine(simulated, tmp_path, capsys):
    assert calibrate.main(["--workdir", str(tmp_path), "--jobs", "1"]) == 0
    assert figures(capsys.readouterr().out)["fine"] == 0
    # start point, map, a coarse refine, six transients: the fine range cannot reach this
    # leakage, so it is not refined
    assert len(titled(simulated, "calibration start point")) == 1
    assert len(titled(simulated, "calibration AC ac_map")) == 1
    assert len(titled(simulated, "calibration AC ac_refine_coarse_")) == 1
    assert not titled(simulated, "calibration AC ac_refine_fine_")
    assert len(titled(simulated, "calibration transient")) == 6
    for deck in simulated:
        assert "vc_en c_en 0 dc {vdd*1}" in deck and "rc_en c_en en 1k" in deck
        assert "vc_fine c_fine 0 dc {vdd*0}" in deck and "rc_fine c_fine fine 1k" in deck
        assert "alter vc_en" not in deck
    fine = re.findall(r"^alter vc_fine dc = (\S+)$", titled(simulated, "calibration AC ac_map")[0], re.M)
    assert fine == ["0"] * 256 + ["1.8"] * 256
    for deck in titled(simulated, "calibration AC ac_refine_fine_"):
        assert set(re.findall(r"^alter vc_fine dc = (\S+)$", deck, re.M)) == {"1.8"}
    for deck in titled(simulated, "calibration AC ac_refine_coarse_") + titled(simulated, "calibration transient"):
        assert "alter vc_fine" not in deck


def test_user_fixture_reaches_every_deck(simulated, tmp_path, capsys):
    fixture = CASES / "fixture_good.spice"
    assert calibrate.main(["--workdir", str(tmp_path), "--fixture", str(fixture), "--jobs", "4"]) == 0
    out = figures(capsys.readouterr().out)
    assert (out["code_i"], out["code_q"]) == (28, 29)
    assert out["cancel_db"] == pytest.approx(20 * np.log10(abs(LEAKAGE) / abs(residual(28, 29))), abs=0.01)
    # start point, four map sessions, four sessions of one coarse refine round, six transients
    assert len(titled(simulated, "calibration AC ac_map_")) == 4
    assert len(titled(simulated, "calibration AC ac_refine_coarse_")) == 4
    assert len(titled(simulated, "calibration transient")) == 6
    assert all("rtank tank_p tank_n 300" in deck and "413.254" not in deck for deck in simulated)


def test_progress_goes_to_stderr_only(simulated, tmp_path, capsys):
    assert calibrate.main(["--workdir", str(tmp_path)]) == 0
    captured = capsys.readouterr()
    assert set(figures(captured.out)) == {
        "fine", "code_i", "code_q", "leak_fs_pct", "leak_angle_deg", "predicted_coarse_db", "predicted_fine_db",
        "predicted_db", "cancel_db", "cancel_m30_db", "cancel_p0_db", "prediction_error_db", "cm_start_mv",
        "cm_end_mv",
    }
    assert len(captured.out.splitlines()) == 14
    err = captured.err
    assert "AC map: 512 points of the coarse and fine ranges" in err
    assert "AC map: 512 of 512 points" in err and "AC map: done" in err
    assert "coarse range: map pick I +28 Q +29, predicted cancellation" in err
    assert "range coarse, I +28 Q +29" in err
    assert re.search(r"coarse refine round 1: 49 pairs around I \+28 Q \+29", err)
    assert re.search(r"coarse refine round 1: best I \+28 Q \+29, residual", err)
    assert re.search(r"fine range: map pick I \+63 Q \+63, predicted cancellation [\d.]+ dB, not refined", err)
    for level in ("m10", "m30", "p0"):
        for label in ("zero", "code"):
            assert f"transient tran_{label}_{level}: started" in err
            assert f"transient tran_{label}_{level}: done" in err


def no_simulation(*args, **kwargs):
    raise AssertionError("a refused fixture must stop before any simulation")


@pytest.mark.parametrize(
    "name, message",
    [
        ("absent.spice", "no fixture file"),
        ("fixture_no_sense.spice", "no sense source vsense_p"),
        ("fixture_garbled.spice", "line 8: rtank has 3 fields"),
    ],
)
def test_refused_fixture_prints_no_figure(name, message, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(spice, "run", no_simulation)
    monkeypatch.setattr(bench, "cells_and_header", no_simulation)
    assert calibrate.main(["--workdir", str(tmp_path), "--fixture", str(CASES / name)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


# the map's sessions


def test_map_sessions_start_from_the_zero_code_op(simulated, tmp_path):
    assert calibrate.main(["--workdir", str(tmp_path), "--jobs", "3"]) == 0
    start, *ac = [deck for deck in simulated if "ac lin" in deck or "write start_op.raw" in deck]
    assert "\nop\n" in start and ".nodeset" not in start
    # three map sessions, then three sessions of each refine round
    assert len(ac) % 3 == 0 and len(ac) >= 3 + 3
    for deck in ac:
        assert ".options reltol=1e-5" in deck
        # pins, device nodes and nets at a rail (v(tap) at 0 V here) get no nodeset
        assert re.findall(r"^\.nodeset .*$", deck, re.M) == [".nodeset v(xdut.vcm)=0.9"]
    # the map's points, each once, over the three sessions in order
    numbers = [int(n) for deck in ac[:3] for n in re.findall(r"^echo point (\d+) ", deck, re.M)]
    assert numbers == list(range(512))


def test_map_is_in_code_order_whatever_the_sessions(simulated, tmp_path):
    header, cells = HEADER, "* no cells\n"
    maps = [calibrate.ac_map(header, cells, tmp_path / str(jobs), jobs=jobs, fines=(0, 1)) for jobs in (1, 2, 5, 8)]
    codes = [calibrate.code_value(*code) for code in calibrate.signed_codes()]
    for both in maps:
        assert set(both) == {0, 1}
        for fine, (i_map, q_map) in both.items():
            expected_i = np.array([residual(code, 0, fine) for code in codes])
            expected_q = np.array([residual(0, code, fine) for code in codes])
            assert np.allclose(i_map, expected_i, atol=1e-8) and np.allclose(q_map, expected_q, atol=1e-8)


@pytest.mark.parametrize("count, parts", [(256, 1), (256, 2), (256, 4), (256, 8), (49, 8), (49, 6), (3, 8), (1, 1)])
def test_split_points_covers_each_point_once_in_order(count, parts):
    chunks = calibrate.split_points(count, parts)
    assert len(chunks) == min(count, parts)
    assert [index for chunk in chunks for index in chunk] == list(range(count))
    sizes = [len(chunk) for chunk in chunks]
    assert min(sizes) >= 1 and max(sizes) - min(sizes) <= 1


def test_four_sessions_are_the_sign_quadrants():
    pairs = calibrate.map_pairs()
    quadrants = [{(pairs[i][0][0], pairs[i][1][0], pairs[i][0][1] == 0) for i in chunk}
                 for chunk in calibrate.split_points(256, 4)]
    assert quadrants[0] == {(0, 0, False), (0, 0, True)}  # I positive (with the zero code)
    assert quadrants[1] == {(1, 0, False), (1, 0, True)}  # I negative
    assert all(pairs[i][0] == (0, 0) for chunk in calibrate.split_points(256, 4)[2:] for i in chunk)


@pytest.mark.parametrize("count, parts", [(0, 2), (5, 0)])
def test_split_points_refuses_nothing(count, parts):
    with pytest.raises(ValueError):
        calibrate.split_points(count, parts)


def test_merge_points_orders_by_index():
    chunks = [[2, 3], [0, 1]]
    merged = calibrate.merge_points(chunks, [[2j, 3j], [0j, 1j]], 4, "map")
    assert list(merged) == [0j, 1j, 2j, 3j]


@pytest.mark.parametrize(
    "chunks, values, message",
    [
        ([[0, 1], [1, 2]], [[0, 1], [1, 2]], "point 1 comes from two sessions"),
        ([[0, 1], [3]], [[0, 1], [3]], "3 of 4 points"),
        ([[0, 1], [2, 3, 4]], [[0, 1], [2, 3, 4]], "5 of 4 points"),
        ([[0, 1], [2, 3]], [[0, 1], [2]], "gave 1 values for 2 points"),
    ],
    ids=["doubled", "missing", "extra", "short"],
)
def test_merge_points_refuses_missing_and_doubled(chunks, values, message):
    with pytest.raises(spice.SimulationError, match=message):
        calibrate.merge_points(chunks, values, 4, "map")


def test_merge_points_refuses_a_missing_session():
    with pytest.raises(ValueError):
        calibrate.merge_points([[0, 1], [2, 3]], [[0, 1]], 4, "map")


def test_read_points_of_one_session_by_its_indices():
    log = "point 5 1 0\npoint 4 0 1\n"
    assert list(calibrate.read_points(log, 8, "s", [4, 5])) == [1j, 1]
    with pytest.raises(spice.SimulationError, match="2 of 3 points"):
        calibrate.read_points(log, 8, "s", [4, 5, 6])
    with pytest.raises(spice.SimulationError, match="2 of 1 points"):
        calibrate.read_points(log, 8, "s", [4])


def test_point_steps_echo_the_given_numbers():
    steps = calibrate.point_steps([((0, 1), (0, 0)), ((1, 2), (0, 0))], 1.8, "v(a)", "c.progress", [7, 9])
    assert re.findall(r"echo point (\d+) ", steps) == ["7", "9"]
    assert re.findall(r'echo "(\d+)" >> c.progress', steps) == ["7", "9"]
    with pytest.raises(ValueError):
        calibrate.point_steps([((0, 1), (0, 0))], 1.8, "v(a)", None, [1, 2])


def test_a_failed_session_fails_the_map(simulated, tmp_path, monkeypatch):
    run = spice.run

    def flaky(deck, workdir, name="run", timeout=3600):
        if name == "ac_map_1":
            raise spice.SimulationError("ac_map_1.sp: simulation(s) aborted")
        return run(deck, workdir, name, timeout)

    monkeypatch.setattr(spice, "run", flaky)
    with pytest.raises(spice.SimulationError, match="aborted"):
        calibrate.ac_map(HEADER, "* no cells\n", tmp_path, jobs=4)


def test_a_session_losing_a_point_fails_the_map(simulated, tmp_path, monkeypatch):
    run = spice.run

    def lossy(deck, workdir, name="run", timeout=3600):
        log = run(deck, workdir, name, timeout)
        return re.sub(r"^point 70 .*\n", "", log, flags=re.M)

    monkeypatch.setattr(spice, "run", lossy)
    with pytest.raises(spice.SimulationError, match="ac_map_1 gave 63 of 64 points"):
        calibrate.ac_map(HEADER, "* no cells\n", tmp_path, jobs=4)


def test_an_op_from_the_transient_fallback_is_refused(simulated, tmp_path, monkeypatch):
    run = spice.run

    def fallback(deck, workdir, name="run", timeout=3600):
        log = run(deck, workdir, name, timeout)
        return ("Note: Transient op started\n" if name == "ac_map_2" else "") + log

    monkeypatch.setattr(spice, "run", fallback)
    with pytest.raises(spice.SimulationError, match="ac_map_2: an operating point failed and came from a transient"):
        calibrate.ac_map(HEADER, "* no cells\n", tmp_path, jobs=4)


def test_gmin_stepping_is_counted():
    assert calibrate.check_ops("Note: Starting dynamic gmin stepping\npoint 0 1 1\n" * 3, "s") == 3
    assert calibrate.check_ops("point 0 1 1\n", "s") == 0


def test_read_operating_point_known_answer(tmp_path):
    (tmp_path / "op.raw").write_text(OP_RAW)
    values = calibrate.read_operating_point(tmp_path / "op.raw")
    assert values["v(xdut.vcm)"] == 0.9 and values["i(vsense_p)"] == -1e-3 and len(values) == 5
    assert calibrate.nodeset_lines(values, 1.8) == ".nodeset v(xdut.vcm)=0.9\n"


def test_nodeset_leaves_out_pins_and_nets_at_a_rail():
    values = {"v(a)": 0.3, "v(b)": 0.02, "v(c)": 1.79, "v(d)": 1.7, "v(fine)": 0.9, "v(c_en)": 0.9,
              "v(i_sign)": 0.9, "v(c_q_mag5)": 0.9, "v(x.fine_b)": 0.9, "i(v1)": 0.9}
    assert calibrate.nodeset_lines(values, 1.8) == ".nodeset v(a)=0.3\n.nodeset v(d)=1.7\n.nodeset v(x.fine_b)=0.9\n"
    # every net at a rail, as in the model: nothing to set
    assert calibrate.nodeset_lines({"v(b)": 0.0, "v(c)": 1.8, "v(fine)": 0.9}, 1.8) == ""
    with pytest.raises(spice.SimulationError, match="no net voltage"):
        calibrate.nodeset_lines({"i(v1)": 0.0, "v(m.x#body)": 0.3}, 1.8)


@pytest.mark.parametrize(
    "text, message",
    [
        (None, "missing operating point"),
        ("garbage\n", "not an ascii raw file"),
        (OP_RAW.replace("Operating Point", "AC Analysis"), "not one operating point"),
        (OP_RAW.replace("\t-1.000000000000000e-03\n", ""), "4 values for 5 vectors"),
        (OP_RAW.replace("9.000000000000000e-01", "nan"), "not finite"),
    ],
)
def test_read_operating_point_refuses_bad_files(text, message, tmp_path):
    if text is not None:
        (tmp_path / "op.raw").write_text(text)
    with pytest.raises(spice.SimulationError, match=message):
        calibrate.read_operating_point(tmp_path / "op.raw")


def test_jobs_from_the_environment(monkeypatch, simulated, tmp_path, capsys):
    monkeypatch.setenv(calibrate.JOBS_VARIABLE, "5")
    assert calibrate.main(["--workdir", str(tmp_path)]) == 0
    assert "5 simulations at once" in capsys.readouterr().err
    assert sum("ac_map_4" in deck for deck in simulated) == 1
    monkeypatch.setenv(calibrate.JOBS_VARIABLE, "0")
    with pytest.raises(SystemExit):
        calibrate.main(["--workdir", str(tmp_path)])


def test_default_jobs_fit_four_corners_on_eight_cores(monkeypatch):
    monkeypatch.delenv(calibrate.JOBS_VARIABLE, raising=False)
    assert calibrate.DEFAULT_JOBS * 4 <= 8


# the output common mode of the -10 dBm record


def test_common_mode_figures_from_the_calibrated_record(simulated, tmp_path, capsys):
    assert calibrate.main(["--workdir", str(tmp_path), "--jobs", "2"]) == 0
    out = figures(capsys.readouterr().out)
    assert out["cm_start_mv"] == pytest.approx(CM_START_MV, rel=0.01)
    assert out["cm_end_mv"] == pytest.approx(CM_END_MV, rel=0.01)
    cm = [deck for deck in simulated if "_cm.txt" in deck]
    assert len(cm) == 1 and "* calibration transient tran_code_m10" in cm[0]
    assert ".save v(tank_p) v(tank_n) v(outp) v(outn)\n" in cm[0]
    assert "wrdata tran_code_m10_cm.txt (v(outp)+v(outn))/2" in cm[0]
    others = [deck for deck in simulated if "* calibration transient" in deck and deck not in cm]
    assert len(others) == 5 and all(".save v(tank_p) v(tank_n)\n" in deck for deck in others)


def test_cm_swings_known_answer(tmp_path):
    step = bench.PERIOD / bench.POINTS_PER_PERIOD
    time = np.arange(int(round(bench.STOP / step)) + 1) * step
    # a ramp before 1 ns must not count; 3 mV pk-pk in [1, 3] ns; a 0.5 mV step inside the last 2 ns
    values = np.where(time < bench.RAMP - step, 0.5, 0.9)
    values = values + np.where((time > bench.RAMP + 0.5e-9) & (time < bench.RAMP + 1.5e-9), 3e-3, 0)
    values = values + np.where(time > bench.STOP - 1e-9, 0.5e-3, 0)
    np.savetxt(tmp_path / "cm.txt", np.column_stack([time, values]))
    start, end = calibrate.cm_swings(tmp_path / "cm.txt")
    assert start == pytest.approx(3.0, abs=1e-6)
    assert end == pytest.approx(0.5, abs=1e-6)


def test_cm_swings_refuses_missing_short_and_gapped(tmp_path):
    with pytest.raises(spice.SimulationError, match="missing"):
        calibrate.cm_swings(tmp_path / "absent.txt")
    step = bench.PERIOD / bench.POINTS_PER_PERIOD
    time = np.arange(int(round(bench.STOP / step)) + 1) * step
    short = time[time < bench.STOP - 1e-9]
    np.savetxt(tmp_path / "short.txt", np.column_stack([short, np.zeros_like(short)]))
    with pytest.raises(spice.SimulationError, match="short of"):
        calibrate.cm_swings(tmp_path / "short.txt")
    late = time[time > bench.RAMP + 0.1e-9]
    np.savetxt(tmp_path / "late.txt", np.column_stack([late, np.zeros_like(late)]))
    with pytest.raises(spice.SimulationError, match="short of"):
        calibrate.cm_swings(tmp_path / "late.txt")
    gapped = np.delete(time, np.arange(400, 420))
    np.savetxt(tmp_path / "gapped.txt", np.column_stack([gapped, np.zeros_like(gapped)]))
    with pytest.raises(spice.SimulationError, match="gap"):
        calibrate.cm_swings(tmp_path / "gapped.txt")
    (tmp_path / "one.txt").write_text("0 0.9\n")
    with pytest.raises(spice.SimulationError, match="no record"):
        calibrate.cm_swings(tmp_path / "one.txt")


# the fine range


def test_weak_leakage_takes_the_fine_range(simulated, tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(sys.modules[__name__], "LEAKAGE", 0.0601 - 0.0453j)
    assert calibrate.main(["--workdir", str(tmp_path), "--jobs", "2"]) == 0
    captured = capsys.readouterr()
    out = figures(captured.out)
    assert out["fine"] == 1 and (out["code_i"], out["code_q"]) == (20, 15)
    assert out["predicted_fine_db"] > out["predicted_coarse_db"] + 10
    assert "fine range: map pick I +20 Q +15" in captured.err and "range fine, I +20 Q +15" in captured.err
    refine = titled(simulated, "calibration AC ac_refine_fine_")
    assert refine and all(set(re.findall(r"^alter vc_fine dc = (\S+)$", deck, re.M)) == {"1.8"} for deck in refine)
    transients = {re.search(r"^\* calibration transient (\S+)", deck, re.M).group(1): deck
                  for deck in simulated if "* calibration transient" in deck}
    for name, deck in transients.items():
        level = "1" if name.startswith("tran_code") else "0"
        assert f"vc_fine c_fine 0 dc {{vdd*{level}}}" in deck


def test_the_range_is_chosen_on_the_refined_residual(simulated, tmp_path, capsys, monkeypatch):
    # the fine map's pick at full scale predicts better than the coarse one, but with both
    # axes running the cross term spoils it, and only the refine sees that
    module = sys.modules[__name__]
    monkeypatch.setattr(module, "LEAKAGE", 0.18915 - 0.18915j)
    monkeypatch.setattr(module, "CROSS", 1e-5)
    assert calibrate.main(["--workdir", str(tmp_path), "--jobs", "2"]) == 0
    captured = capsys.readouterr()
    out = figures(captured.out)
    assert "fine range: map pick I +63 Q +63" in captured.err
    assert out["fine"] == 0 and (out["code_i"], out["code_q"]) == (19, 19)
    assert out["predicted_coarse_db"] > out["predicted_fine_db"]


def test_levels_pick_the_confirming_transients(simulated, tmp_path, capsys):
    assert calibrate.main(["--workdir", str(tmp_path), "--levels", "-10"]) == 0
    out = figures(capsys.readouterr().out)
    assert "cancel_db" in out and "cancel_m30_db" not in out and "cancel_p0_db" not in out
    assert len(titled(simulated, "calibration transient")) == 2
    assert calibrate.level_list("0") == ["m10", "p0"]
    for text in ("-20", "loud"):
        with pytest.raises(argparse.ArgumentTypeError):
            calibrate.level_list(text)


def test_a_range_far_from_the_leakage_is_not_refined():
    picks = {0: ((28, 29), 0.001), 1: ((63, 63), 0.1)}
    assert calibrate.ranges_to_refine(picks, 0.4) == [0]
    picks = {0: ((28, 29), 0.01), 1: ((63, 63), 0.02)}
    assert calibrate.ranges_to_refine(picks, 0.4) == [0, 1]
    # the better range is refined even when both are poor
    picks = {0: ((5, 5), 0.3), 1: ((20, 20), 0.2)}
    assert calibrate.ranges_to_refine(picks, 0.4) == [1]


# one channel


def test_one_channel_runs_at_its_frequency(simulated, tmp_path, capsys):
    assert calibrate.main(["--workdir", str(tmp_path), "--frequency", "2.47G"]) == 0
    out = figures(capsys.readouterr().out)
    assert out["frequency_ghz"] == pytest.approx(2.47)
    codes = (int(out["code_i"]), int(out["code_q"]))
    assert abs(residual(*codes, 0, 2.47e9)) < 0.01 * abs(LEAKAGE)
    ac = [deck for deck in simulated if "* calibration AC" in deck]
    assert ac and all("ac lin 1 2470000000 2470000000\n" in deck for deck in ac)
    transients = [deck for deck in simulated if "* calibration transient" in deck]
    assert len(transients) == 6
    assert all(f"sin({2 * np.pi * 2.47e9:.8g}*time)" in deck for deck in transients)
    assert all(f".tran {1 / (2.47e9 * 64):.6g} {bench.stop_time(2.47e9):.6g} " in deck for deck in transients)


@pytest.mark.parametrize("text", ["2.3G", "2.4836G", "2.44", "fast", "2.5e9"])
def test_a_frequency_outside_the_band_prints_no_figure(text, simulated, tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        calibrate.main(["--workdir", str(tmp_path), "--frequency", text])
    assert stop.value.code == 2
    captured = capsys.readouterr()
    assert captured.out == "" and "--frequency" in captured.err
    assert simulated == []


@pytest.mark.parametrize("text, value", [("2.44e9", 2.44e9), ("2440M", 2.44e9), ("2.4835G", 2.4835e9),
                                         ("2400MHz", 2.4e9)])
def test_frequency_forms(text, value):
    assert calibrate.band_frequency(text) == pytest.approx(value)


# the channel table


def read_table(path):
    lines = Path(path).read_text().splitlines()
    fields = lines[0].split(",")
    return [dict(zip(fields, line.split(","))) for line in lines[1:]]


def test_channel_table_of_three_channels(simulated, tmp_path, capsys):
    table = tmp_path / "out" / "table.csv"
    argv = ["--workdir", str(tmp_path), "--channels", "2.402G,2.44G,2480M", "--table", str(table), "--jobs", "2"]
    assert calibrate.main(argv) == 0
    out = figures(capsys.readouterr().out)
    rows = read_table(table)
    assert [row["frequency_ghz"] for row in rows] == ["2.402", "2.440", "2.480"]
    for row in rows:
        frequency = float(row["frequency_ghz"]) * 1e9
        codes = (int(row["code_i"]), int(row["code_q"]))
        assert row["range"] == "coarse" and row["confirmed_db"] != ""
        # the best pair on the stand-in's grid of codes at that channel
        best = min(calibrate.window(codes, 2), key=lambda pair: abs(residual(*pair, 0, frequency)))
        assert best == codes
        assert float(row["predicted_db"]) == pytest.approx(
            20 * np.log10(abs(LEAKAGE) / abs(residual(*codes, 0, frequency))), abs=0.01)
    assert out["channels"] == 3 and out["cancel_channel_db"] == pytest.approx(
        min(float(row["confirmed_db"]) for row in rows), abs=0.01)
    centre = next(row for row in rows if row["frequency_ghz"] == "2.440")
    held = min(20 * np.log10(abs(LEAKAGE) / abs(residual(int(centre["code_i"]), int(centre["code_q"]), 0, f)))
               for f in (2.402e9, 2.48e9))
    assert out["cancel_one_code_db"] == pytest.approx(held, abs=0.01)
    assert out["cancel_one_code_db"] < out["cancel_channel_db"] - 10
    # one map over the 40 channels, and each refine pair run once over them all
    ac = [deck for deck in simulated if "* calibration AC" in deck]
    assert all("ac lin 40 2402000000 2480000000\n" in deck for deck in ac)
    refined = [re.findall(r"^alter vc_i_mag0 dc", deck, re.M) for deck in ac if "ac_channels" in deck]
    assert refined
    transients = [deck for deck in simulated if "* calibration transient" in deck]
    assert len(transients) == 6
    for frequency in (2.402e9, 2.44e9, 2.48e9):
        runs = [deck for deck in transients if f"sin({2 * np.pi * frequency:.8g}*time)" in deck]
        assert len(runs) == 2 and all(f".tran {1 / (frequency * 64):.6g} " in deck for deck in runs)
    for row in rows:
        assert float(row["confirmed_db"]) == pytest.approx(float(row["predicted_db"]), abs=0.5)


def test_channel_table_of_every_channel_confirms_edges_and_centre(simulated, tmp_path, capsys):
    assert calibrate.main(["--workdir", str(tmp_path), "--channels", "--jobs", "4"]) == 0
    out = figures(capsys.readouterr().out)
    rows = read_table(tmp_path / calibrate.CHANNEL_TABLE)
    assert len(rows) == 40 and out["channels"] == 40
    assert [row["frequency_ghz"] for row in rows if row["confirmed_db"]] == ["2.402", "2.440", "2.480"]
    assert out["predicted_worst_db"] == pytest.approx(min(float(row["predicted_db"]) for row in rows), abs=0.01)


def test_a_table_that_cannot_be_written_stops_before_any_simulation(simulated, tmp_path, capsys):
    blocker = tmp_path / "file"
    blocker.write_text("")
    argv = ["--workdir", str(tmp_path), "--channels", "2.44G", "--table", str(blocker / "table.csv")]
    assert calibrate.main(argv) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "the channel table cannot be written" in captured.err
    assert simulated == []


@pytest.mark.parametrize("text, message", [("2.441G", "not a channel centre"), ("2.44G,2.44G", "named twice"),
                                           ("2.44G,x", "not a frequency"), ("2.5G", "not a channel centre")])
def test_channel_list_refused(text, message):
    with pytest.raises(argparse.ArgumentTypeError, match=message):
        calibrate.channel_list(text)


def test_frequency_and_channels_do_not_go_together(simulated, tmp_path):
    with pytest.raises(SystemExit):
        calibrate.main(["--workdir", str(tmp_path), "--frequency", "2.44G", "--channels"])
    assert calibrate.main(["--workdir", str(tmp_path), "--table", str(tmp_path / "t.csv")]) == 1
    assert simulated == []


def test_ac_command_needs_even_steps():
    assert calibrate.ac_command() == "ac lin 1 2440000000 2440000000\n"
    assert calibrate.ac_command(calibrate.channel_frequencies()) == "ac lin 40 2402000000 2480000000\n"
    with pytest.raises(ValueError, match="even steps"):
        calibrate.ac_command([2.402e9, 2.44e9, 2.48e9])


def test_read_points_over_frequency():
    log = "point 1 1 2 3 4\npoint 0 5 6 7 8\n"
    values = calibrate.read_points(log, 2, "s", width=2)
    assert values.shape == (2, 2) and list(values[1]) == [1 + 3j, 2 + 4j]
    with pytest.raises(spice.SimulationError, match="holds 4 numbers, not 6"):
        calibrate.read_points(log, 2, "s", width=3)
