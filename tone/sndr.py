#!/usr/bin/env python3
"""SNDR of a coherent tone record from its codes file."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import spectrum  # noqa: E402

RECORD = 64
SIGNAL_BIN = 31


def read_codes(path):
    path = Path(path)
    if not path.exists():
        raise ValueError(f"missing {path}")
    codes = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        try:
            code, _ = int(words[0]), float(words[1])
        except (ValueError, IndexError):
            raise ValueError(f"{path}:{number}: not a code and an input: {line}") from None
        if len(words) != 2 or not 0 <= code <= 255:
            raise ValueError(f"{path}:{number}: not a code from 0 to 255 and an input: {line}")
        codes.append(code)
    if len(codes) != RECORD:
        raise ValueError(f"{path} holds {len(codes)} codes, not {RECORD}")
    return np.array(codes, dtype=float)


def sndr_db(codes, signal_bin=SIGNAL_BIN):
    return spectrum.sndr_db(codes, signal_bin)


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: sndr.py CODES.txt")
    try:
        codes = read_codes(argv[1])
    except ValueError as error:
        sys.exit(str(error))
    print(f"sndr_db = {sndr_db(codes):.2f}")


if __name__ == "__main__":
    main(sys.argv)
