"""Deck assembly and parameter file of the converter model's block runs."""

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
    return {
        "offset_history": {"after_high_mv": [1.0, -2.0, -3.0, -4.0], "after_low_mv": [1.5, -1.5, -2.5, -3.5]},
        "cdac": {"parasitic_ff": [47.0]},
        "units": {"group_p_ff": [64.0 * 30, 32.0 * 30, 16.0 * 30, 8.0 * 30, 4.0 * 30, 2.0 * 30, 30.0],
                  "group_n_ff": [64.0 * 31, 32.0 * 31, 16.0 * 31, 8.0 * 31, 4.0 * 31, 2.0 * 31, 31.0]},
        "noise_0.6": {"noise_mv_rms": [0.4]},
        "noise_0.15": {"noise_mv_rms": [0.6]},
        "decision_table_0.6": {"table_overdrive_mv": [0.1, 0.3, 1, 3, 10, 30, 100],
                               "table_rise_ns": [2.0, 1.8, 1.5, 1.3, 1.2, 1.1, 1.0],
                               "table_fall_ns": [1.9, 1.9, 1.4, 1.4, 1.1, 1.2, 0.9]},
        "decision_table_0.005": {"table_overdrive_mv": [0.1, 0.3, 1, 3, 10, 30, 100],
                                 "table_rise_ns": [8.3, 1.7, 1.4, 1.3, 1.2, 1.1, 1.0],
                                 "table_fall_ns": [1.8, 1.7, 1.6, 1.3, 1.1, 1.1, 0.9]},
    }


def parse(text):
    items = {}
    for line in text.splitlines():
        words = line.split()
        items.setdefault(words[0], []).append([float(word) for word in words[1:]])
    return items


def test_parameters_carry_units_sides_history_and_the_slowest_decision(monkeypatch):
    monkeypatch.setattr(blocks, "DECISION_COMMON_MODES", (0.6, 0.005))
    items = parse(blocks.parameters(printed_blocks(), [(0.0, 80.0), (1.2, 90.0)], 1.8, 1.2, 7))
    assert items["vdd"] == [[1.8]] and items["vref"] == [[1.2]] and items["seed"] == [[7]]
    assert items["parasitic_p"][0][0] == pytest.approx(47e-15)
    assert items["group_p"][0] == [6, pytest.approx(1920e-15)]
    assert items["group_n"][6] == [0, pytest.approx(31e-15)]
    assert [row[1] for row in items["offset_after_high"]] == pytest.approx([1e-3, -2e-3, -3e-3, -4e-3])
    assert [row[1] for row in items["offset_after_low"]] == pytest.approx([1.5e-3, -1.5e-3, -2.5e-3, -3.5e-3])
    assert [row[0] for row in items["offset_after_low"]] == [0.6, 0.15, 0.075, 0.005]
    assert items["noise"] == [[0.6, pytest.approx(0.4e-3)], [0.15, pytest.approx(0.6e-3)]]
    assert [row[1] for row in items["decision"]] == pytest.approx(
        [8.3e-9, 1.9e-9, 1.6e-9, 1.4e-9, 1.2e-9, 1.2e-9, 1.0e-9])
    assert items["decision"][2][0] == pytest.approx(1e-3)
    assert items["ron"] == [[0.0, 80.0], [1.2, 90.0]]


def test_missing_figure_fails():
    printed = printed_blocks()
    printed["units"]["group_n_ff"].pop()
    with pytest.raises(blocks.BlockError):
        blocks.parameters(printed, [(0.0, 80.0), (1.2, 90.0)], 1.8, 1.2, 1)


def test_resistance_table_is_sorted_and_garbled_readings_fail():
    log = "ron at 0.6 V: 85 ohm\nron at 0.0 V: 80 ohm\nnoise\nron at 1.2 V: 90 ohm\n"
    assert blocks.resistance_table(log) == [(0.0, 80.0), (0.6, 85.0), (1.2, 90.0)]
    with pytest.raises(blocks.BlockError):
        blocks.resistance_table("ron at 0.6 V: 85 ohm\n")
    with pytest.raises(blocks.BlockError):
        blocks.resistance_table("ron at 0.6 V: 85 ohm\nron at 0.7 V: -3 ohm\n")


def test_decision_table_at_0_6_v_takes_the_slower_direction():
    items = parse(blocks.parameters(printed_blocks(), [(0.0, 80.0), (1.2, 90.0)], 1.8, 1.2, 7))
    assert [row[1] for row in items["decision"]] == pytest.approx(
        [2.0e-9, 1.9e-9, 1.5e-9, 1.4e-9, 1.2e-9, 1.2e-9, 1.0e-9])


def test_decision_tables_of_different_overdrives_fail(monkeypatch):
    monkeypatch.setattr(blocks, "DECISION_COMMON_MODES", (0.6, 0.005))
    printed = printed_blocks()
    printed["decision_table_0.005"]["table_overdrive_mv"][2] = 2
    with pytest.raises(blocks.BlockError):
        blocks.parameters(printed, [(0.0, 80.0), (1.2, 90.0)], 1.8, 1.2, 1)


def test_offset_history_common_modes_follow_the_bench():
    """The model labels the offsets by COMMON_MODES in the order the bench's search loop prints them."""
    control = Path(__file__).resolve().parent.parent / "benches" / "measure" / "offset_history.ctl"
    loops = [line.split()[2:] for line in control.read_text().splitlines() if line.startswith("foreach common ")]
    assert len(loops) == 1, "offset_history.ctl must have one common-mode loop"
    assert tuple(float(value) for value in loops[0]) == blocks.COMMON_MODES
