#!/usr/bin/env python3
"""Spectrum of the model's 1024 codes of the -1 dBFS tone, from a model_sndr run folder."""

import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import spectrum  # noqa: E402

SIGNAL_BIN = 503
RATE_MHZ = 10.0


def main(argv):
    if len(argv) != 4:
        sys.exit("usage: plot_spectrum.py TONE_CODES COMMAND OUT.png")
    path, command, out = argv[1:]
    codes = spectrum.read_codes(path)
    if len(codes) != 1024:
        sys.exit(f"{path} holds {len(codes)} codes, not 1024")

    # one-sided power in dB relative to the tone
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[1:len(codes) // 2] *= 2
    level = 10 * np.log10(np.maximum(power, 1e-30) / power[SIGNAL_BIN])
    frequency = np.arange(len(power)) * RATE_MHZ / len(codes)

    figure, axis = plt.subplots(figsize=(6.5, 4.0))
    axis.plot(frequency[1:], level[1:], linewidth=0.7)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("power relative to the tone (dB)")
    axis.set_xlim(0, RATE_MHZ / 2)
    axis.set_ylim(-110, 5)
    axis.grid(alpha=0.3)
    axis.text(0.2, -8, f"SNDR {spectrum.sndr_db(codes, SIGNAL_BIN):.1f} dB, 1024 conversions, -1 dBFS at 4.912 MHz",
              fontsize=8)
    figure.suptitle(textwrap.fill(command, 95), fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


if __name__ == "__main__":
    main(sys.argv)
