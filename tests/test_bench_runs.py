"""Reading the figures of a signoff sim output folder for the datasheet plots."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import bench_runs  # noqa: E402

RUN = ROOT / "tests" / "cases" / "bench_runs"


def test_figures_of_a_run():
    [(folder, printed)] = bench_runs.runs(RUN, "energy")
    assert folder == "tt_vcm_0.15"
    assert bench_runs.figure(printed, "comparator_fj", 1, folder) == [1079.2]
    assert bench_runs.figure(printed, "energy_ratio", 1, folder) == [0.6575]
    assert printed["qa"] == [-6.012345e-13]


def test_folder_names():
    assert bench_runs.common_mode("slow_vcm_0.005") == 0.005
    assert bench_runs.common_mode("tt_vcm_0.15_sample_12") == 0.15
    assert bench_runs.sample("tt_sample_12") == 12
    with pytest.raises(ValueError):
        bench_runs.common_mode("tt_sample_3")
    with pytest.raises(ValueError):
        bench_runs.sample("slow_vcm_0.6")


def test_missing_bench():
    with pytest.raises(ValueError, match="no offset_shift runs"):
        bench_runs.runs(RUN, "offset_shift")


def test_missing_log(tmp_path):
    (tmp_path / "spec" / "energy" / "tt_vcm_0.6").mkdir(parents=True)
    with pytest.raises(ValueError, match="missing"):
        bench_runs.runs(tmp_path, "energy")


def test_figure_printed_too_often():
    [(folder, printed)] = bench_runs.runs(RUN, "energy")
    with pytest.raises(ValueError, match="printed 1 times, not 2"):
        bench_runs.figure(printed, "open_fj", 2, folder)
    with pytest.raises(ValueError, match="printed 0 times"):
        bench_runs.figure(printed, "decision_ns", 2, folder)


# decision times

def test_decision_times():
    times = bench_runs.decision_times(RUN)
    assert times[0.6] == {"rise": 2.5284, "fall": 2.6913}
    assert times[0.15]["rise"] is None
    assert times[0.15]["fall"] == pytest.approx(2.573989, abs=1e-6)


def test_decision_refused_without_a_missing_edge(tmp_path):
    run = tmp_path / "spec" / "decision" / "slow_vcm_0.15"
    run.mkdir(parents=True)
    text = (RUN / "spec" / "decision" / "slow_vcm_0.15" / "run.log").read_text()
    (run / "run.log").write_text(text.replace("rise=1 from=9.487630e-09 failed!", ""))
    with pytest.raises(ValueError, match="no missing DEC edge"):
        bench_runs.decision_times(tmp_path)
