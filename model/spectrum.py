"""SNDR of a coherently sampled tone from a record of output codes."""

import sys
from pathlib import Path

import numpy as np


def read_codes(path):
    text = Path(path).read_text()
    codes = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.strip():
            try:
                codes.append(int(line.split()[0]))
            except ValueError:
                raise ValueError(f"{path}:{number}: not a code: {line!r}") from None
    if not codes:
        raise ValueError(f"{path}: no codes")
    if min(codes) < 0 or max(codes) > 255:
        raise ValueError(f"{path}: codes outside 0..255")
    return np.array(codes, dtype=float)


def sndr_db(codes, signal_bin):
    """Signal bin's power over the power of every other bin but DC, rectangular window."""
    codes = np.asarray(codes, dtype=float)
    points = len(codes)
    if points < 8 or not 0 < signal_bin < points // 2:
        raise ValueError(f"bin {signal_bin} of {points} points is not a tone")
    # one-sided power: every bin but DC and Nyquist stands for two
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[1:(points + 1) // 2] *= 2
    signal = power[signal_bin]
    rest = power[1:].sum() - signal
    if signal <= 0 or rest <= 0:
        raise ValueError("a flat record has no SNDR")
    return float(10 * np.log10(signal / rest))


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: spectrum.py CODES SIGNAL_BIN")
    print(f"sndr_db = {sndr_db(read_codes(argv[1]), int(argv[2])):.2f}")


if __name__ == "__main__":
    main(sys.argv)
