import re
from pathlib import Path

import numpy as np
import pytest

from canceller import bench, calibrate, spice

CASES = Path(__file__).parent / "cases"
HEADER = "* no models\n.param vdd=1.8\n"

# a linear stand-in for the canceller: residual per volt of source at signed codes (i, q)
LEAKAGE = 0.2805 - 0.2897j
I_STEP = -0.01
Q_STEP = 0.01j


def residual(code_i, code_q):
    return LEAKAGE + I_STEP * code_i + Q_STEP * code_q


def signed(levels, axis):
    magnitude = sum(levels.get(f"{axis}_mag{bit}", 0) << bit for bit in range(6))
    return -magnitude if levels.get(f"{axis}_sign") else magnitude


def fake_run(decks):
    """A spice.run that answers AC points and writes transient records from the linear stand-in."""

    def run(deck, workdir, name="run", timeout=3600):
        decks.append(deck)
        Path(workdir).mkdir(parents=True, exist_ok=True)
        levels = {}
        for match in re.finditer(r"^vc_(\w+?_\w+) \S+ 0 dc \{vdd\*(\d)\}$", deck, re.M):
            levels[match.group(1)] = int(match.group(2))
        lines = []
        for line in deck.splitlines():
            alter = re.match(r"alter vc_(\w+?_\w+) dc = (\S+)", line)
            if alter:
                levels[alter.group(1)] = 1 if float(alter.group(2)) > 0 else 0
            counter = re.match(r'echo "(\d+)" >> (\S+)', line)
            if counter:
                with open(Path(workdir) / counter.group(2), "a") as handle:
                    handle.write(counter.group(1) + "\n")
            point = re.match(r'echo "point (\d+) ', line)
            if point:
                value = residual(signed(levels, "i"), signed(levels, "q"))
                lines.append(f"point {point.group(1)} {value.real:.9g} {value.imag:.9g}")
        amplitude = re.search(r"^btx txsrc 0 v = (\S+?)\*", deck, re.M)
        if amplitude:
            count = bench.PERIODS * bench.POINTS_PER_PERIOD
            phase = 2 * np.pi * np.arange(count) / bench.POINTS_PER_PERIOD
            value = residual(signed(levels, "i"), signed(levels, "q")) * float(amplitude.group(1))
            wave = np.real(value * np.exp(1j * phase))
            np.savetxt(Path(workdir) / f"{name}.txt", np.column_stack([np.arange(count) * 1e-12, wave]))
        return "\n".join(lines) + "\n"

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


def test_every_deck_runs_enabled_in_the_coarse_range(simulated, tmp_path):
    assert calibrate.main(["--workdir", str(tmp_path)]) == 0
    assert len(simulated) == 8
    for deck in simulated:
        assert "vc_en c_en 0 dc {vdd*1}" in deck and "rc_en c_en en 1k" in deck
        assert "vc_fine c_fine 0 dc {vdd*0}" in deck and "rc_fine c_fine fine 1k" in deck
        assert "alter vc_en" not in deck and "alter vc_fine" not in deck


def test_user_fixture_reaches_every_deck(simulated, tmp_path, capsys):
    fixture = CASES / "fixture_good.spice"
    assert calibrate.main(["--workdir", str(tmp_path), "--fixture", str(fixture)]) == 0
    out = figures(capsys.readouterr().out)
    assert (out["code_i"], out["code_q"]) == (28, 29)
    assert out["cancel_db"] == pytest.approx(20 * np.log10(abs(LEAKAGE) / abs(residual(28, 29))), abs=0.01)
    assert len(simulated) == 1 + 1 + 6
    assert all("rtank tank_p tank_n 300" in deck and "413.254" not in deck for deck in simulated)


def test_progress_goes_to_stderr_only(simulated, tmp_path, capsys):
    assert calibrate.main(["--workdir", str(tmp_path)]) == 0
    captured = capsys.readouterr()
    assert set(figures(captured.out)) == {
        "code_i", "code_q", "leak_fs_pct", "leak_angle_deg", "predicted_db",
        "cancel_db", "cancel_m30_db", "cancel_p0_db", "prediction_error_db",
    }
    assert len(captured.out.splitlines()) == 9
    err = captured.err
    assert "AC map: 256 points" in err and "AC map: 256 of 256 points" in err and "AC map: done" in err
    assert re.search(r"refine round 1: 49 pairs around I \+28 Q \+29", err)
    assert re.search(r"refine round 1: best I \+28 Q \+29, residual", err)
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


def test_bench_fixtures_pass():
    calibrate.check_fixture(bench.fixture(), "bench")
    calibrate.check_fixture((CASES / "fixture_good.spice").read_text(), "good")


GOOD = (CASES / "fixture_good.spice").read_text()


@pytest.mark.parametrize(
    "text, message",
    [
        (GOOD.replace(".ends coupler\n", ""), ".subckt without .ends"),
        (GOOD + ".ends\n", ".ends without .subckt"),
        (GOOD + ".control\nac lin 1 1e9 1e9\n.endc\n", "cannot hold .control"),
        (GOOD + ".tran 1p 1n\n", "cannot hold .tran"),
        (GOOD + "zbad tank_p 0 1\n", "zbad is not an element"),
        (GOOD + "1k tank_p 0\n", "1k is not an element"),
        (GOOD.replace("vsense_n tank_n outn 0", "vsense_n outn tank_n 0"), "vsense_n must run from tank_n to outn"),
        (GOOD.replace("vsense_n tank_n outn 0", ""), "no sense source vsense_n"),
        (re.sub(r"tank_n", "tank_m", GOOD).replace("vsense_n tank_m", "vsense_n tank_n"), "connected to tank_n"),
        (GOOD.replace("xleak tap", "xleak txsrc"), "connected to tap"),
        (GOOD + "rtx tap 0 50\n", "name of a bench element"),
        (GOOD + "RTANK tank_p tank_n 1k\n", "defined twice"),
        ("+ 1p\n" + GOOD, "continuation with nothing before it"),
    ],
)
def test_malformed_fixture_refused(text, message):
    with pytest.raises(calibrate.FixtureError, match=re.escape(message)):
        calibrate.check_fixture(text)


def test_continued_and_commented_cards_are_read():
    cards = calibrate.fixture_cards("* title\nr1 a b ; note\n+ 1k\nc1 a 0 $ trailing\n+ 1p\n")
    assert cards == [(2, ["r1", "a", "b", "1k"]), (4, ["c1", "a", "0", "1p"])]
