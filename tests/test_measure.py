"""Runs each measurement case in tests/cases through ngspice and checks the figures it prints.

A case is a small deck that feeds a bench's measurement file (benches/measure/*.ctl) with signals of
known answer. Its expectations are comment lines:

    * expect NAME VALUE TOLERANCE     NAME = number is printed, within TOLERANCE of VALUE; a name
                                      expected n times must be printed exactly n times, in that order
    * expect_absent NAME              NAME is not printed at all (the input is missing or garbled)
"""

import re
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def expectations(case):
    expected, absent = {}, set()
    for line in case.read_text().splitlines():
        words = line.split()
        if len(words) == 5 and words[:2] == ["*", "expect"]:
            expected.setdefault(words[2], []).append((float(words[3]), float(words[4])))
        elif len(words) == 3 and words[:2] == ["*", "expect_absent"]:
            absent.add(words[2])
    return expected, absent


def figures(case):
    result = subprocess.run(["ngspice", "-b", case.name], cwd=case.parent, capture_output=True,
                            text=True, timeout=600)
    printed = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            printed.setdefault(match.group(1), []).append(float(match.group(2)))
    return printed


CASE_FILES = sorted(CASES.glob("*.sp"))


def test_cases_exist():
    assert CASE_FILES, "no measurement cases found"


@pytest.mark.parametrize("case", CASE_FILES, ids=[case.stem for case in CASE_FILES])
def test_case(case):
    expected, absent = expectations(case)
    assert expected or absent, f"{case.name} states no expectation"
    printed = figures(case)
    for name in absent:
        assert name not in printed, f"{name} printed from a broken input: {printed[name]}"
    for name, values in expected.items():
        got = printed.get(name, [])
        assert len(got) == len(values), f"{name} printed {len(got)} times, expected {len(values)}: {got}"
        for measured, (value, tolerance) in zip(got, values):
            assert abs(measured - value) <= tolerance, f"{name} = {measured}, expected {value} +- {tolerance}"
