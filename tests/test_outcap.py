import math

import pytest

from canceller import outcap
from canceller.measure import MeasurementError

LOAD = """* bench load
vsense_p tank_p outp 0
ltank_p vdd tank_p 1.6e-09
ltank_n vdd tank_n 1.6e-09
rtank tank_p tank_n 400
ctank tank_p tank_n 1.1e-12
"""


def test_capacitance_from_differential_current():
    # 200 fF across the pins draws j omega C for 1 V
    current = complex(3e-6, outcap.OMEGA * 200e-15)
    assert outcap.capacitance(current) == pytest.approx(200e-15)
    assert outcap.capacitance(current * 2, volts=2.0) == pytest.approx(200e-15)
    assert outcap.capacitance(current.conjugate()) == pytest.approx(-200e-15)
    with pytest.raises(MeasurementError, match="no drive"):
        outcap.capacitance(current, volts=0)


def test_tank_elements_and_centre_shift():
    inductance, farads = outcap.tank_elements(LOAD)
    assert inductance == pytest.approx(3.2e-9) and farads == pytest.approx(1.1e-12)
    centre, shift = outcap.centre_shift(inductance, farads, 0.2e-12, 0.18e-12)
    assert centre == pytest.approx(1 / (2 * math.pi * math.sqrt(3.2e-9 * 1.3e-12)))
    # 20 fF less capacitance raises the centre by about half of 20/1300
    assert shift / centre == pytest.approx(0.5 * 20 / 1300, rel=0.02)
    assert outcap.centre_shift(inductance, farads, 0.18e-12, 0.2e-12)[1] < 0


def test_tank_elements_refuse_a_missing_or_bad_element():
    with pytest.raises(MeasurementError, match="ctank"):
        outcap.tank_elements(LOAD.replace("ctank", "cother"))
    with pytest.raises(MeasurementError, match="positive"):
        outcap.tank_elements(LOAD.replace("1.1e-12", "-1.1e-12"))
    with pytest.raises(ValueError):
        outcap.tank_elements(LOAD.replace("1.6e-09\nltank_n", "oops\nltank_n"))
