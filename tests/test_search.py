import math

import numpy as np
import pytest

from canceller.search import SearchError, best_pair, leak_share, signed_codes


def linear_maps(leakage, i_step, q_step):
    codes = [(-m if s else m) for s, m in signed_codes()]
    i_map = np.array([leakage + c * i_step for c in codes])
    q_map = np.array([leakage + c * q_step for c in codes])
    return i_map, q_map


def test_best_pair_finds_known_codes():
    leakage = -(31 * 0.01 + 16 * 0.01j)
    i_map, q_map = linear_maps(leakage, 0.01, 0.01j)
    i_code, q_code, predicted = best_pair(i_map, q_map, leakage)
    assert i_code == (0, 31) and q_code == (0, 16)
    assert abs(predicted) < 1e-12


def test_best_pair_uses_sign():
    leakage = 20 * 0.01 - 5 * 0.01j
    i_map, q_map = linear_maps(leakage, 0.01, 0.01j)
    i_code, q_code, _ = best_pair(i_map, q_map, leakage)
    assert i_code == (1, 20) and q_code == (0, 5)


def test_leak_share_known_answer():
    i_full, q_full, leakage = 1.0 + 0.1, 0.1 + 1.0j, 0.1
    share, angle = leak_share(i_full, q_full, leakage)
    assert share == pytest.approx(10.0, rel=1e-9)
    assert angle == pytest.approx(180.0, abs=1e-9)


def test_leak_share_seventy_at_thirty():
    i_effect, q_effect = 2.0 * np.exp(-1j * 1.2), 1.5 * np.exp(0.3j)
    a, b = 0.7 * math.cos(math.radians(30)), 0.7 * math.sin(math.radians(30))
    leakage = -(a * i_effect + b * q_effect)
    share, angle = leak_share(leakage + i_effect, leakage + q_effect, leakage)
    assert share == pytest.approx(70.0, rel=1e-9)
    assert angle == pytest.approx(30.0, abs=1e-9)


@pytest.mark.parametrize(
    "i_map", [np.zeros(127, complex), np.full(128, np.nan, complex)], ids=["short", "nan"]
)
def test_best_pair_refuses_bad_maps(i_map):
    with pytest.raises(SearchError):
        best_pair(i_map, np.ones(128, complex), 1.0)
