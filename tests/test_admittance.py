import math

import numpy as np
import pytest

from canceller.admittance import STATES, modes, rows
from canceller.measure import MeasurementError


def test_modes_of_a_known_pair():
    # each pin 1 mS to ground with 100 fF, and 0.2 mS with 50 fF from pin to pin
    frequency = np.array([1e9])
    omega = 2 * math.pi * frequency[0]
    own = 1e-3 + 1j * omega * 100e-15
    across = 0.2e-3 + 1j * omega * 50e-15
    matrix = np.array([[[own + across, -across], [-across, own + across]]])
    g_cm, c_cm, g_dm, c_dm = modes(frequency, matrix)
    assert g_cm[0] == pytest.approx(2e-3)
    assert c_cm[0] == pytest.approx(200e-15)
    assert g_dm[0] == pytest.approx(0.5e-3 + 0.2e-3)
    assert c_dm[0] == pytest.approx(50e-15 + 50e-15)


def test_rows_need_every_state():
    frequency = np.array([1e9, 2e9])
    matrix = np.zeros((2, 2, 2), dtype=complex)
    found = {state: (frequency, matrix) for state, *_ in STATES}
    assert len(rows("tt_27C_1v80", found)) == 2 * len(STATES)
    del found["off"]
    with pytest.raises(MeasurementError, match="off"):
        rows("tt_27C_1v80", found)
