#!/usr/bin/env python3
"""Comparator energy per decision against common mode, cut off and held open, from an energy run."""

import sys
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

import bench_runs


def load(out):
    energies = {}
    for folder, printed in bench_runs.runs(out, "energy"):
        vcm = bench_runs.common_mode(folder)
        if vcm in energies:
            raise ValueError(f"{out}: two runs at Vcm {vcm}")
        energies[vcm] = [bench_runs.figure(printed, name, 1, folder)[0]
                         for name in ("comparator_fj", "open_fj", "energy_ratio")]
    return energies


def main(argv):
    if len(argv) != 4:
        sys.exit("usage: plot_energy.py RUN COMMAND OUT.png")
    out, command, png = argv[1:]
    try:
        energies = load(out)
    except (ValueError, OSError) as error:
        sys.exit(str(error))
    common_modes = sorted(energies)

    figure, (left, right) = plt.subplots(1, 2, figsize=(8.5, 3.8))
    left.plot(common_modes, [energies[vcm][0] for vcm in common_modes], "o-", label="comparator")
    left.plot(common_modes, [energies[vcm][1] for vcm in common_modes], "s--", label="comparator_open")
    left.set_ylabel("energy per decision (fJ)")
    left.set_ylim(bottom=0)
    right.plot(common_modes, [energies[vcm][2] for vcm in common_modes], "o-", color="black", label="ratio")
    for vcm in common_modes:
        right.annotate(f"{energies[vcm][2]:.3f}", (vcm, energies[vcm][2]), textcoords="offset points",
                       xytext=(0, -13), ha="center", fontsize=7)
    right.axhline(0.75, color="grey", linestyle="--", linewidth=0.8, label="limit")
    right.set_ylabel("comparator over comparator_open")
    right.set_ylim(0, 1)

    for axis in (left, right):
        axis.set_xscale("log")
        axis.set_xticks(common_modes, [f"{vcm:g}" for vcm in common_modes])
        axis.minorticks_off()
        axis.set_xlim(0.003, 1)
        axis.set_xlabel("input common mode (V)")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=8)
    figure.suptitle(textwrap.fill(command, 110), fontsize=8)
    figure.tight_layout()
    figure.savefig(png, dpi=80)


if __name__ == "__main__":
    main(sys.argv)
