"""Figures printed by each run of one bench in a signoff sim output folder."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import blocks  # noqa: E402


def figures(log):
    return blocks.figures(Path(log).read_text())


# signoff names a run folder after its point, for example slow_vcm_0.15 or tt_sample_3
def common_mode(folder):
    match = re.search(r"_vcm_([0-9.]+)(?:_sample_\d+)?$", folder)
    if not match:
        raise ValueError(f"no common mode in the run folder name {folder}")
    return float(match.group(1))


def sample(folder):
    match = re.search(r"_sample_(\d+)$", folder)
    if not match:
        raise ValueError(f"no sample in the run folder name {folder}")
    return int(match.group(1))


def runs(out, bench):
    folders = sorted(path for path in (Path(out) / "spec" / bench).glob("*") if path.is_dir())
    if not folders:
        raise ValueError(f"no {bench} runs under {out}")
    result = []
    for folder in folders:
        log = folder / "run.log"
        if not log.exists():
            raise ValueError(f"missing {log}")
        result.append((folder.name, figures(log)))
    return result


def figure(printed, name, count, where):
    values = printed.get(name, [])
    if len(values) != count:
        raise ValueError(f"{where}: {name} printed {len(values)} times, not {count}")
    return values


# The bench simulates to the end of the timed high phase, 4.0 ns after its CLKC edge.
DECISION_WINDOW_NS = 4.0
MISSING_DECISION = re.compile(r"meas tran tdec when v\(dec\)=\S+ (rise|fall)=1 from=\S+ failed!")


def decision_times(out):
    times = {}
    for folder, printed in runs(out, "decision"):
        vcm = common_mode(folder)
        if vcm in times:
            raise ValueError(f"{out}: two runs at Vcm {vcm}; the plot takes a nominal run")
        figure(printed, "offset_mv", 1, folder)
        if "decision_ns" in printed:
            # the bench prints the rising decision first, then the falling one
            rise, fall = figure(printed, "decision_ns", 2, folder)
            times[vcm] = {"rise": rise, "fall": fall}
            continue
        # A DEC edge missing from the window is a decision slower than the window, and is shown as such.
        # The bench then prints no decision time, so the other edge is taken from its measures.
        log = (Path(out) / "spec" / "decision" / folder / "run.log").read_text()
        missing = MISSING_DECISION.findall(log)
        if "so no decision figure is printed" not in log or len(set(missing)) != len(missing) or not missing:
            raise ValueError(f"{folder}: no decision time and no missing DEC edge to explain it")
        times[vcm] = {edge: None for edge in missing}
        if len(missing) == 1:
            edges = figure(printed, "tedge", 2, folder)
            [decided] = figure(printed, "tdec", 1, folder)
            found = "fall" if missing[0] == "rise" else "rise"
            times[vcm][found] = (decided - edges[found == "fall"]) * 1e9
    return times
