"""Known answers of the real-number model, its parameter-file reader and the reset test."""

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"
IDEAL = ROOT / "model" / "ideal_parameters.txt"
SOURCES = ["model/sar_adc_model.sv", "rtl/sar_logic.sv", "model/model_tb.sv"]


@pytest.fixture(scope="module")
def model_tb(tmp_path_factory):
    binary = tmp_path_factory.mktemp("model") / "model_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-o", str(binary), *SOURCES], cwd=ROOT, check=True)
    return binary


def convert(model_tb, tmp_path, parameters, levels):
    codes = tmp_path / "codes.txt"
    result = subprocess.run(["vvp", "-n", str(model_tb), f"+parameters={parameters}", f"+codes={codes}",
                             f"+levels={levels}"], cwd=ROOT, capture_output=True, text=True, timeout=60)
    return result, codes


def codes_of(model_tb, tmp_path, parameters, levels):
    result, codes = convert(model_tb, tmp_path, parameters, levels)
    assert result.returncode == 0, result.stdout + result.stderr
    return [int(line) for line in codes.read_text().split()]


def test_ideal_known_levels(model_tb, tmp_path):
    # ends of the range, either side of zero, both end code centres and the centre of code 154
    assert codes_of(model_tb, tmp_path, IDEAL, CASES / "known_levels.txt") == [1, 127, 128, 254, 0, 255, 154]


def test_offset_moves_transition_up(model_tb, tmp_path):
    # 2 mV either side of the 139 to 140 transition; a trip point of +5 mV puts both below it,
    # and a swapped sign would put both above
    levels = CASES / "offset_levels.txt"
    assert codes_of(model_tb, tmp_path, IDEAL, levels) == [140, 139]
    assert codes_of(model_tb, tmp_path, CASES / "offset_5mv.txt", levels) == [139, 139]


def test_offset_belongs_to_its_decision(model_tb, tmp_path):
    # The 139 to 140 transition is taken at decision 6, where the upper level leaves +2 mV. A +5 mV trip point
    # there calls it low and gives 139; at decision 7 the same trip point changes nothing.
    levels = CASES / "offset_levels.txt"
    assert codes_of(model_tb, tmp_path, CASES / "offset_decision_6.txt", levels) == [139, 139]
    assert codes_of(model_tb, tmp_path, CASES / "offset_decision_7.txt", levels) == [140, 139]


def test_offset_follows_the_previous_decision(model_tb, tmp_path):
    # The first decision after reset follows a low DEC. At +1 mV, a +5 mV trip point after a low decision
    # calls N higher, and every later decision then follows a high one, so the code is 127. With the two
    # tables swapped the sign decision calls P higher and the code is 128.
    levels = CASES / "history_levels.txt"
    assert codes_of(model_tb, tmp_path, CASES / "offset_history.txt", levels) == [127]
    assert codes_of(model_tb, tmp_path, CASES / "offset_history_swapped.txt", levels) == [128]


def test_half_group_gives_known_error(model_tb, tmp_path):
    # Centres of codes 8, 72, 131, 140 and 200. The lighter P array also takes larger steps from its other
    # groups, so the errors are +2, -1, -1, +1 and -2. Halving group 2 of side N instead gives 73 and 200.
    levels = CASES / "group_levels.txt"
    assert codes_of(model_tb, tmp_path, IDEAL, levels) == [8, 72, 131, 140, 200]
    assert codes_of(model_tb, tmp_path, CASES / "group_p2_half.txt", levels) == [10, 71, 130, 141, 198]


def test_kick_follows_the_grounded_side(model_tb, tmp_path):
    # 1 mV above the 191 to 192 transition and 1 mV below the 63 to 64 one, both taken at decision 2 with group 6
    # grounded on the side that decision 1 found higher. A +4 mV kick for a whole array on side P raises the trip
    # by 2 mV with P grounded and lowers it by 2 mV with N grounded, so both codes move toward mid-scale. A kick
    # of the other sign moves them outward, where they already are.
    levels = CASES / "kick_levels.txt"
    assert codes_of(model_tb, tmp_path, IDEAL, levels) == [192, 63]
    assert codes_of(model_tb, tmp_path, CASES / "kick_4mv.txt", levels) == [191, 64]
    assert codes_of(model_tb, tmp_path, CASES / "kick_negative.txt", levels) == [192, 63]


def test_slow_decision_keeps_previous(model_tb, tmp_path):
    # Code 133 ends with DEC high. The next level is 0.5 mV below zero, where the decision takes 7.5 ns,
    # so the latch keeps that DEC for the MSB and the code is 128 instead of 127.
    levels = CASES / "slow_decision_levels.txt"
    assert codes_of(model_tb, tmp_path, IDEAL, levels) == [133, 127]
    assert codes_of(model_tb, tmp_path, CASES / "slow_decision.txt", levels) == [133, 128]


def test_decision_time_follows_the_previous_decision(model_tb, tmp_path):
    # The MSB after code 133 falls from a high DEC, so a slow table after a low decision leaves it on time.
    levels = CASES / "slow_decision_levels.txt"
    assert codes_of(model_tb, tmp_path, CASES / "slow_after_low.txt", levels) == [133, 127]


@pytest.mark.parametrize("parameters, message", [
    ("no_such_file.txt", "cannot open the parameter file"),
    ("unknown_keyword.txt", "unknown keyword source_ohms"),
    ("missing_group.txt", "no group_n 3"),
    ("missing_offset.txt", "no offset_after_low 8"),
    ("decision_nine.txt", "no decision 9"),
    ("short_time_line.txt", "decision_after_low needs a decision, an overdrive and a time"),
    ("single_time_point.txt", "fewer than two decision_after_high 5 points"),
    ("single_kick_point.txt", "fewer than two kick points"),
])
def test_bad_parameter_file_fails(model_tb, tmp_path, parameters, message):
    result, codes = convert(model_tb, tmp_path, CASES / parameters, CASES / "known_levels.txt")
    assert result.returncode != 0
    assert message in result.stdout + result.stderr
    assert not codes.exists() or codes.read_text() == ""


def test_missing_levels_file_fails(model_tb, tmp_path):
    result, _ = convert(model_tb, tmp_path, IDEAL, tmp_path / "no_levels.txt")
    assert result.returncode != 0


def reset_figures(tmp_path, logic):
    result = subprocess.run(["bash", "model/logic_reset.sh", logic], cwd=ROOT, capture_output=True, text=True,
                            timeout=60, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stdout + result.stderr
    figures = {}
    for name in ("unknown_outputs", "wrong_reset_values"):
        counts = re.findall(rf"^{name} = (\d+)$", result.stdout, re.MULTILINE)
        assert len(counts) == 1
        figures[name] = int(counts[0])
    return figures


def patched_logic(tmp_path, patch):
    broken = tmp_path / "rtl" / "sar_logic.sv"
    broken.parent.mkdir()
    broken.write_text((ROOT / "rtl" / "sar_logic.sv").read_text())
    subprocess.run(["patch", "-s", "-p1", "-i", str(CASES / patch)], cwd=tmp_path, check=True)
    return broken


def test_reset_test_of_the_logic_is_clean(tmp_path):
    assert reset_figures(tmp_path, "rtl/sar_logic.sv") == {"unknown_outputs": 0, "wrong_reset_values": 0}


def test_reset_test_counts_unknowns(tmp_path):
    # a copy of the logic with the deliberate bug of unreset.patch
    broken = patched_logic(tmp_path, "unreset.patch")
    assert "DATA   <= 8'd0;" not in broken.read_text()
    assert reset_figures(tmp_path, str(broken))["unknown_outputs"] > 0


def test_reset_test_checks_reset_values(tmp_path):
    # a copy of the logic with the deliberate bug of boost_high.patch: nothing unknown, BOOST wrong
    broken = patched_logic(tmp_path, "boost_high.patch")
    assert "BOOST  <= 1'b1;" in broken.read_text()
    figures = reset_figures(tmp_path, str(broken))
    assert figures["unknown_outputs"] == 0
    assert figures["wrong_reset_values"] > 0
