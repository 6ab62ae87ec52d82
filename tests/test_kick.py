import math

import numpy as np
import pytest

from canceller import kick, spice
from canceller.kick import KickError

STEP = 5e-12


def ringing(time, amplitude, tau, frequency):
    """A sine that starts at the kick and decays (tau > 0) or grows (tau < 0)."""
    after = np.clip(time - kick.KICK, 0, None)
    return np.where(time >= kick.KICK, amplitude * np.exp(-after / tau) * np.sin(2 * np.pi * frequency * after), 0.0)


def record(cm=(5e-3, 3e-9, 7e9), dm=(8e-3, 1e-9, 2.5e9), stop=None):
    """Time, v(outp) and v(outn) at 1.8 V from a common and a differential ringing."""
    stop = kick.KICK + kick.RECORD if stop is None else stop
    time = np.arange(int(round(stop / STEP)) + 1) * STEP
    common, differential = ringing(time, *cm), ringing(time, *dm)
    return time, 1.8 + common + differential / 2, 1.8 + common - differential / 2


# modes and one run

def test_modes_split_common_and_differential():
    result = kick.modes([1.9, 1.8], [1.7, 1.8])
    assert result["cm"] == pytest.approx([1.8, 1.8]) and result["dm"] == pytest.approx([0.2, 0.0])


@pytest.mark.parametrize("tau_cm, tau_dm", [(3e-9, 1e-9), (1e-9, 3e-9), (6e-9, 2e-9)])
def test_decaying_modes_give_ratio_and_tau(tau_cm, tau_dm):
    result = kick.state_figures(*record(cm=(5e-3, tau_cm, 7e9), dm=(8e-3, tau_dm, 2.5e9)))
    # 8 ns holds whole cycles at both frequencies, so the late window repeats the early one's phase
    assert result["cm"]["ratio"] == pytest.approx(math.exp(-8e-9 / tau_cm), rel=0.05)
    assert result["dm"]["ratio"] == pytest.approx(math.exp(-8e-9 / tau_dm), rel=0.05)
    assert kick.decay_time(result["cm"]["slope"]) == pytest.approx(tau_cm, rel=0.05)
    assert kick.decay_time(result["dm"]["slope"]) == pytest.approx(tau_dm, rel=0.05)
    assert result["cm"]["frequency"] == pytest.approx(7e9, rel=0.02)
    assert result["dm"]["frequency"] == pytest.approx(2.5e9, rel=0.02)


def test_growing_common_mode_reads_as_failing():
    result = kick.state_figures(*record(cm=(1e-4, -4e-9, 7e9)))
    assert result["cm"]["ratio"] == pytest.approx(math.exp(8e-9 / 4e-9), rel=0.05)
    assert result["cm"]["slope"] > 0
    assert kick.decay_time(result["cm"]["slope"]) == pytest.approx(-4e-9, rel=0.05)
    assert kick.decay_time(0.0) == -math.inf


def test_fast_decay_stops_the_fit_at_the_floor():
    # a 0.3 ns mode falls below the floor in under 3 ns, after which only rounding is left
    time, vp, vn = record(dm=(8e-3, 0.3e-9, 2.5e9))
    vp = vp + 1e-9 * np.sin(2 * np.pi * 2.5e9 * time)
    result = kick.state_figures(time, vp, vn)
    assert kick.decay_time(result["dm"]["slope"]) == pytest.approx(0.3e-9, rel=0.1)
    # and a mode that ends exactly flat is still fitted on its cycles above the floor
    time, vp, vn = record(dm=(8e-3, 0.3e-9, 2.5e9))
    common = (vp + vn) / 2
    vp, vn = np.where(time > 6e-9, common, vp), np.where(time > 6e-9, common, vn)
    result = kick.state_figures(time, vp, vn)
    assert kick.decay_time(result["dm"]["slope"]) == pytest.approx(0.3e-9, rel=0.1)


# worst over states

def per_state(first, second):
    return {
        "first": kick.state_figures(*record(cm=(5e-3, first, 7e9))),
        "second": kick.state_figures(*record(cm=(5e-3, second, 7e9))),
    }


@pytest.mark.parametrize("first, second, worst", [(2e-9, 5e-9, "second"), (5e-9, 2e-9, "first")])
def test_worst_state_in_both_orders(first, second, worst):
    result = kick.figures(per_state(first, second))
    assert result["ring_state"] == worst and result["ring_mode"] == "cm"
    assert result["ring_ratio"] == pytest.approx(math.exp(-8 / 5), rel=0.05)
    assert result["tau_cm_ns"] == pytest.approx(5, rel=0.05) and result["tau_cm_state"] == worst


def test_growing_state_beats_any_decaying_one():
    values = {
        "slow": kick.state_figures(*record(cm=(5e-3, 9e-9, 7e9))),
        "growing": kick.state_figures(*record(cm=(1e-4, -6e-9, 7e9))),
    }
    result = kick.figures(values)
    assert result["ring_state"] == "growing" and result["ring_ratio"] > 1
    assert result["tau_cm_state"] == "growing" and result["tau_cm_ns"] < 0


def test_differential_mode_can_set_the_ratio():
    result = kick.figures({"only": kick.state_figures(*record(cm=(5e-3, 1e-9, 7e9), dm=(8e-3, 4e-9, 2.5e9)))})
    assert result["ring_mode"] == "dm" and result["ring_ratio"] == pytest.approx(math.exp(-2), rel=0.05)
    assert result["tau_dm_ns"] == pytest.approx(4, rel=0.05) and result["tau_cm_ns"] == pytest.approx(1, rel=0.05)


# bad records

def test_short_record_fails():
    with pytest.raises(KickError, match="short"):
        kick.state_figures(*record(stop=kick.KICK + 9e-9))


def test_missing_mode_or_no_run_fails():
    with pytest.raises(KickError, match="no run"):
        kick.figures({})
    values = kick.state_figures(*record())
    del values["dm"]
    with pytest.raises(KickError, match="dm"):
        kick.figures({"only": values})


def test_no_response_or_unsteady_start_fails():
    time, vp, vn = record()
    with pytest.raises(KickError, match="does not move"):
        kick.state_figures(time, np.full_like(time, 1.8), np.full_like(time, 1.8))
    drifting = vp + np.where(time < kick.KICK, 1e-3 * np.sin(2 * np.pi * 7e9 * time), 0.0)
    with pytest.raises(KickError, match="before the kick"):
        kick.state_figures(time, drifting, vn)


def test_nan_or_uneven_columns_fail():
    time, vp, vn = record()
    vp[100] = np.nan
    with pytest.raises(KickError, match="not finite"):
        kick.state_figures(time, vp, vn)
    with pytest.raises(KickError, match="missing"):
        kick.state_figures(*record()[:2], record()[2][:-5])


def write(path, rows, header=" time vp time vn"):
    with path.open("w") as handle:
        handle.write(header + "\n")
        np.savetxt(handle, rows)


def test_record_file_round_trip_and_garbled_files(tmp_path):
    time, vp, vn = record()
    rows = np.column_stack([time, vp, time, vn])
    write(tmp_path / "good.txt", rows)
    read = kick.read_record(tmp_path / "good.txt")
    assert np.allclose(read[1], vp) and np.allclose(read[2], vn)
    with pytest.raises(KickError, match="missing"):
        kick.read_record(tmp_path / "absent.txt")
    write(tmp_path / "names.txt", rows, " time v(outp) time v(outn)")
    with pytest.raises(KickError, match="expected columns"):
        kick.read_record(tmp_path / "names.txt")
    write(tmp_path / "narrow.txt", rows[:, :3], " time vp time vn")
    with pytest.raises(KickError, match="expected 4 numbers"):
        kick.read_record(tmp_path / "narrow.txt")
    text = (tmp_path / "good.txt").read_text().splitlines()
    text[20] = text[20].replace("e", "#", 1)
    (tmp_path / "garbled.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(KickError):
        kick.read_record(tmp_path / "garbled.txt")
    shifted = rows.copy()
    shifted[:, 2] += 1e-12
    write(tmp_path / "shifted.txt", shifted)
    with pytest.raises(KickError, match="time columns"):
        kick.read_record(tmp_path / "shifted.txt")
