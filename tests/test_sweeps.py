import pytest

from canceller import sweeps
from canceller.measure import MeasurementError


def test_level_cancellation_known_answer():
    residuals = {(-10, "zero"): 1e-2 + 0j, (-10, "code"): 1e-4j, (0, "zero"): 3e-2, (0, "code"): 3e-3}
    result = sweeps.level_cancellation(residuals)
    assert result[-10] == pytest.approx(40.0)
    assert result[0] == pytest.approx(20.0)


def test_level_cancellation_refuses_a_missing_run():
    with pytest.raises(MeasurementError):
        sweeps.level_cancellation({(-10, "zero"): 1e-2})


def test_parse_figures_reads_and_refuses_garbage():
    assert sweeps.parse_figures("code_i = 28\ncancel_db = 39.52\nnoise\n") == {"code_i": 28.0, "cancel_db": 39.52}
    with pytest.raises(MeasurementError):
        sweeps.parse_figures("cancel_db = lots\n")


def test_ism_grid_covers_the_band():
    frequencies = sweeps.ism_frequencies()
    assert frequencies[0] == pytest.approx(2.400e9)
    assert frequencies[-1] == pytest.approx(2.4835e9)
    assert any(abs(f - 2.44e9) < 1e6 for f in frequencies)


def test_write_rows_refuses_nothing(tmp_path):
    with pytest.raises(MeasurementError):
        sweeps.write_rows(tmp_path / "empty.csv", [])
