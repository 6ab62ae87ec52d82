"""Crossing runner: model headers, deck assembly, figures and the summary table."""

from pathlib import Path

import pytest

from canceller import crossed, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "crossed"
LINEARITY = crossed.BENCHES["linearity"].figures


@pytest.fixture
def kit(tmp_path, monkeypatch):
    """An empty copy of the kit's combined model tree, enough for the header's file checks."""
    combined = tmp_path / "sky130A" / "libs.tech" / "combined"
    names = [f"continuous/models_{group}.spice" for group in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    for process in crossed.PROCESSES:
        names += [
            f"continuous/parameters_fet_{process}.spice",
            f"corners/{process}.spice",
            f"corners/{process}/specialized_cells.spice",
        ]
    for level in ("low", "nom", "high"):
        names += [f"continuous/parameters_res_{level}.spice", f"continuous/parameters_cap_{level}.spice"]
    for rescap in ("res_typical__cap_typical", "res_low__cap_low", "res_high__cap_high"):
        names += [f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    for name in names:
        (combined / name).parent.mkdir(parents=True, exist_ok=True)
        (combined / name).write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return combined


def includes(text):
    return [line.split("/combined/", 1)[1] for line in text.splitlines() if line.startswith(".include")]


# model headers
def test_header_of_slow_cold_low_passives(kit):
    text = crossed.header("slow_cold_low_passives", ("ss", 1.62, -40, "low", "low"))
    assert includes(text) == [
        "continuous/parameters_fet_ss.spice",
        "continuous/parameters_res_low.spice",
        "continuous/parameters_cap_low.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        "corners/ss.spice",
        "corners/ss/specialized_cells.spice",
        "rescap/res_low__cap_low.spice",
        "rescap/res_low__cap_low__lin.spice",
    ]
    lines = text.splitlines()
    assert ".temp -40" in lines and ".param vdd=1.62" in lines
    assert ".param MC_MM_SWITCH=0" in lines


def test_header_of_skewed_typical(kit):
    text = crossed.header("fs_27C_1v80", ("fs", 1.8, 27, "typ", "typ"))
    assert "continuous/parameters_fet_fs.spice" in includes(text)
    assert "continuous/parameters_res_nom.spice" in includes(text)
    assert "rescap/res_typical__cap_typical.spice" in includes(text)
    assert "corners/fs/specialized_cells.spice" in includes(text)
    assert ".temp 27" in text.splitlines() and ".param vdd=1.8" in text.splitlines()


def test_header_matches_spice_header_at_locked_corners(kit):
    for corner in spice.CORNERS:
        assert crossed.header(corner, spice.CORNERS[corner]) == spice.header(corner)


def test_header_adds_deck_parameters(kit):
    text = crossed.header("sf_27C_1v80", crossed.CROSSINGS["sf_27C_1v80"], {"ramp_us": 0.1})
    assert text.splitlines()[-1] == ".param ramp_us=0.1"


def test_every_crossing_has_a_header_and_none_is_a_locked_corner(kit):
    for name, crossing in crossed.CROSSINGS.items():
        crossed.header(name, crossing)
        assert crossing not in spice.CORNERS.values()


@pytest.mark.parametrize(
    "crossing",
    [
        ("ss", 2.0, -40, "low", "low"),
        ("ss", 1.62, 125, "low", "low"),
        ("xx", 1.8, 27, "typ", "typ"),
        ("tt", 1.8, 27, "typ", "high"),
        ("tt", 1.8, 27, "mid", "mid"),
    ],
)
def test_header_refuses_crossings_outside_the_ranges(kit, crossing):
    with pytest.raises(crossed.CrossingError):
        crossed.header("bad", crossing)


def test_header_fails_on_a_missing_model_file(kit):
    (kit / "rescap" / "res_high__cap_high__lin.spice").unlink()
    with pytest.raises(crossed.CrossingError, match="res_high__cap_high__lin"):
        crossed.header("ff_85C_1v98_high", crossed.CROSSINGS["ff_85C_1v98_high"])


def test_unknown_crossing_fails():
    with pytest.raises(crossed.CrossingError, match="unknown"):
        crossed.conditions("tt_150C_1v80")


# deck assembly
def test_deck_drops_the_netlist_and_inlines_includes():
    deck = crossed.runnable_deck(CASES / "deck.spice", "* models\n.param vdd=1.8\n", "* cells\n")
    lines = deck.splitlines()
    assert lines[0] == "Test deck for the crossing runner"
    assert lines[1:4] == ["* models", ".param vdd=1.8", "* cells"]
    assert "rpart vdd 0 1k" in lines and "cleaf vdd 0 1p" in lines
    assert not any(line.lower().startswith(".include") for line in lines)
    assert lines[-1] == ".end"


def test_deck_with_a_missing_include_fails():
    with pytest.raises(crossed.CrossingError, match="absent.spice"):
        crossed.runnable_deck(CASES / "broken_deck.spice", "", "")


# figures
def test_figures_known_answer():
    text = "Note: something\nnoise_pa = 59.8711\nsupply_a            =  -5.84e-03 from= 7e-09\n"
    assert crossed.read_figures(text, ("noise_pa",), "log") == {"noise_pa": pytest.approx(59.8711)}


def test_missing_figure_fails():
    text = (CASES / "linearity_output.txt").read_text()
    with pytest.raises(crossed.CrossingError, match="no sign_error_deg"):
        crossed.read_figures(text, LINEARITY, "linearity")


def test_linearity_figures_include_the_fine_range():
    text = (CASES / "linearity_output.txt").read_text()
    text += "sign_error_deg = 0.03\nfull_scale_fine_ma = 0.21\nfine_ratio = 0.27\nfine_ratio_i = 0.28\nfine_ratio_q = 0.27\n"
    figures = crossed.read_figures(text, LINEARITY, "linearity")
    assert figures["full_scale_fine_ma"] == pytest.approx(0.21) and figures["fine_ratio"] == pytest.approx(0.27)


@pytest.mark.parametrize("line", ["noise_pa = 5x9", "noise_pa = nan", "noise_pa = inf"])
def test_garbled_figure_fails(line):
    with pytest.raises(crossed.CrossingError):
        crossed.read_figures(line + "\n", ("noise_pa",), "log")


def test_figure_printed_twice_differently_fails():
    with pytest.raises(crossed.CrossingError, match="twice"):
        crossed.read_figures("supply_ma = 5.8\nsupply_ma = 6.1\n", ("supply_ma",), "log")


# limits
def test_limits_of_the_project():
    limits = crossed.read_limits()
    assert (limits["linearity.full_scale_ma"].low, limits["linearity.full_scale_ma"].high) == (0.6, None)
    assert limits["linearity.compression_db"].high == 0.5
    assert limits["linearity.sign_error_deg"].high == 5
    assert limits["startup.startup_us"].high == 1
    assert limits["calibrate.cancel_db"].low == 25 and not limits["calibrate.cancel_db"].corners
    assert limits["supply.supply_ma"].corners == ("tt_27C_1v80",)
    assert crossed.startup_ramps() == [0.1, 10.0]


def test_every_corner_row_wins_and_tighter_bound_kept():
    limits = crossed.read_limits([CASES / "limits.toml"])
    cancel = limits["calibrate.cancel_db"]
    assert (cancel.low, cancel.high, cancel.corners) == (22, None, ())
    assert limits["supply.supply_ma"].text() == "at most 9 mA at tt_27C_1v80 only"
    assert limits["calibrate.leak_fs_pct"].text() == "65 to 75 % at tt_27C_1v80 only"


def test_limit_margin_and_holds():
    floor = crossed.Limit(low=0.6)
    ceiling = crossed.Limit(high=0.5)
    assert floor.margin(0.9) == pytest.approx(0.5) and floor.holds(0.9)
    assert ceiling.margin(0.6) == pytest.approx(-0.2) and not ceiling.holds(0.6)
    assert not floor.holds(0.59) and ceiling.holds(0.5)


# table
def test_table_marks_a_miss_and_a_failed_run():
    limits = crossed.read_limits([CASES / "limits.toml"])
    results = {
        ("ss_n40C_1v98_high", "calibrate"): {"cancel_db": 21.0, "leak_fs_pct": 95.0},
        ("ff_85C_1v62_low", "calibrate"): {"cancel_db": 30.0},
        ("ff_85C_1v62_low", "supply"): {"supply_ma": 9.5},
        ("sf_27C_1v80", "noise"): crossed.CrossingError("no noise_pa"),
    }
    rows = crossed.summary_rows(results, limits)
    holds = {(row["crossing"], row["bench"], row["figure"]): row["holds"] for row in rows}
    assert holds["ss_n40C_1v98_high", "calibrate", "cancel_db"] == "no"
    assert holds["ff_85C_1v62_low", "calibrate", "cancel_db"] == "yes"
    assert holds["ss_n40C_1v98_high", "calibrate", "leak_fs_pct"] == "not judged"
    assert holds["ff_85C_1v62_low", "supply", "supply_ma"] == "not judged"
    assert holds["sf_27C_1v80", "noise", ""] == "run failed"
    assert [row["crossing"] for row in crossed.misses(rows)] == ["ss_n40C_1v98_high"]
    table = crossed.format_table(rows)
    assert "MISS ss_n40C_1v98_high calibrate: cancel_db = 21, limit at least 22 dB" in table
    assert "MISS ff_85C_1v62_low" not in table


def test_row_naming_its_corner_is_judged_there():
    limits = crossed.read_limits([CASES / "limits.toml"])
    rows = crossed.summary_rows({("tt_27C_1v80", "supply"): {"supply_ma": 9.5}}, limits)
    assert rows[0]["holds"] == "no"


def test_summary_file(tmp_path):
    rows = crossed.summary_rows({("fs_27C_1v80", "noise"): {"noise_pa": 61.234}}, crossed.read_limits())
    crossed.write_summary(rows, tmp_path / "summary.csv")
    assert (tmp_path / "summary.csv").read_text().splitlines() == [
        "crossing,bench,figure,value,limit,holds",
        "fs_27C_1v80,noise,noise_pa,61.23,at most 80 pA/rtHz,yes",
    ]


# worst pick
def linearity_figures(full_scale, compression):
    return {
        "full_scale_ma": full_scale,
        "full_scale_i_ma": full_scale,
        "full_scale_q_ma": 1.0,
        "compression_db": compression,
        "sign_error_deg": 0.03,
    }


@pytest.mark.parametrize("order", [1, -1])
def test_worst_crossings_in_both_orders(order):
    limits = crossed.read_limits()
    figures = {
        "a": linearity_figures(1.0, 0.10),
        "b": linearity_figures(0.70, 0.20),  # full scale 17 % over its floor
        "c": linearity_figures(0.90, 0.45),  # compression 10 % under its ceiling
        "d": linearity_figures(1.2, 0.05),
    }
    ordered = dict(list(figures.items())[::order])
    assert crossed.worst_crossings(ordered, limits) == ["c", "b"]


def test_worst_crossings_needs_a_limit():
    with pytest.raises(crossed.CrossingError):
        crossed.worst_crossings({"a": {"full_scale_q_ma": 1.0}}, crossed.read_limits())


# command
def test_command_fails_without_the_core(tmp_path, capsys):
    status = crossed.main(["--out", str(tmp_path), "--core", str(tmp_path / "absent.spice"), "--benches", "noise"])
    assert status == 1
    assert "no core netlist" in capsys.readouterr().err


def test_command_refuses_an_unknown_bench(tmp_path):
    assert crossed.main(["--out", str(tmp_path), "--benches", "noise,bogus"]) == 1


def test_calibration_without_linearity_fails(tmp_path, kit, capsys):
    (tmp_path / "core.spice").write_text("* core\n")
    status = crossed.main(["--out", str(tmp_path / "out"), "--core", str(tmp_path / "core.spice"), "--benches", "calibrate"])
    assert status == 1
    assert "no linearity figures" in capsys.readouterr().out
