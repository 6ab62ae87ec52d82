import numpy as np
import pytest

from canceller import bench, calibrate, kick, linearity, spice, stability
from canceller.measure import MeasurementError


@pytest.mark.parametrize("command", [calibrate.main, linearity.main, stability.main, kick.main])
def test_command_fails_when_simulation_fails(command, tmp_path, monkeypatch, capsys):
    header = tmp_path / "header.spice"
    header.write_text("* broken models\n.include /nonexistent/models.spice\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(spice.leaf_netlist())
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert command(["--workdir", str(tmp_path / "run")]) == 1
    output = capsys.readouterr()
    assert output.err.strip() and " = " not in output.out


@pytest.mark.parametrize("command", [calibrate.main, linearity.main, stability.main, kick.main])
def test_command_fails_without_header_file(command, tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent_cells.spice"))
    assert command(["--workdir", str(tmp_path / "run")]) == 1


def write_record(path, values):
    time = np.arange(len(values)) * 1e-12
    np.savetxt(path, np.column_stack([time, values]))


def test_read_fundamental_known_answer(tmp_path):
    count = bench.PERIODS * bench.POINTS_PER_PERIOD
    n = np.arange(count + 500)
    write_record(tmp_path / "wave.txt", 0.02 * np.sin(2 * np.pi * n / bench.POINTS_PER_PERIOD))
    assert abs(bench.read_fundamental(tmp_path / "wave.txt")) == pytest.approx(0.02, rel=1e-9)


def test_read_fundamental_refuses_missing_short_and_nan(tmp_path):
    with pytest.raises(spice.SimulationError, match="missing"):
        bench.read_fundamental(tmp_path / "absent.txt")
    write_record(tmp_path / "short.txt", np.zeros(bench.PERIODS * bench.POINTS_PER_PERIOD - 1))
    with pytest.raises(spice.SimulationError, match="fewer"):
        bench.read_fundamental(tmp_path / "short.txt")
    values = np.zeros(bench.PERIODS * bench.POINTS_PER_PERIOD)
    values[7] = np.nan
    write_record(tmp_path / "nan.txt", values)
    with pytest.raises(MeasurementError, match="NaN"):
        bench.read_fundamental(tmp_path / "nan.txt")
