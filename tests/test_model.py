import math

import numpy as np
import pytest

from canceller import model
from canceller.measure import MeasurementError


def two_tone_record(tone, im3_low, im3_high, record_time=1e-7, points=40000):
    time = np.arange(points) * record_time / points
    low, high = model.TONE_FREQUENCIES
    wave = tone * np.cos(2 * np.pi * low * time) + tone * np.cos(2 * np.pi * high * time + 0.3)
    wave += im3_low * np.cos(2 * np.pi * (2 * low - high) * time)
    wave += im3_high * np.sin(2 * np.pi * (2 * high - low) * time)
    return wave, record_time


def test_im3_known_answer():
    wave, record_time = two_tone_record(1e-3, 1e-5, 3e-6)
    assert model.im3_dbc(wave, record_time) == pytest.approx(-40.0, abs=0.01)


def test_im3_takes_the_larger_product_in_both_orders():
    first, record_time = two_tone_record(1e-3, 2e-5, 5e-6)
    second, _ = two_tone_record(1e-3, 5e-6, 2e-5)
    expected = 20 * math.log10(2e-5 / 1e-3)
    assert model.im3_dbc(first, record_time) == pytest.approx(expected, abs=0.01)
    assert model.im3_dbc(second, record_time) == pytest.approx(expected, abs=0.01)


def test_im3_refuses_partial_periods_and_garbage():
    wave, record_time = two_tone_record(1e-3, 1e-5, 1e-5)
    with pytest.raises(MeasurementError):
        model.im3_dbc(wave[: len(wave) // 3], record_time / 3)
    with pytest.raises(MeasurementError):
        model.im3_dbc(np.full(100, np.nan), record_time)
    with pytest.raises(MeasurementError):
        model.im3_dbc([], record_time)


def test_agreement_known_answer_and_worst_axis_in_both_orders():
    transistors = {"i": 1e-3 + 0j, "q": 1j * 1e-3}
    assert model.agreement_pct({"i": 1.02e-3, "q": 1j * 1e-3}, transistors) == pytest.approx(2.0)
    # a sign slip is an error of 200 %, a quarter turn about 141 %
    assert model.agreement_pct({"i": -1e-3, "q": 1j * 1e-3}, transistors) == pytest.approx(200.0)
    assert model.agreement_pct({"i": 1e-3j, "q": 1j * 1e-3}, transistors) == pytest.approx(141.42, abs=0.01)
    assert model.agreement_pct({"i": 1.03e-3, "q": 1.01j * 1e-3}, transistors) == pytest.approx(3.0)
    assert model.agreement_pct({"i": 1.01e-3, "q": 1.03j * 1e-3}, transistors) == pytest.approx(3.0)


def test_agreement_refuses_missing_axis_and_zero_reference():
    with pytest.raises(MeasurementError):
        model.agreement_pct({"i": 1e-3}, {"i": 1e-3, "q": 1e-3})
    with pytest.raises(MeasurementError):
        model.agreement_pct({"i": 1e-3, "q": 1e-3}, {"i": 0, "q": 1e-3})
    with pytest.raises(MeasurementError):
        model.agreement_pct({"i": complex("nan"), "q": 1e-3}, {"i": 1e-3, "q": 1e-3})


def test_tanh_gain_small_and_large_signal():
    assert model.tanh_gain(1e-4, 1.0) == pytest.approx(1.0, abs=1e-6)
    # third-order term of tanh: gain 1 - a^2/4 for a small drive a
    assert model.tanh_gain(0.1, 1.0) == pytest.approx(1 - 0.01 / 4, abs=2e-5)


def test_compression_knee_inverts_the_tanh_law():
    knee = model.compression_knee(0.05, model.tanh_gain(0.05, 0.2))
    assert knee == pytest.approx(0.2, rel=1e-4)
    assert model.compression_knee(0.05, 1.0) > 10


def test_compression_knee_refuses_expansion_and_bad_drive():
    with pytest.raises(MeasurementError):
        model.compression_knee(0.05, 1.2)
    with pytest.raises(MeasurementError):
        model.compression_knee(0.05, 0.3)
    with pytest.raises(MeasurementError):
        model.compression_knee(0.0, 0.9)


def test_drive_network_keeps_a_dc_path():
    capacitive = model.drive_network("i", complex(100, -80), "vdrive_i src_i vcm dc 0")
    assert "rdrive_i src_i i" in capacitive and "cdrive_i" in capacitive
    inductive = model.drive_network("q", complex(100, 80), "vdrive_q src_q vcm dc 0")
    assert "ldrive_q" in inductive
    with pytest.raises(MeasurementError):
        model.drive_network("i", complex(-5, 10), "vdrive_i src_i vcm dc 0")


def test_load_weights_known_answer_and_projection():
    start, full = 0.04 - 0.07j, -0.005 + 0.003j
    load = {"00": {"h_i": start}, "10": {"h_i": start + full}}
    for code, share in zip(model.TABLE_CODES[1:-1], (0.3, 0.5, 0.7, 0.9, 0.97)):
        # a part at right angles to the full move must not count
        load[f"i{code}"] = {"h_i": start + share * full + 0.2 * share * 1j * full}
    weights = model.load_weights(load, "i")
    assert weights[0] == 0.0 and weights[63] == 1.0
    assert weights[16] == pytest.approx(0.7)
    assert weights[48] == pytest.approx(0.97)


def test_load_weights_refuse_a_load_that_does_not_move():
    load = {"00": {"q": 0, "h_q": 0.1j}, "01": {"h_q": 0.1j}}
    with pytest.raises(MeasurementError):
        model.load_weights(load, "q")
