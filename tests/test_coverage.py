import cmath
import math
import re

import numpy as np
import pytest

from canceller import bench, calibrate, coverage, spice
from canceller.measure import MeasurementError, rejection_db
from canceller.search import SearchError, signed_codes

# a stand-in canceller current in A/V: zero-code feedthrough, a step per code of each axis and a small cross term
FEEDTHROUGH = 3e-7 + 1e-7j
I_STEP = -4e-5
Q_STEP = -3.9e-5j
CROSS = 2e-9 + 1e-9j


def current(code_i, code_q):
    return FEEDTHROUGH + I_STEP * code_i + Q_STEP * code_q + CROSS * code_i * code_q


def maps():
    codes = [-magnitude if sign else magnitude for sign, magnitude in signed_codes()]
    return np.array([current(code, 0) for code in codes]), np.array([current(0, code) for code in codes])


def test_full_scale_is_the_weaker_axis_in_both_orders():
    i_map, q_map = maps()
    assert coverage.full_scale(i_map, q_map) == pytest.approx(abs(FEEDTHROUGH + 63 * Q_STEP))
    assert coverage.full_scale(q_map, i_map) == pytest.approx(abs(FEEDTHROUGH + 63 * Q_STEP))
    assert coverage.full_scale(i_map, q_map) == pytest.approx(2.457e-3, rel=1e-3)


def test_plane_points_known_answer():
    points = coverage.plane_points(2.0, 3j)
    assert len(points) == 8 * 24
    assert [magnitude for magnitude, _, _ in points[::24]] == [5, 10, 20, 35, 50, 70, 85, 100]
    assert [angle for _, angle, _ in points[:24]] == list(range(0, 360, 15))
    table = {(magnitude, angle): leakage for magnitude, angle, leakage in points}
    assert table[50, 0] == pytest.approx(-1j)
    assert table[100, 90] == pytest.approx(2.0)
    assert table[5, 180] == pytest.approx(0.1j)
    assert all(abs(leakage) == pytest.approx(magnitude / 50) for magnitude, _, leakage in points)


@pytest.mark.parametrize("scale, reference", [(0.0, 1.0), (math.nan, 1.0), (1.0, 0), (1.0, complex(math.inf, 0))])
def test_plane_points_refuse_a_degenerate_scale(scale, reference):
    with pytest.raises(MeasurementError):
        coverage.plane_points(scale, reference)


def test_choose_cancels_the_leakage_current():
    i_map, q_map = maps()
    leakage = -(I_STEP * 10 + Q_STEP * -20) - FEEDTHROUGH + 1e-8
    i_state, q_state, predicted = coverage.choose(i_map, q_map, leakage)
    assert (i_state, q_state) == ((0, 10), (1, 20))
    # the feedthrough sits in both maps and is counted once
    assert predicted == pytest.approx(1e-8, abs=1e-12)


def test_choose_follows_the_sign_of_the_leakage():
    i_map, q_map = maps()
    leakage = -(I_STEP * 30 + Q_STEP * 5)
    i_state, q_state, _ = coverage.choose(i_map, q_map, leakage)
    assert (i_state, q_state) == ((0, 30), (0, 5))
    i_state, q_state, _ = coverage.choose(i_map, q_map, -leakage)
    assert (i_state[0], i_state[1], q_state[0], q_state[1]) == (1, 30, 1, 5)


@pytest.mark.parametrize("cut", ["i", "q"])
def test_choose_refuses_a_short_map(cut):
    i_map, q_map = maps()
    if cut == "i":
        i_map = i_map[:127]
    else:
        q_map = q_map[:127]
    with pytest.raises(MeasurementError, match="expected 128"):
        coverage.choose(i_map, q_map, 1e-4)


def test_choose_refuses_a_map_with_nan():
    i_map, q_map = maps()
    q_map[5] = complex(math.nan, 0)
    with pytest.raises(SearchError):
        coverage.choose(i_map, q_map, 1e-4)


def test_current_deck_holds_the_outputs_and_sets_both_codes():
    deck = coverage.current_deck("* models\n.param vdd=1.8\n", "* cells\n", "direct",
                                 [((1, 5), (0, 40)), ((0, 0), (0, 0))], "direct.progress")
    assert bench.HELD_OUTPUTS in deck
    assert "tank" not in deck
    assert deck.count("ac lin 1 2440000000 2440000000") == 2
    assert deck.count("destroy all") == 2
    assert "real(i(vsense_p) - i(vsense_n))" in deck
    first = deck.split("ac lin")[0]
    assert "alter vc_i_sign dc = 1.8" in first
    assert "alter vc_i_mag0 dc = 1.8" in first and "alter vc_i_mag2 dc = 1.8" in first
    assert "alter vc_i_mag1 dc = 0" in first
    assert "alter vc_q_sign dc = 0" in first
    assert "alter vc_q_mag5 dc = 1.8" in first and "alter vc_q_mag3 dc = 1.8" in first
    assert "alter vc_q_mag4 dc = 0" in first


def test_read_points_known_answer():
    log = "ngspice banner\npoint 1 -2.5e-4 1e-6\nnoise line\npoint 0 1e-3 -2e-3\n"
    values = calibrate.read_points(log, 2, "direct")
    assert list(values) == [1e-3 - 2e-3j, -2.5e-4 + 1e-6j]


@pytest.mark.parametrize(
    "log, message",
    [
        ("point 0 1e-3 2e-3\n", "1 of 2 points"),
        ("point 0 1e-3 2e-3\npoint 1 1e-3\n", "holds 1 numbers, not 2"),
        ("point 0 1e-3 2e-3\npoint 1 1e-3 x\n", "unparsed"),
        ("point 0 1e-3 2e-3\npoint 1 nan 0\n", "not finite"),
        ("point 0 1e-3 2e-3\npoint 0 1e-3 2e-3\npoint 1 0 0\n", "twice"),
        ("point 0 1e-3 2e-3\npoint 2 0 0\n", "2 of 2 points"),
    ],
)
def test_garbled_session_fails(log, message):
    with pytest.raises(spice.SimulationError, match=message):
        calibrate.read_points(log, 2, "direct")


def test_session_mismatch_fails():
    state = ((0, 0), (0, 0))
    coverage.check_session({state: 1e-6}, {state: 1e-6 + 1e-8}, 1e-3, "tt_27C_1v80")
    with pytest.raises(spice.SimulationError, match="I \\+0 Q \\+0"):
        coverage.check_session({state: 1e-6}, {state: 1e-6 + 2e-7}, 1e-3, "tt_27C_1v80")


def fake_ac(deck, workdir, name="run", timeout=3600):
    assert bench.HELD_OUTPUTS in deck
    levels = {}
    lines = []
    for line in deck.splitlines():
        alter = re.match(r"alter vc_(\w+?_\w+) dc = (\S+)", line)
        if alter:
            levels[alter.group(1)] = 1 if float(alter.group(2)) > 0 else 0
        point = re.match(r"echo point (\d+) ", line)
        if point:
            codes = []
            for axis in ("i", "q"):
                magnitude = sum(levels.get(f"{axis}_mag{bit}", 0) << bit for bit in range(6))
                codes.append(-magnitude if levels.get(f"{axis}_sign") else magnitude)
            value = current(*codes)
            lines.append(f"point {point.group(1)} {value.real:.12g} {value.imag:.12g}")
    fake_ac.decks[name] = deck
    return "\n".join(lines) + "\n"


@pytest.fixture
def simulated(monkeypatch):
    fake_ac.decks = {}
    monkeypatch.setattr(spice, "run", fake_ac)
    monkeypatch.setattr(spice, "header", lambda corner: "* no models\n.param vdd=1.8\n")
    monkeypatch.setattr(spice, "leaf_netlist", lambda core=None: "* no cells\n")
    monkeypatch.setattr(spice, "top_netlist", lambda: "")
    monkeypatch.setattr(calibrate, "POLL", 0.01)
    return fake_ac.decks


def test_sweep_checks_each_distinct_pick_once(simulated, tmp_path):
    rows = coverage.sweep("tt_27C_1v80", "core.spice", tmp_path)
    assert len(rows) == 192
    assert simulated["current_map"].count("ac lin") == 256
    scale = abs(current(0, 63))
    unit = I_STEP / abs(I_STEP)
    for row in rows:
        leakage = -row["magnitude_pct"] / 100 * scale * cmath.exp(1j * math.radians(row["angle_deg"])) * unit
        expected = leakage + current(row["code_i"], row["code_q"])
        assert row["direct_db"] == pytest.approx(rejection_db(leakage, expected), abs=1e-6)
    assert any(abs(row["direct_db"] - row["predicted_db"]) > 0.1 for row in rows)

    # 0 degrees is cancelled by I alone, 90 degrees by Q alone
    table = {(row["magnitude_pct"], row["angle_deg"]): row for row in rows}
    assert (table[100, 0]["code_i"], table[100, 0]["code_q"]) == (61, 0)
    assert (table[35, 90]["code_i"], table[35, 90]["code_q"]) == (0, 22)
    assert (table[35, 270]["code_i"], table[35, 270]["code_q"]) == (0, -22)

    distinct = {(row["code_i"], row["code_q"]) for row in rows}
    references = {(0, 0), (63, 0), (0, 63)}
    assert simulated["direct"].count("ac lin") == len(distinct | references)
    assert (tmp_path / "tt_27C_1v80" / "header.spice").is_file()


def test_sweep_runs_a_repeated_pair_once(simulated, tmp_path, monkeypatch):
    plane = coverage.plane_points
    monkeypatch.setattr(coverage, "plane_points", lambda scale, reference: plane(scale, reference) * 2)
    rows = coverage.sweep("tt_27C_1v80", "core.spice", tmp_path)
    assert len(rows) == 384
    distinct = {(row["code_i"], row["code_q"]) for row in rows}
    assert len(distinct) <= 192
    assert simulated["direct"].count("ac lin") == len(distinct | {(0, 0), (63, 0), (0, 63)})


def rows_of(corner, values):
    return [
        {"corner": corner, "magnitude_pct": 5 * (index + 1), "angle_deg": 15 * index, "code_i": index - 3,
         "code_q": 2 * index, "predicted_db": value + 1.0, "direct_db": value}
        for index, value in enumerate(values)
    ]


def test_record_round_trip_and_worst_in_both_orders(tmp_path):
    for values, worst_index in (([41.0, 22.5, 37.0], 1), ([22.5, 41.0, 37.0], 0), ([37.0, 41.0, 22.5], 2)):
        path = tmp_path / "tt_27C_1v80.csv"
        coverage.write_rows(path, rows_of("tt_27C_1v80", values))
        rows = coverage.read_rows(path, "tt_27C_1v80")
        assert rows == rows_of("tt_27C_1v80", values)
        assert coverage.worst(rows) == rows_of("tt_27C_1v80", values)[worst_index]


def test_summary_names_each_corners_worst():
    lines = coverage.summary({"tt_27C_1v80": rows_of("tt_27C_1v80", [40.0, 31.25]),
                              "ff_85C_1v98": rows_of("ff_85C_1v98", [28.5, 33.0])})
    assert re.search(r"^tt_27C_1v80\s+31\.2\s+32\.2\s+10\s+15\s+-2\s+\+2$", "\n".join(lines), re.M)
    assert re.search(r"^ff_85C_1v98\s+28\.5\s+29\.5\s+5\s+0\s+-3\s+\+0$", "\n".join(lines), re.M)
    assert lines[0] == ("Worst direct cancellation per corner, canceller current on the extracted core,"
                        " map pick without refinement")


GOOD = "corner,magnitude_pct,angle_deg,code_i,code_q,predicted_db,direct_db\ntt_27C_1v80,5,0,1,2,30.0,29.0\n"


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "header"),
        (GOOD.replace("direct_db", "direct"), "header"),
        (GOOD.splitlines()[0] + "\n", "no rows"),
        (GOOD.replace(",29.0", ""), "6 fields"),
        (GOOD.replace("29.0", "29.0x"), "unreadable"),
        (GOOD.replace(",1,2,", ",1.5,2,"), "unreadable"),
        (GOOD.replace("29.0", "nan"), "not finite"),
        (GOOD.replace("tt_27C_1v80,5", "ff_85C_1v98,5"), "expected tt_27C_1v80"),
    ],
)
def test_garbled_record_fails(text, message, tmp_path):
    path = tmp_path / "tt_27C_1v80.csv"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        coverage.read_rows(path, "tt_27C_1v80")


def test_missing_record_fails(tmp_path, capsys):
    with pytest.raises(MeasurementError, match="no coverage record"):
        coverage.read_rows(tmp_path / "absent.csv")
    assert coverage.main(["--summary", "--out", str(tmp_path), "--corners", "tt_27C_1v80"]) == 1
    assert capsys.readouterr().out == ""


def test_failed_corner_fails_the_run(tmp_path, monkeypatch, capsys):
    (tmp_path / "ss_85C_1v62.csv").write_text(GOOD)

    def sweep(corner, core, workdir):
        if corner == "ss_85C_1v62":
            raise spice.SimulationError("current_map.sp: singular matrix")
        return rows_of(corner, [35.0, 30.0])

    monkeypatch.setattr(coverage, "sweep", sweep)
    argv = ["--out", str(tmp_path), "--workdir", str(tmp_path / "runs"), "--corners", "tt_27C_1v80", "ss_85C_1v62"]
    assert coverage.main(argv) == 1
    captured = capsys.readouterr()
    assert "singular matrix" in captured.err
    assert not (tmp_path / "ss_85C_1v62.csv").exists()
    assert re.search(r"^tt_27C_1v80\s+30\.0", captured.out, re.M)
    assert "ss_85C_1v62" not in captured.out
