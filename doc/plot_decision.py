#!/usr/bin/env python3
"""Decision time 1 mV beyond the offset against common mode, from a nominal decision run."""

import sys
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

import bench_runs


def main(argv):
    if len(argv) != 4:
        sys.exit("usage: plot_decision.py RUN COMMAND OUT.png")
    out, command, png = argv[1:]
    try:
        times = bench_runs.decision_times(out)
    except (ValueError, OSError) as error:
        sys.exit(str(error))
    common_modes = sorted(times)
    window = bench_runs.DECISION_WINDOW_NS

    figure, axis = plt.subplots(figsize=(6.5, 4))
    for edge, label, marker in (("rise", "DEC rising", "^"), ("fall", "DEC falling", "v")):
        found = [(vcm, times[vcm][edge]) for vcm in common_modes if times[vcm][edge] is not None]
        line = axis.plot(*zip(*found), marker=marker, label=label)[0] if found else None
        for vcm, value in found:
            axis.annotate(f"{value:.2f}", (vcm, value), textcoords="offset points", xytext=(5, -3), fontsize=7)
        late = [vcm for vcm in common_modes if times[vcm][edge] is None]
        if late:
            axis.plot(late, [window] * len(late), marker=marker, linestyle="none", markerfacecolor="none",
                      color=line.get_color() if line else "black", label=f"{label}, none within {window:g} ns")
    axis.axhline(3, color="grey", linestyle="--", linewidth=0.8, label="limit")
    axis.set_xscale("log")
    axis.set_xticks(common_modes, [f"{vcm:g}" for vcm in common_modes])
    axis.minorticks_off()
    axis.set_xlim(0.003, 1)
    axis.set_xlabel("input common mode (V)")
    axis.set_ylabel("CLKC rise to DEC at half supply (ns)")
    axis.set_ylim(0, window + 0.5)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="lower left")
    figure.suptitle(textwrap.fill(command, 90), fontsize=8)
    figure.tight_layout()
    figure.savefig(png, dpi=80)


if __name__ == "__main__":
    main(sys.argv)
