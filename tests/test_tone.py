"""Tone record: collecting the chunk codes and the SNDR of a record."""

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tone"))

import collect  # noqa: E402
import sndr  # noqa: E402

CHUNK_LOG = ROOT / "tests" / "cases" / "tone" / "run.log"


def make_runs(folder, text=None, skip=None):
    for chunk in range(8):
        if chunk == skip:
            continue
        run = folder / f"chunk_{chunk}" / "spec" / "tone" / f"tt_chunk_{chunk}.0"
        run.mkdir(parents=True)
        if text is None:
            shutil.copy(CHUNK_LOG, run / "run.log")
        else:
            (run / "run.log").write_text(text)


# SNDR

def test_sndr_of_a_quantised_sine():
    count, signal_bin, bits = 4096, 1031, 10
    amplitude = 2 ** (bits - 1) * 10 ** (-1 / 20)
    codes = np.round(amplitude * np.sin(2 * np.pi * signal_bin * np.arange(count) / count))
    assert sndr.sndr_db(codes, signal_bin) == pytest.approx(6.02 * bits + 1.76 - 1, abs=0.2)


def test_sndr_of_a_tone_and_a_spur():
    time = np.arange(64)
    codes = 128 + 100 * np.sin(2 * np.pi * 31 * time / 64 + 0.4) + np.cos(2 * np.pi * 5 * time / 64)
    assert sndr.sndr_db(codes) == pytest.approx(40.0, abs=0.01)


def test_sndr_of_a_stuck_record_fails():
    with pytest.raises(ValueError):
        sndr.sndr_db(np.full(64, 255))


# codes file

def test_codes_file_missing(tmp_path):
    with pytest.raises(ValueError):
        sndr.read_codes(tmp_path / "codes.txt")


def test_codes_file_short(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("".join(f"{code} 0.0\n" for code in range(63)))
    with pytest.raises(ValueError):
        sndr.read_codes(path)


def test_codes_file_garbled(tmp_path):
    path = tmp_path / "codes.txt"
    lines = [f"{code} 0.0" for code in range(64)]
    lines[20] = "12x 0.0"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        sndr.read_codes(path)


def test_codes_file_out_of_range(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("".join(f"{code} 0.0\n" for code in range(200, 264)))
    with pytest.raises(ValueError):
        sndr.read_codes(path)


# collection

def test_collect_in_order(tmp_path):
    make_runs(tmp_path)
    collect.main(["collect.py", str(tmp_path)])
    codes = sndr.read_codes(tmp_path / "codes.txt")
    assert list(codes[:3]) == [128, 186, 23]
    assert list(codes[56:]) == [128, 186, 23, 239, 37, 169, 71, 207]


def test_collect_missing_chunk(tmp_path):
    make_runs(tmp_path, skip=5)
    with pytest.raises(SystemExit, match="chunk 5"):
        collect.main(["collect.py", str(tmp_path)])


def test_collect_failed_chunk(tmp_path):
    text = CHUNK_LOG.read_text().replace("tone_worst_error_lsb = 1",
                                         "1 measurements failed, so the chunk is incomplete")
    make_runs(tmp_path, text=text)
    with pytest.raises(SystemExit, match="measurements failed"):
        collect.main(["collect.py", str(tmp_path)])


def test_collect_lost_conversion(tmp_path):
    lines = CHUNK_LOG.read_text().splitlines()
    text = "\n".join(line for line in lines if not line.startswith("conversion 4 ")) + "\n"
    make_runs(tmp_path, text=text)
    with pytest.raises(SystemExit, match="conversions"):
        collect.main(["collect.py", str(tmp_path)])


def test_codes_file_without_inputs(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("".join(f"{code}\n" for code in range(64)))
    with pytest.raises(ValueError):
        sndr.read_codes(path)
