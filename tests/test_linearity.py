import cmath

import pytest

from canceller.linearity import CASES, FINE_CASES, LEVELS_DBM, figures, fine_figures
from canceller.measure import MeasurementError, tap_peak_volts

RATIO = tap_peak_volts(-30.0) / tap_peak_volts(0.0)


def currents(i_amp=0.9e-3, q_amp=0.8e-3, q_neg_turn=180.0, gains=None):
    gains = gains or {}
    phasors = {
        "i_pos": i_amp * cmath.exp(-1.2j),
        "i_neg": i_amp * cmath.exp(-1.2j + 1j * cmath.pi),
        "q_pos": q_amp * cmath.exp(0.3j),
        "q_neg": q_amp * cmath.exp(0.3j + 1j * cmath.pi * q_neg_turn / 180.0),
        "both": 1.2e-3 + 0j,
    }
    result = {}
    for case in CASES:
        result[case, "p0"] = phasors[case] * gains.get(case, 1.0)
        result[case, "m30"] = phasors[case] * RATIO
    return result


def test_full_scale_is_the_weaker_axis():
    first, second = figures(currents(0.9e-3, 0.7e-3)), figures(currents(0.7e-3, 0.9e-3))
    assert first["full_scale_ma"] == pytest.approx(0.7) and second["full_scale_ma"] == pytest.approx(0.7)
    assert first["full_scale_i_ma"] == pytest.approx(0.9) and first["full_scale_q_ma"] == pytest.approx(0.7)
    assert second["full_scale_i_ma"] == pytest.approx(0.7) and second["full_scale_q_ma"] == pytest.approx(0.9)


def test_compression_takes_largest_absolute_change():
    squeezed = figures(currents(gains={"both": 10 ** (-0.3 / 20), "i_pos": 10 ** (0.1 / 20)}))
    expanded = figures(currents(gains={"both": 10 ** (0.3 / 20), "i_pos": 10 ** (-0.1 / 20)}))
    assert squeezed["compression_db"] == pytest.approx(0.3, abs=1e-9)
    assert expanded["compression_db"] == pytest.approx(0.3, abs=1e-9)


def test_weak_negative_weight_sets_full_scale():
    assert figures(currents(gains={"i_neg": 0.5}))["full_scale_ma"] == pytest.approx(0.45)


def test_sign_error_takes_the_worse_axis():
    assert figures(currents(q_neg_turn=175.0))["sign_error_deg"] == pytest.approx(5.0, abs=1e-9)


def test_dead_sign_bit_fails_full_scale():
    assert figures(currents(gains={"q_neg": 1e-3}))["full_scale_ma"] == pytest.approx(0.8e-3, rel=1e-6)


@pytest.mark.parametrize("turn, share", [(0.0, 0.0), (90.0, 0.0), (170.0, 0.98481)])
def test_turned_negative_weight_counts_only_its_opposite_part(turn, share):
    result = figures(currents(i_amp=0.9e-3, q_amp=1.0e-3, q_neg_turn=turn))
    assert result["full_scale_ma"] == pytest.approx(min(0.9, share), rel=1e-4)
    assert result["sign_error_deg"] == pytest.approx(180.0 - turn, abs=1e-9)


def test_missing_run_gives_no_figure():
    data = currents()
    del data["both", "m30"]
    with pytest.raises(MeasurementError, match="missing"):
        figures(data)


def test_levels_are_thirty_db_apart():
    assert LEVELS_DBM["p0"] - LEVELS_DBM["m30"] == 30.0


# fine range

def fine_currents(i_coarse=0.9e-3, q_coarse=0.8e-3, i_fine=0.225e-3, q_fine=0.24e-3):
    result = currents(i_coarse, q_coarse)
    result["i_fine", "p0"] = i_fine * cmath.exp(-1.2j)
    result["q_fine", "p0"] = q_fine * cmath.exp(0.3j)
    return result


def test_fine_cases_are_full_scale_on_one_axis():
    assert FINE_CASES == {"i_fine": (63, 0), "q_fine": (0, 63)}


def test_fine_full_scale_and_ratio_known_answer():
    result = fine_figures(fine_currents())
    assert result["full_scale_fine_i_ma"] == pytest.approx(0.225)
    assert result["full_scale_fine_q_ma"] == pytest.approx(0.24)
    assert result["full_scale_fine_ma"] == pytest.approx(0.225)
    assert result["fine_ratio"] == pytest.approx(0.25)


@pytest.mark.parametrize(
    "coarse, fine, weaker, ratio",
    [
        ((0.9e-3, 0.8e-3), (0.18e-3, 0.24e-3), 0.18, 0.2),
        ((0.9e-3, 0.8e-3), (0.25e-3, 0.24e-3), 0.24, 0.3),
        ((0.8e-3, 0.9e-3), (0.24e-3, 0.18e-3), 0.18, 0.2),
        ((0.8e-3, 0.9e-3), (0.24e-3, 0.25e-3), 0.24, 0.3),
    ],
)
def test_fine_ratio_is_taken_on_the_weaker_fine_axis(coarse, fine, weaker, ratio):
    # neither the weaker coarse axis nor the least of the two ratios gives all of these
    result = fine_figures(fine_currents(*coarse, *fine))
    assert result["full_scale_fine_ma"] == pytest.approx(weaker)
    assert result["fine_ratio"] == pytest.approx(ratio)


def test_dead_fine_pin_gives_a_ratio_of_one():
    assert fine_figures(fine_currents(i_fine=0.9e-3, q_fine=0.8e-3))["fine_ratio"] == pytest.approx(1.0)


@pytest.mark.parametrize("key", [("i_fine", "p0"), ("q_fine", "p0"), ("q_pos", "p0")])
def test_missing_fine_or_coarse_run_gives_no_fine_figure(key):
    data = fine_currents()
    del data[key]
    with pytest.raises(MeasurementError, match="missing"):
        fine_figures(data)


@pytest.mark.parametrize("value", [0.0, complex("nan")])
def test_unusable_fine_run_fails(value):
    data = fine_currents()
    data["q_fine", "p0"] = value
    with pytest.raises(MeasurementError, match="no usable"):
        fine_figures(data)


def test_each_axis_has_its_own_fine_ratio():
    result = fine_figures(fine_currents(i_coarse=0.9e-3, q_coarse=0.8e-3, i_fine=0.27e-3, q_fine=0.16e-3))
    assert result["fine_ratio_i"] == pytest.approx(0.3)
    assert result["fine_ratio_q"] == pytest.approx(0.2)


@pytest.mark.parametrize("dead", ["i", "q"])
def test_a_dead_fine_pin_in_one_dac_shows_on_its_own_axis(dead):
    # the dead DAC keeps its coarse current, so the other axis stays the weaker one
    currents = fine_currents(i_fine=0.9e-3, q_fine=0.2e-3) if dead == "i" else fine_currents(i_fine=0.2e-3, q_fine=0.8e-3)
    result = fine_figures(currents)
    assert result[f"fine_ratio_{dead}"] == pytest.approx(1.0)
    assert 0.2 <= result["fine_ratio"] <= 0.4
