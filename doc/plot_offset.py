#!/usr/bin/env python3
"""Comparator offset of each mismatch sample against common mode, and its sigma, from offset_shift runs."""

import re
import sys
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import bench_runs

COMMON_MODES = [0.6, 0.15, 0.075, 0.005]
COLOURS = {"tt": "tab:blue", "slow": "tab:red", "fast": "tab:green"}


def load(out):
    corners, samples = set(), []
    for folder, printed in bench_runs.runs(out, "offset_shift"):
        corners.add(re.sub(r"_sample_\d+$", "", folder))
        samples.append((bench_runs.sample(folder), bench_runs.figure(printed, "offset_mv", len(COMMON_MODES), folder)))
    if len(corners) != 1 or len(samples) < 2:
        raise ValueError(f"{out} holds no mismatch samples of one corner")
    return corners.pop(), np.array([offsets for _, offsets in sorted(samples)])


def main(argv):
    if len(argv) < 4:
        sys.exit("usage: plot_offset.py COMMAND OUT.png RUN...")
    command, out, folders = argv[1], argv[2], argv[3:]
    try:
        runs = [load(folder) for folder in folders]
    except (ValueError, OSError) as error:
        sys.exit(str(error))

    figure, (left, right) = plt.subplots(1, 2, figsize=(8.5, 3.8))
    highest = np.max([offsets.std(axis=0, ddof=1) for _, offsets in runs], axis=0)
    for corner, offsets in runs:
        colour = COLOURS.get(corner, "black")
        for index, row in enumerate(offsets):
            left.plot(COMMON_MODES, row, color=colour, alpha=0.5, linewidth=0.8,
                      label=f"{corner}, {len(offsets)} samples" if index == 0 else None)
        sigma = offsets.std(axis=0, ddof=1)
        right.plot(COMMON_MODES, sigma, "o-", color=colour, label=corner)
        for vcm, value, top in zip(COMMON_MODES, sigma, highest):
            right.annotate(f"{value:.2f}", (vcm, value), textcoords="offset points",
                           xytext=(4, 4 if value == top else -11), fontsize=7, color=colour)
    right.axhline(6, color="grey", linestyle="--", linewidth=0.8, label="limit")

    for axis in (left, right):
        axis.set_xscale("log")
        axis.set_xticks(COMMON_MODES, [f"{vcm:g}" for vcm in COMMON_MODES])
        axis.minorticks_off()
        axis.set_xlim(0.003, 1)
        axis.set_xlabel("input common mode (V)")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7)
    left.set_ylabel("offset (mV)")
    right.set_ylabel("offset sigma (mV)")
    right.set_ylim(bottom=0)
    figure.suptitle(textwrap.fill(command, 110), fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


if __name__ == "__main__":
    main(sys.argv)
