#!/usr/bin/env python3
"""O1 difference against time for comparator and comparator_open, from a cutoff bench run."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

COMMON_MODES = ["0.6", "0.15", "0.075", "0.005"]


def load(run, corner, vcm):
    path = Path(run) / "spec" / "cutoff" / f"{corner}_vcm_{vcm}" / "cutoff_waveforms.txt"
    if not path.exists():
        sys.exit(f"missing {path}")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 8:
        sys.exit(f"{path} does not hold time and four waveforms")
    # wrdata writes a time column before every vector
    return data[:, 0], data[:, 1], data[:, 3], data[:, 5], data[:, 7]


def main(argv):
    if len(argv) != 5:
        sys.exit("usage: plot_cutoff.py RUN CORNER COMMAND OUT.png")
    run, corner, command, out = argv[1:]
    figure, axes = plt.subplots(2, 2, figsize=(8, 5.5), sharex=True)
    for axis, vcm in zip(axes.flat, COMMON_MODES):
        time, cut, held_open, stop, clock = load(run, corner, vcm)
        high = clock > 0.5 * clock.max()
        rises = np.flatnonzero(high[1:] & ~high[:-1]) + 1
        if len(rises) < 2:
            sys.exit(f"no second evaluation edge at Vcm {vcm}")
        # the bench measures the second evaluation, so that is the one shown
        edge = time[rises[1]]
        window = (time >= edge - 0.2e-9) & (time <= edge + 3e-9)
        t_ns = (time[window] - edge) * 1e9
        axis.plot(t_ns, cut[window] * 1e3, label="comparator")
        axis.plot(t_ns, held_open[window] * 1e3, label="comparator_open", linestyle="--")
        crossing = np.argmax((time > edge) & (stop > 0.5 * stop.max()))
        if crossing:
            axis.axvline((time[crossing] - edge) * 1e9, color="grey", linewidth=0.8)
            axis.text((time[crossing] - edge) * 1e9, axis.get_ylim()[1] * 0.9, " STOP", color="grey")
        axis.set_title(f"Vcm {vcm} V")
        axis.grid(alpha=0.3)
    for axis in axes[1]:
        axis.set_xlabel("time after the evaluation edge (ns)")
    for axis in axes[:, 0]:
        axis.set_ylabel("O1P - O1N (mV)")
    axes[0, 0].legend(fontsize=8)
    figure.suptitle(f"1 mV input, {corner} corner: {command}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


if __name__ == "__main__":
    main(sys.argv)
