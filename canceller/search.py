"""Code search over the AC map of the residual."""

import math

import numpy as np


class SearchError(ValueError):
    pass


def signed_codes():
    """The 128 signed codes of one axis as (sign, magnitude) pairs, positive first."""
    return [(sign, magnitude) for sign in (0, 1) for magnitude in range(64)]


def code_value(sign, magnitude):
    return -magnitude if sign else magnitude


def _check_map(values, name):
    array = np.asarray(values, dtype=complex)
    if array.shape != (128,):
        raise SearchError(f"{name} map has {array.size} points, expected 128")
    if not np.all(np.isfinite(array)):
        raise SearchError(f"{name} map holds NaN or infinite values")
    return array


def best_pair(i_map, q_map, leakage):
    """Pick the code pair whose predicted residual is smallest.

    Each map holds the residual with that axis at each signed code and the other at zero,
    so the prediction for a pair is the sum of both effects on top of the leakage.
    """
    i_map = _check_map(i_map, "I")
    q_map = _check_map(q_map, "Q")
    if not math.isfinite(abs(leakage)) or leakage == 0:
        raise SearchError("the zero-code leakage must be finite and non-zero")
    predicted = i_map[:, None] + q_map[None, :] - leakage
    flat = int(np.argmin(np.abs(predicted)))
    i_index, q_index = divmod(flat, 128)
    codes = signed_codes()
    return codes[i_index], codes[q_index], predicted[i_index, q_index]


def leak_share(i_full, q_full, leakage):
    """Share of full scale and angle (degrees) of the weights that cancel the leakage.

    Solves leakage + a (i_full - leakage) + b (q_full - leakage) = 0 for real a and b.
    """
    d_i = complex(i_full) - leakage
    d_q = complex(q_full) - leakage
    matrix = np.array([[d_i.real, d_q.real], [d_i.imag, d_q.imag]])
    if abs(np.linalg.det(matrix)) < 1e-30:
        raise SearchError("the I and Q full-scale effects are parallel; no angle can be formed")
    a, b = np.linalg.solve(matrix, [-leakage.real, -leakage.imag])
    return 100.0 * math.hypot(a, b), math.degrees(math.atan2(b, a))
