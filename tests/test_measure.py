"""Runs each measurement case in tests/cases through ngspice and checks the figures it prints.

A case is a small deck that feeds a bench's measurement file (benches/measure/*.ctl) with signals of
known answer. Its expectations are comment lines:

    * expect NAME VALUE TOLERANCE     NAME = number is printed, within TOLERANCE of VALUE; a name
                                      expected n times must be printed exactly n times, in that order
    * expect_absent NAME              NAME is not printed at all (the input is missing or garbled)
    * expect_said TEXT                a printed line holds TEXT; a case with expect_absent needs one, so
                                      that its figures are missing because the measurement refused them
                                      and not because the deck failed

ngspice must exit with 0.
"""

import re
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def expectations(case):
    expected, absent, said = {}, set(), []
    for line in case.read_text().splitlines():
        words = line.split()
        if len(words) == 5 and words[:2] == ["*", "expect"]:
            expected.setdefault(words[2], []).append((float(words[3]), float(words[4])))
        elif len(words) == 3 and words[:2] == ["*", "expect_absent"]:
            absent.add(words[2])
        elif len(words) > 2 and words[:2] == ["*", "expect_said"]:
            said.append(" ".join(words[2:]))
        elif words[:1] == ["*"] and words[1:2] and words[1] in ("expect", "expect_absent", "expect_said"):
            raise ValueError(f"{case.name}: unparsed expectation: {line}")
    return expected, absent, said


def run(case):
    result = subprocess.run(["ngspice", "-b", case.name], cwd=case.parent, capture_output=True,
                            text=True, timeout=600)
    assert result.returncode == 0, f"ngspice exited with {result.returncode}: {result.stderr[-2000:]}"
    printed = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            printed.setdefault(match.group(1), []).append(float(match.group(2)))
    return printed, result.stdout


CASE_FILES = sorted(CASES.glob("*.sp"))


def test_cases_exist():
    assert CASE_FILES, "no measurement cases found"


@pytest.mark.parametrize("case", CASE_FILES, ids=[case.stem for case in CASE_FILES])
def test_case(case):
    expected, absent, said = expectations(case)
    assert expected or absent, f"{case.name} states no expectation"
    assert said or not absent, f"{case.name} expects missing figures but no refusal that explains them"
    printed, stdout = run(case)
    for text in said:
        assert text in stdout, f"{case.name}: nothing printed holds '{text}'"
    for name in absent:
        assert name not in printed, f"{name} printed from a broken input: {printed[name]}"
    for name, values in expected.items():
        got = printed.get(name, [])
        assert len(got) == len(values), f"{name} printed {len(got)} times, expected {len(values)}: {got}"
        for measured, (value, tolerance) in zip(got, values):
            assert abs(measured - value) <= tolerance, f"{name} = {measured}, expected {value} +- {tolerance}"
