"""The bench time table from the file times of run folders."""

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import bench_times  # noqa: E402


def make_run(folder, start, stop):
    folder.mkdir(parents=True)
    for name, when in (("run.sp", start), ("run.log", stop)):
        (folder / name).write_text(name)
        os.utime(folder / name, (when, when))


def test_minutes_add_over_runs_and_benches_stay_apart(tmp_path):
    make_run(tmp_path / "spec" / "offset" / "tt_sample_1", 1000, 1060)
    make_run(tmp_path / "spec" / "offset" / "tt_sample_2", 2000, 2180)
    make_run(tmp_path / "spec" / "noise" / "tt", 5000, 5030)
    table = bench_times.bench_minutes(tmp_path)
    assert table["offset"] == (2, pytest.approx(4.0))
    assert table["noise"] == (1, pytest.approx(0.5))


def test_a_run_counts_from_its_first_file_to_its_last_in_any_order(tmp_path):
    run = tmp_path / "spec" / "conversion" / "slow"
    make_run(run, 3000, 3600)
    (run / "blocks").mkdir()
    (run / "blocks" / "early.log").write_text("x")
    os.utime(run / "blocks" / "early.log", (2940, 2940))
    assert bench_times.bench_minutes(tmp_path)["conversion"] == (1, pytest.approx(11.0))


def test_empty_or_missing_runs_fail(tmp_path):
    with pytest.raises(ValueError):
        bench_times.bench_minutes(tmp_path / "nothing")
    (tmp_path / "spec" / "cutoff" / "tt").mkdir(parents=True)
    with pytest.raises(ValueError):
        bench_times.bench_minutes(tmp_path)
