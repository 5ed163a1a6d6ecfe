#!/usr/bin/env python3
"""Codes against the input at the hold edge, from a tone record."""

import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tone"))
import sndr  # noqa: E402

LSB = 2.4 / 256


def main(argv):
    if len(argv) != 4:
        sys.exit("usage: plot_codes.py CODES.txt COMMAND OUT.png")
    path, command, out = argv[1:]
    try:
        codes = sndr.read_codes(path)
    except ValueError as error:
        sys.exit(f"{error} (make tone writes it)")
    inputs = np.loadtxt(path, usecols=1)

    figure, axis = plt.subplots(figsize=(6.5, 4.5))
    line = np.linspace(-1.2, 1.2, 2)
    axis.plot(line, line / LSB + 127.5, color="grey", linewidth=0.8, label="ideal")
    axis.plot(inputs, codes, "o", markersize=4, label=f"64 conversions, SNDR {sndr.sndr_db(codes):.1f} dB")
    axis.set_xlabel("differential input at the hold edge, VINP - VINN (V)")
    axis.set_ylabel("output code")
    axis.set_xlim(-1.25, 1.25)
    axis.set_ylim(-5, 260)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="upper left")
    figure.suptitle(textwrap.fill(command, 95), fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


if __name__ == "__main__":
    main(sys.argv)
