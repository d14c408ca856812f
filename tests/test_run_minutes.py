"""Run minutes tests"""

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import run_minutes  # noqa: E402


def write_run(folder, start, end):
    folder.mkdir(parents=True)
    for name, stamp in (("run.log.cmd", start), ("run.sp", start + 1), ("run.log", end)):
        path = folder / name
        path.write_text(name)
        os.utime(path, (stamp, stamp))


def test_minutes_add_up_by_bench_and_fault(tmp_path):
    write_run(tmp_path / "spec" / "psrr" / "tt", 1000, 1000 + 150)
    write_run(tmp_path / "spec" / "psrr" / "tt_sample_1", 2000, 2000 + 90)
    write_run(tmp_path / "spec" / "power" / "tt", 500, 500 + 60)
    write_run(tmp_path / "faults" / "c3_unit_missing" / "run" / "spec" / "response" / "tt", 10, 10 + 120)
    table = run_minutes.minutes(tmp_path)
    assert table["psrr"] == (2, pytest.approx(4.0))
    assert table["power"] == (1, pytest.approx(1.0))
    assert table["fault c3_unit_missing"] == (1, pytest.approx(2.0))


def test_missing_spec_or_empty_run_fails(tmp_path):
    with pytest.raises(SystemExit):
        run_minutes.minutes(tmp_path)
    (tmp_path / "spec" / "psrr" / "tt").mkdir(parents=True)
    with pytest.raises(SystemExit):
        run_minutes.minutes(tmp_path)
