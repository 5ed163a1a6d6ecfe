"""The conversion and model_dnl command benches: their parsers, the conversion levels and the model's DNL."""

import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import blocks  # noqa: E402
import model_bench  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"
IDEAL = ROOT / "model" / "ideal_parameters.txt"
LSB = 2 * 1.2 / 256
LEVEL = re.compile(r"level\((\d+), (-?1)\)")


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    return model_bench.compile_model(tmp_path_factory.mktemp("model"))


# conversion deck parser

def deck_log():
    return (CASES / "conversion_deck.log").read_text()


def test_deck_log_known_answer():
    rows, printed = model_bench.transistor_conversions(deck_log())
    assert [code for _, _, code in rows] == [6, 34, 59, 88, 96, 144, 191, 196, 221, 249]
    assert [ideal for _, ideal, _ in rows] == [6, 34, 59, 88, 95, 144, 191, 196, 221, 249]
    assert rows[0][0] == pytest.approx(-1.13672) and rows[9][0] == pytest.approx(1.13672)
    assert printed == {"worst_error_lsb": 1, "dac_delay_ns": 0.79, "vref_droop_lsb": 0.031, "clock_gate_ns": 0.304,
                       "dec_before_edge_ns": 0.912, "dec_setup_margin_ns": 0.348}


@pytest.mark.parametrize("change", ["missing", "garbled", "eleven", "twice", "failed", "no_figure", "no_margin"])
def test_deck_log_broken_fails(change):
    lines = deck_log().splitlines()
    fifth = next(index for index, line in enumerate(lines) if line.startswith("conversion 5 "))
    if change == "missing":
        del lines[fifth]
    elif change == "garbled":
        lines[fifth] = "conversion 5 code 96 ideal error 1 input_v -0.302344"
    elif change == "eleven":
        lines.insert(fifth + 6, "conversion 11 code 250 ideal 250 error 0 input_v 1.14609")
    elif change == "twice":
        lines.insert(fifth, lines[fifth])
    elif change == "failed":
        lines.append("1 measurements failed, so no figure is printed")
    elif change == "no_figure":
        lines = [line for line in lines if not line.startswith("dac_delay_ns")]
    else:
        lines = [line for line in lines if not line.startswith("dec_setup_margin_ns")]
    with pytest.raises(blocks.BlockError):
        model_bench.transistor_conversions("\n".join(lines))


def test_noise_sigma_is_the_last_number():
    text = "noise 0.6 4e-4\nnoise_floor 3\nnoise 0.15 2 6e-4\noffset_after_high 0.6 1e-3\n"
    assert model_bench.without_noise(text) == "noise 0.6 0\nnoise_floor 3\nnoise 0.15 2 0\noffset_after_high 0.6 1e-3\n"
    with pytest.raises(ValueError):
        model_bench.without_noise("noise 0.6 four\n")


def test_mismatches_and_difference_count_both_orders():
    assert model_bench.code_mismatches([10, 20, 30], [11, 20, 28]) == 2
    assert model_bench.code_mismatches([11, 20, 28], [10, 20, 30]) == 2
    assert model_bench.code_difference([10, 20, 30], [11, 20, 28]) == 2
    assert model_bench.code_difference([11, 20, 28], [10, 20, 30]) == 2
    with pytest.raises(blocks.BlockError):
        model_bench.code_mismatches([10, 20, 30], [10, 20])


# conversion levels

def deck_levels():
    """(transition code, side) of each conversion, in the order the deck's P input steps through them."""
    text = (ROOT / "benches" / "conversion.sp").read_text()
    statement = text[text.index("vinputp "):text.index("vinputn ")]
    levels = []
    for match in LEVEL.finditer(statement):
        level = (int(match.group(1)), int(match.group(2)))
        if not levels or levels[-1] != level:
            levels.append(level)
    return levels


def decision(transition):
    """The decision that resolves the transition from code c - 1 to c."""
    return 8 - (transition & -transition).bit_length() + 1


def test_levels_sit_near_transitions_of_every_late_decision():
    levels = deck_levels()
    assert len(levels) == 10
    assert sorted({decision(transition) for transition, _ in levels}) == [2, 3, 4, 5, 6, 7, 8]
    assert {side for _, side in levels} == {-1, 1}
    assert min(transition for transition, _ in levels) < 16 and max(transition for transition, _ in levels) > 240
    assert decision(128) == 1 and decision(192) == 2 and decision(7) == 8


def shifted_offset(text, volts):
    lines = []
    for line in text.splitlines():
        if line.startswith("offset_"):
            words = line.split()
            line = " ".join(words[:-1] + [repr(float(words[-1]) + volts)])
        lines.append(line)
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("shift", [0.5, -0.5])
def test_mismatches_count_the_levels_that_an_offset_moves(program, tmp_path, shift):
    # A trip point half an LSB up moves every transition up by half an LSB, so exactly the levels a quarter
    # LSB above their transition convert one code lower. Half an LSB down moves those below.
    levels = deck_levels()
    volts = [(transition - 128 + 0.25 * side) * LSB for transition, side in levels]
    ideal = [math.floor(level / LSB) + 128 for level in volts]
    level_file = tmp_path / "levels.txt"
    level_file.write_text("".join(f"{level:.9f}\n" for level in volts))

    noiseless = tmp_path / "noiseless.txt"
    noiseless.write_text(model_bench.without_noise(IDEAL.read_text()))
    reference = model_bench.run_model(tmp_path, program, noiseless, tmp_path / "reference.txt", f"+levels={level_file}")
    assert reference == ideal
    assert model_bench.code_mismatches(ideal, reference) == 0

    offset = tmp_path / "offset.txt"
    offset.write_text(shifted_offset(noiseless.read_text(), shift * LSB))
    moved = model_bench.run_model(tmp_path, program, offset, tmp_path / "moved.txt", f"+levels={level_file}")
    expected = [index for index, (_, side) in enumerate(levels) if side == round(2 * shift)]
    assert [index for index, (old, new) in enumerate(zip(reference, moved)) if old != new] == expected
    assert model_bench.code_mismatches(reference, moved) == len(expected) == 5
    assert model_bench.code_difference(reference, moved) == 1


# model DNL

def test_dnl_of_a_known_histogram_both_signs():
    codes = [0] * 3 + [255] * 3
    for code in range(1, 255):
        codes += [code] * {100: 12, 101: 4}.get(code, 8)
    values = model_bench.dnl(codes)
    assert values[100] == pytest.approx(0.5) and values[101] == pytest.approx(-0.5)
    assert values[50] == pytest.approx(0.0)


@pytest.mark.parametrize("codes", [
    [code for code in range(1, 256) for _ in range(8)],
    [code for code in range(0, 255) for _ in range(8)],
    list(range(256)),
    [0, 255, 300] + [code for code in range(1, 255) for _ in range(8)],
])
def test_dnl_of_a_short_or_broken_ramp_fails(codes):
    with pytest.raises(blocks.BlockError):
        model_bench.dnl(codes)


def ramp_dnl(program, tmp_path, units_log):
    parameters = tmp_path / "parameters.txt"
    parameters.write_text(model_bench.with_units(IDEAL.read_text(), blocks.figures(units_log.read_text())))
    codes = model_bench.run_model(tmp_path, program, parameters, tmp_path / "ramp.txt",
                                  f"+ramp_conversions={model_bench.RAMP_CONVERSIONS}",
                                  f"+ramp_volts={model_bench.RAMP_VOLTS}")
    assert len(codes) == model_bench.RAMP_CONVERSIONS
    return model_bench.dnl(codes)


@pytest.mark.parametrize("name, wide, narrow", [("heavy", {7, 8}, {15, 0}), ("light", {15, 0}, {7, 8})])
def test_model_dnl_of_group_2_half_a_unit_off(program, tmp_path, name, wide, narrow):
    # Group 2 of both arrays at 4.5 or 3.5 units of 30 fF: codes 7 and 8 modulo 16 widen and codes 15 and 0
    # narrow by half an LSB, or the other way round. The ramp's 16 conversions a code read that to 1/16.
    values = ramp_dnl(program, tmp_path, CASES / f"units_group_2_{name}.log")
    assert max(abs(value) for value in values.values()) == pytest.approx(0.5, abs=0.07)
    assert {code % 16 for code, value in values.items() if value > 0.3} == wide
    assert {code % 16 for code, value in values.items() if value < -0.3} == narrow


def test_model_dnl_of_equal_units_is_flat(program, tmp_path):
    units = tmp_path / "units.log"
    units.write_text("".join(f"group_{side}_ff = {30.6 * 2 ** group}\n" for side in "pn" for group in range(6, -1, -1)))
    assert max(abs(value) for value in ramp_dnl(program, tmp_path, units).values()) == pytest.approx(0, abs=0.01)


def test_weight_error_of_group_2_half_a_unit_heavy():
    # 3825 fF over 127 units is 30.12 fF a unit, so group 2 stands at 4.48 units and group 6 at 63.75
    printed = blocks.figures((CASES / "units_group_2_heavy.log").read_text())
    assert model_bench.weight_error(printed) == pytest.approx(135 / (3825 / 127) - 4, abs=1e-6)
    assert model_bench.weight_error(printed) == pytest.approx(0.482, abs=0.001)


def test_units_log_missing_a_group_fails():
    text = (CASES / "units_group_2_heavy.log").read_text().replace("group_n_ff = 60\n", "")
    with pytest.raises(blocks.BlockError):
        model_bench.with_units(IDEAL.read_text(), blocks.figures(text))


def test_ramp_without_its_span_fails(program, tmp_path):
    result = subprocess.run(["vvp", "-n", str(program), f"+parameters={IDEAL}", f"+codes={tmp_path / 'codes.txt'}",
                             "+ramp_conversions=100"], capture_output=True, text=True, timeout=60)
    assert result.returncode != 0 or "FATAL" in result.stdout + result.stderr
