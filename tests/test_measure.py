import math

import numpy as np
import pytest

from canceller.measure import MeasurementError, db, fundamental, rejection_db, tap_peak_volts


def sine(amplitude, phase_deg, periods=20, points=200):
    n = np.arange(periods * points)
    return amplitude * np.cos(2 * np.pi * n / points + math.radians(phase_deg))


def test_fundamental_amplitude_and_phase():
    value = fundamental(sine(0.3, 40.0) + 0.05 * sine(1.0, 0.0)[::1] ** 2, 20)
    assert abs(value) == pytest.approx(0.3, rel=1e-9)
    assert math.degrees(np.angle(value)) == pytest.approx(40.0, abs=1e-6)


def test_fundamental_ignores_offset_and_harmonics():
    n = np.arange(4000)
    record = 0.7 + np.sin(2 * np.pi * n / 200) + 0.2 * np.sin(2 * np.pi * 3 * n / 200)
    assert abs(fundamental(record, 20)) == pytest.approx(1.0, rel=1e-9)


@pytest.mark.parametrize("record", [[], [1.0, np.nan] * 2000, np.zeros(3999)])
def test_fundamental_refuses_bad_records(record):
    with pytest.raises(MeasurementError):
        fundamental(record, 20)


def test_tap_level():
    assert tap_peak_volts(0.0) == pytest.approx(0.632456, rel=1e-5)
    assert tap_peak_volts(-30.0) == pytest.approx(0.0200, rel=1e-3)


def test_equal_residuals_read_zero_db():
    assert rejection_db(0.01 + 0.02j, 0.02 - 0.01j) == pytest.approx(0.0, abs=1e-12)


def test_rejection_direction():
    assert rejection_db(1.0, 0.5) == pytest.approx(6.0206, abs=1e-4)
    assert rejection_db(0.5, 1.0) == pytest.approx(-6.0206, abs=1e-4)


@pytest.mark.parametrize("bad", [0.0, -1.0, float("nan")])
def test_db_refuses(bad):
    with pytest.raises(MeasurementError):
        db(bad)


def test_named_record_reads_columns_by_name(tmp_path):
    from canceller.measure import named_record
    path = tmp_path / "record.txt"
    path.write_text(" time  v(a)  v(b)\n 0 1.0 2.0\n 1e-9 1.5 2.5\n")
    time, first, second = named_record(path, ("time", "v(a)", "v(b)"))
    assert list(time) == [0, 1e-9] and list(first) == [1.0, 1.5] and list(second) == [2.0, 2.5]
    with pytest.raises(MeasurementError, match="expected columns"):
        named_record(path, ("time", "v(b)", "v(a)"))
    with pytest.raises(MeasurementError, match="missing"):
        named_record(tmp_path / "absent.txt", ("time",))
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(MeasurementError, match="empty"):
        named_record(tmp_path / "empty.txt", ("time",))
