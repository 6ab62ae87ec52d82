import json
import os

import pytest

from canceller.measure import MeasurementError
from canceller.runtimes import bench_times, fault_times, main, span, table


def touch(path, when):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("x")
    os.utime(path, (when, when))


def make_run(root):
    touch(root / "spec" / "noise" / "tt" / "run.sp", 1000)
    touch(root / "spec" / "noise" / "tt" / "run.log", 1012)
    touch(root / "spec" / "noise" / "ff" / "run.sp", 1000)
    touch(root / "spec" / "noise" / "ff" / "run.log", 1030)
    touch(root / "spec" / "kick" / "tt" / "cells.spice", 2000)
    touch(root / "spec" / "kick" / "tt" / "command.log", 2100)
    touch(root / "faults" / "stuck" / "patch.log", 3000)
    touch(root / "faults" / "stuck" / "run" / "report.json", 3045)
    (root / "report.json").write_text(json.dumps({"checks": {"spec": {"seconds": 130.0}, "faults": {"seconds": 45.0}}}))
    return root


def test_span_is_first_to_last_file(tmp_path):
    touch(tmp_path / "a", 10)
    touch(tmp_path / "b" / "c", 25)
    assert span(tmp_path) == pytest.approx(15)


def test_bench_and_fault_times(tmp_path):
    run = make_run(tmp_path)
    assert bench_times(run) == {"kick": {"tt": pytest.approx(100)}, "noise": {"ff": pytest.approx(30), "tt": pytest.approx(12)}}
    assert fault_times(run) == {"stuck": pytest.approx(45)}


def test_table_puts_the_largest_bench_first(tmp_path):
    lines = table(make_run(tmp_path))
    assert lines[2].startswith("| bench kick | 1 | 100 ")
    assert lines[3].startswith("| bench noise | 2 | 42 | 30 ")
    assert "spec 130 s" in lines[-1]


@pytest.mark.parametrize("remove", ["spec", "report.json"])
def test_missing_parts_fail(tmp_path, remove):
    run = make_run(tmp_path)
    target = run / remove
    if target.is_dir():
        import shutil

        shutil.rmtree(target)
    else:
        target.unlink()
    with pytest.raises(MeasurementError):
        table(run)
    assert main([str(run)]) == 1


def test_empty_run_folder_fails(tmp_path):
    (tmp_path / "spec" / "noise" / "tt").mkdir(parents=True)
    with pytest.raises(MeasurementError, match="no file"):
        bench_times(tmp_path)
