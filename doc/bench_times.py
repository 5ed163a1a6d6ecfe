"""Core-minutes of each bench in a signoff output folder, from the file times of its runs.

Each run is one ngspice process or one command on one core, from its first file to its last, so the sum over a
bench's runs is its core time. Usage: python3 doc/bench_times.py build/signoff/wimsar
"""

import sys
from pathlib import Path


def run_seconds(folder):
    times = [path.stat().st_mtime for path in Path(folder).rglob("*") if path.is_file()]
    if len(times) < 2:
        raise ValueError(f"{folder}: fewer than two files, so no run time")
    return max(times) - min(times)


def bench_minutes(out):
    spec = Path(out) / "spec"
    benches = sorted(path for path in spec.glob("*") if path.is_dir()) if spec.is_dir() else []
    if not benches:
        raise ValueError(f"no bench runs under {spec}")
    table = {}
    for bench in benches:
        runs = sorted(path for path in bench.glob("*") if path.is_dir())
        if not runs:
            raise ValueError(f"{bench}: no runs")
        table[bench.name] = (len(runs), sum(run_seconds(run) for run in runs) / 60)
    return table


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: bench_times.py OUT")
    try:
        table = bench_minutes(argv[1])
    except (ValueError, OSError) as error:
        sys.exit(f"bench_times: {error}")
    print("| Bench | Runs | Core-minutes |")
    print("|---|---|---|")
    for name, (runs, minutes) in sorted(table.items(), key=lambda item: -item[1][1]):
        print(f"| {name} | {runs} | {minutes:.1f} |")
    print(f"| all | {sum(runs for runs, _ in table.values())} | {sum(m for _, m in table.values()):.1f} |")


if __name__ == "__main__":
    main(sys.argv)
