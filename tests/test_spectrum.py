"""SNDR of known records."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import spectrum  # noqa: E402



def tone(points, signal_bin, amplitude, phase=0.3):
    return amplitude * np.sin(2 * np.pi * signal_bin * np.arange(points) / points + phase)


def test_second_tone_a_tenth_gives_20_db():
    record = 128 + tone(1024, 503, 100) + tone(1024, 77, 10)
    assert spectrum.sndr_db(record, 503) == pytest.approx(20.0, abs=0.01)


def test_tone_at_nyquist_counts_once():
    # a component at N/2 has all its power in one bin
    record = 128 + tone(64, 31, 100) + 10 * (-1.0) ** np.arange(64)
    assert spectrum.sndr_db(record, 31) == pytest.approx(10 * math.log10(5000 / 100), abs=0.01)


def test_ideal_8_bit_quantiser_at_minus_1_dbfs():
    amplitude = 128 * 10 ** (-1 / 20)
    codes = np.clip(np.floor(128 + tone(1024, 503, amplitude)), 0, 255)
    assert spectrum.sndr_db(codes, 503) == pytest.approx(6.02 * 8 + 1.76 - 1, abs=0.5)


def test_wrong_bin_is_far_below():
    record = 128 + tone(1024, 503, 100) + tone(1024, 77, 1)
    assert spectrum.sndr_db(record, 77) < -30


def test_codes_file(tmp_path):
    path = tmp_path / "codes.txt"
    codes = np.clip(np.floor(128 + tone(64, 31, 120)), 0, 255).astype(int)
    path.write_text("\n".join(str(code) for code in codes) + "\n")
    assert list(spectrum.read_codes(path)) == list(codes)


@pytest.mark.parametrize("text", ["", "12\nabc\n", "12\n300\n", "-1\n4\n"])
def test_garbled_codes_fail(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        spectrum.read_codes(path)


def test_missing_codes_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        spectrum.read_codes(tmp_path / "none.txt")


def test_bin_outside_the_record_fails():
    with pytest.raises(ValueError):
        spectrum.sndr_db(np.zeros(64), 40)
