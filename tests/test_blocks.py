"""Deck assembly and parameter file of the converter model's block runs."""

import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import blocks  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "blocks"


def test_deck_inlines_project_files_and_leaves_out_cells(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    text = blocks.deck(CASES / "bench.sp", "/run/header.spice", "/run/cells.spice", {"vcm": 0.15}, root=CASES)
    lines = text.splitlines()
    assert lines[0].startswith("blocks case")
    assert lines[1:4] == [".include /run/header.spice", ".include /run/cells.spice", ".param vcm=0.15"]
    assert ".subckt comparator a b" in lines
    assert not any(line.startswith(".subckt comparator_core") for line in lines)
    assert "R1 a b 1k" not in lines
    assert f'.model sar_control d_cosim(simulation="{CASES}/build/cosim/sar_cosim.so")' in lines
    assert ".include /kit/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" in lines
    assert 'echo "probe = 1"' in lines


def test_missing_include_fails(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text("title\n.include $ROOT/none.spice\n")
    with pytest.raises(blocks.BlockError):
        blocks.deck(bench, "h", "n", root=tmp_path)


def test_open_subckt_of_a_cell_fails(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text("title\n.subckt cdac a b\nC1 a b 1f\n")
    with pytest.raises(blocks.BlockError):
        blocks.deck(bench, "h", "n", root=tmp_path)


def printed_blocks():
    steps = [0.0] + [1200.0 / 2 ** (decision - 1) for decision in range(2, 9)]
    return {
        "sequence": {"trip_after_high_mv": [step + 1.0 for step in steps],
                     "trip_after_low_mv": [-step - 2.0 for step in steps]},
        "parasitic": {"parasitic_ff": [45.0], "coupling_ff": [2.0]},
        "units": {"group_p_ff": [64.0 * 30, 32.0 * 30, 16.0 * 30, 8.0 * 30, 4.0 * 30, 2.0 * 30, 30.0],
                  "group_n_ff": [64.0 * 31, 32.0 * 31, 16.0 * 31, 8.0 * 31, 4.0 * 31, 2.0 * 31, 31.0]},
        "noise_0.6": {"noise_mv_rms": [0.4]},
        "noise_0.15": {"noise_mv_rms": [0.6]},
        "noise_0.075": {"noise_mv_rms": [0.7]},
        "noise_0.005": {"noise_mv_rms": [0.9]},
        "kick_0.3": {"kick_mv": [8.0]},
        "kick_0.0047": {"kick_mv": [11.0]},
    }


def decision_log(skip=None):
    lines = []
    for decision in range(1, 9):
        for history, time in (("high", 1.5), ("low", 1.2)):
            if (decision, history) != skip:
                lines += [f"decision {decision} after {history}: 0.05 mV in {time + decision * 0.1:g} ns",
                          f"decision {decision} after {history}: 12 mV in 1.0 ns"]
    return "\n".join(lines) + "\n"


RON = [(0.0, 80.0), (1.2, 90.0)]


def parse(text):
    items = {}
    for line in text.splitlines():
        words = line.split()
        items.setdefault(words[0], []).append([float(word) for word in words[1:]])
    return items


def test_parameters_carry_units_sides_and_noise():
    items = parse(blocks.parameters(printed_blocks(), blocks.decision_times(decision_log()), RON, 1.8, 1.2, 7))
    assert items["vdd"] == [[1.8]] and items["vref"] == [[1.2]] and items["seed"] == [[7]]
    assert items["parasitic_p"][0][0] == pytest.approx(47e-15)
    assert items["group_p"][0] == [6, pytest.approx(1920e-15)]
    assert items["group_n"][6] == [0, pytest.approx(31e-15)]
    assert items["noise"] == [[0.6, pytest.approx(0.4e-3)], [0.15, pytest.approx(0.6e-3)],
                              [0.075, pytest.approx(0.7e-3)], [0.005, pytest.approx(0.9e-3)]]
    assert items["ron"] == [[0.0, 80.0], [1.2, 90.0]]
    assert items["kick"] == [[0.3, pytest.approx(8e-3)], [0.0047, pytest.approx(11e-3)]]


def test_parasitic_takes_the_coupling_to_the_other_plate():
    printed = printed_blocks()
    printed["parasitic"] = {"parasitic_ff": [45.0], "coupling_ff": [-3.0]}
    items = parse(blocks.parameters(printed, blocks.decision_times(decision_log()), RON, 1.8, 1.2, 7))
    assert items["parasitic_p"][0][0] == pytest.approx(42e-15)
    assert items["parasitic_n"][0][0] == pytest.approx(42e-15)


def test_offsets_are_trips_less_the_model_step_of_the_higher_side():
    # Side P totals 127 units of 30 fF and 47 fF, so decision 2 after a high decision 1 sees the P plate lowered
    # by 1.2 * 1920 / 3857 V; side N has 31 fF units. A swapped side or sign would be off by millivolts.
    items = parse(blocks.parameters(printed_blocks(), blocks.decision_times(decision_log()), RON, 1.8, 1.2, 7))
    high = {int(row[0]): row[1] for row in items["offset_after_high"]}
    low = {int(row[0]): row[1] for row in items["offset_after_low"]}
    assert sorted(high) == sorted(low) == list(range(1, 9))
    assert high[1] == pytest.approx(1e-3) and low[1] == pytest.approx(-2e-3)
    for decision in range(2, 9):
        units = 2 ** (8 - decision)
        step = 1.2 / 2 ** (decision - 1)
        assert high[decision] == pytest.approx(step + 1e-3 - 1.2 * units * 30 / 3857, abs=1e-9)
        assert low[decision] == pytest.approx(-step - 2e-3 + 1.2 * units * 31 / (127 * 31 + 47), abs=1e-9)
    assert high[2] == pytest.approx(3.6445e-3, abs=1e-6)


def test_decision_tables_by_decision_and_history():
    items = parse(blocks.parameters(printed_blocks(), blocks.decision_times(decision_log()), RON, 1.8, 1.2, 7))
    high = [row for row in items["decision_after_high"] if row[0] == 3]
    low = [row for row in items["decision_after_low"] if row[0] == 8]
    assert high == [[3, pytest.approx(5e-5), pytest.approx(1.8e-9)], [3, pytest.approx(12e-3), pytest.approx(1e-9)]]
    assert low == [[8, pytest.approx(5e-5), pytest.approx(2.0e-9)], [8, pytest.approx(12e-3), pytest.approx(1e-9)]]


def test_decision_times_keep_the_slower_of_two_trials_at_one_overdrive():
    for first, second in (("1.4", "2.5"), ("2.5", "1.4")):
        log = decision_log() + f"decision 4 after low: 0.3 mV in {first} ns\ndecision 4 after low: 0.3 mV in {second} ns\n"
        points = blocks.decision_times(log)[(4, "low")]
        assert points[1] == (pytest.approx(3e-4), pytest.approx(2.5e-9))


@pytest.mark.parametrize("log", [
    decision_log(skip=(5, "high")),
    decision_log() + "decision 2 after low: 0.3 mV in slow ns\n",
    decision_log() + "decision 9 after low: 0.3 mV in 1 ns\n",
    decision_log() + "decision 2 after low: 0 mV in 1 ns\n",
])
def test_missing_or_garbled_decision_times_fail(log):
    with pytest.raises(blocks.BlockError):
        blocks.decision_times(log)


def test_missing_figure_fails():
    times = blocks.decision_times(decision_log())
    printed = printed_blocks()
    printed["units"]["group_n_ff"].pop()
    with pytest.raises(blocks.BlockError):
        blocks.parameters(printed, times, RON, 1.8, 1.2, 1)
    printed = printed_blocks()
    printed["sequence"]["trip_after_low_mv"].pop()
    with pytest.raises(blocks.BlockError):
        blocks.parameters(printed, times, RON, 1.8, 1.2, 1)
    printed = printed_blocks()
    printed["kick_0.0047"]["kick_mv"].pop()
    with pytest.raises(blocks.BlockError):
        blocks.parameters(printed, times, RON, 1.8, 1.2, 1)
    printed = printed_blocks()
    del printed["parasitic"]["coupling_ff"]
    with pytest.raises(blocks.BlockError):
        blocks.parameters(printed, times, RON, 1.8, 1.2, 1)


def test_resistance_table_is_sorted_and_garbled_readings_fail():
    log = "ron at 0.6 V: 85 ohm\nron at 0.0 V: 80 ohm\nnoise\nron at 1.2 V: 90 ohm\n"
    assert blocks.resistance_table(log) == [(0.0, 80.0), (0.6, 85.0), (1.2, 90.0)]
    with pytest.raises(blocks.BlockError):
        blocks.resistance_table("ron at 0.6 V: 85 ohm\n")
    with pytest.raises(blocks.BlockError):
        blocks.resistance_table("ron at 0.6 V: 85 ohm\nron at 0.7 V: -3 ohm\n")


def test_sequence_bench_times_follow_the_stand_in():
    """The stand-in of the sequence case decides 0.35 ns (rise) or 0.6 ns (fall) after the clock plus 0.05 ns a
    millivolt beyond its trip, so every timed trial must sit on that line at its distance from the found trip."""
    case = CASES.parent / "sequence_known.sp"
    result = subprocess.run(["ngspice", "-b", case.name], cwd=case.parent, capture_output=True, text=True,
                            timeout=600)
    assert result.returncode == 0
    times = blocks.decision_times(result.stdout)
    for (decision, history), points in times.items():
        base = 0.6 if history == "high" else 0.35
        assert len(points) >= 2
        assert max(overdrive for overdrive, _ in points) == pytest.approx(0.03 if decision <= 3 else
                                                                          min(0.012, 0.54 / 2 ** (decision - 1)))
        for overdrive, time in points:
            assert time == pytest.approx((base + 0.05 * overdrive * 1e3) * 1e-9, abs=5e-12)


def test_sequence_bench_runs_decisions_in_order():
    """Each decision's bracket starts from the previous decision's trip, so the loop must run 1 to 8."""
    control = Path(__file__).resolve().parent.parent / "benches" / "measure" / "sequence.ctl"
    loops = [line.split()[2:] for line in control.read_text().splitlines() if line.startswith("foreach decision ")]
    assert loops == [[str(decision) for decision in range(1, blocks.DECISIONS + 1)]]
