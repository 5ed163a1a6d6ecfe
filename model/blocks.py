"""Block runs at one corner and sample, and the converter model's parameter file made from them."""

import os
import re
import resource
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# cells that signoff supplies, schematic or extracted, through SIGNOFF_NETLIST
CELLS = ("comparator_core", "cutoff_timer", "sample_switch", "dac_driver", "cdac")

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
RESISTANCE = re.compile(r"^ron at ([-+0-9.eE]+) V: ([-+0-9.eE]+) ohm$")
TIME = re.compile(r"^decision (\d+) after (high|low): ([-+0-9.eE]+) mV in ([-+0-9.eE]+) ns$")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)

DECISIONS = 8
HISTORIES = ("high", "low")
NOISE_COMMON_MODES = (0.6, 0.15, 0.075, 0.005)
# common modes of decisions 2 and 8, VREF/2^k
KICK_COMMON_MODES = (0.3, 0.0047)


class BlockError(RuntimeError):
    pass


def inline(path, cells, root):
    """Lines of a project file with its project includes inlined and the supplied cells left out."""
    if not path.is_file():
        raise BlockError(f"missing include {path}")
    lines, skipping = [], False
    for line in path.read_text().splitlines():
        if skipping:
            skipping = not ENDS.match(line)
            continue
        subckt = SUBCKT.match(line)
        if subckt and subckt.group(1).lower() in cells:
            skipping = True
            continue
        include = INCLUDE.match(line)
        if include:
            target = include.group(1).replace("$PDK_ROOT", os.environ.get("PDK_ROOT", ""))
            if target.startswith("$ROOT/"):
                lines += inline(root / target[len("$ROOT/"):], cells, root)
            elif target.startswith("/"):
                lines.append(f".include {target}")
            else:
                lines += inline(path.parent / target, cells, root)
            continue
        lines.append(line.replace("$ROOT", str(root)))
    if skipping:
        raise BlockError(f"{path}: a .subckt has no .ends")
    return lines


def deck(bench, header, netlist, params=None, cells=CELLS, root=ROOT):
    """A bench deck ready for ngspice: title, the corner's header and cells, parameters, the bench."""
    # Kit cells supplied in the netlist come before the kit library that the bench includes, and ngspice keeps
    # the first definition of a subcircuit, so the library's copies are ignored with a warning.
    lines = inline(Path(bench), cells, root)
    extra = [f".param {name}={value}" for name, value in (params or {}).items()]
    return "\n".join(lines[:1] + [f".include {header}", f".include {netlist}"] + extra + lines[1:]) + "\n"


def run(name, bench, folder, header, netlist, params=None):
    """Runs one bench deck in its own folder and returns its log text."""
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck(bench, header, netlist, params))
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    print(f"block run {name}: {seconds:.1f} s of one core", flush=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise BlockError(f"{name}: ngspice exited with {result.returncode}, see {folder / 'run.log'}")
    return log


def figures(log):
    printed = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            printed.setdefault(match.group(1), []).append(float(match.group(2)))
    return printed


def take(printed, name, count, block):
    values = printed.get(name, [])
    if len(values) != count:
        raise BlockError(f"{block}: {name} printed {len(values)} times, expected {count}")
    return values


def resistance_table(log):
    table = []
    for line in log.splitlines():
        match = RESISTANCE.match(line.strip())
        if match:
            table.append((float(match.group(1)), float(match.group(2))))
    if len(table) < 2 or any(resistance <= 0 for _, resistance in table):
        raise BlockError(f"switch: {len(table)} usable on-resistance readings")
    return sorted(table)


def decision_times(log):
    """Decision time against overdrive for each decision and history, from the sequence bench's trials."""
    tables = {(decision, history): {} for decision in range(1, DECISIONS + 1) for history in HISTORIES}
    for line in log.splitlines():
        line = line.strip()
        if not re.match(r"^decision \d+ after ", line):
            continue
        match = TIME.match(line)
        if not match:
            raise BlockError(f"sequence: unparsed time line: {line}")
        key = (int(match.group(1)), match.group(2))
        overdrive, time = float(match.group(3)) * 1e-3, float(match.group(4)) * 1e-9
        if key not in tables or overdrive <= 0 or time <= 0:
            raise BlockError(f"sequence: unusable time line: {line}")
        # two trials at one distance from the trip keep the slower time
        tables[key][overdrive] = max(time, tables[key].get(overdrive, 0.0))
    for (decision, history), points in tables.items():
        if len(points) < 2:
            raise BlockError(f"sequence: {len(points)} timed trials for decision {decision} after {history}")
    return {key: sorted(points.items()) for key, points in tables.items()}


def parameters(printed, times, table, vdd, vref, seed):
    """The parameter file's text from the blocks' figures."""
    lines = [f"vdd {vdd}", f"vref {vref}", "source_ohm 100"]

    # The model moves only the switched plate, so the other plate's share of the step goes in as parasitic.
    parasitic = (take(printed["parasitic"], "parasitic_ff", 1, "parasitic")[0]
                 + take(printed["parasitic"], "coupling_ff", 1, "parasitic")[0]) * 1e-15
    lines += [f"parasitic_p {parasitic:.6e}", f"parasitic_n {parasitic:.6e}"]

    groups = {}
    for side in ("p", "n"):
        values = take(printed["units"], f"group_{side}_ff", 7, "units")
        groups[side] = {6 - index: value * 1e-15 for index, value in enumerate(values)}
        lines += [f"group_{side} {group} {groups[side][group]:.6e}" for group in range(6, -1, -1)]

    # The bench's trip is the source difference at which decision k turns. The model compares its own top
    # plates instead, which decision k-1 has moved apart by VREF C_group / C_total of group 8-k on the side it
    # found higher, so the offset is the trip less that step with the sign of decision k-1.
    for history, sign, side in (("high", 1, "p"), ("low", -1, "n")):
        trips = take(printed["sequence"], f"trip_after_{history}_mv", DECISIONS, "sequence")
        total = parasitic + sum(groups[side].values())
        for decision, trip in enumerate(trips, 1):
            step = 0.0 if decision == 1 else float(vref) * groups[side][8 - decision] / total
            lines.append(f"offset_after_{history} {decision} {trip * 1e-3 - sign * step:.6e}")

    for vcm in NOISE_COMMON_MODES:
        noise = take(printed[f"noise_{vcm}"], "noise_mv_rms", 1, f"noise at {vcm} V")[0]
        lines.append(f"noise {vcm} {noise * 1e-3:.6e}")

    for vcm in KICK_COMMON_MODES:
        kick = take(printed[f"kick_{vcm}"], "kick_mv", 1, f"kick at {vcm} V")[0]
        lines.append(f"kick {vcm} {kick * 1e-3:.6e}")

    for history in HISTORIES:
        for decision in range(1, DECISIONS + 1):
            lines += [f"decision_after_{history} {decision} {overdrive:.6e} {time:.6e}"
                      for overdrive, time in times[(decision, history)]]

    lines += [f"ron {vin} {resistance:.6g}" for vin, resistance in table]
    lines.append(f"seed {seed}")
    return "\n".join(lines) + "\n"


def characterise(folder, header, netlist, vdd, vref, seed):
    """Runs every block the model needs, one at a time, and returns the parameter file's text."""
    benches = ROOT / "benches"
    printed = {}
    log = run("sequence", benches / "sequence.sp", folder, header, netlist)
    printed["sequence"] = figures(log)
    times = decision_times(log)
    for vcm in NOISE_COMMON_MODES:
        log = run(f"noise_{vcm}", benches / "noise.sp", folder, header, netlist, {"vcm": vcm})
        printed[f"noise_{vcm}"] = figures(log)
    for vcm in KICK_COMMON_MODES:
        log = run(f"kick_{vcm}", benches / "kick.sp", folder, header, netlist, {"vcm": vcm})
        printed[f"kick_{vcm}"] = figures(log)
    printed["units"] = figures(run("units", benches / "units.sp", folder, header, netlist))
    printed["parasitic"] = figures(run("cdac", benches / "cdac.sp", folder, header, netlist))
    table = resistance_table(run("ron", benches / "ron.sp", folder, header, netlist))
    return parameters(printed, times, table, vdd, vref, seed)


def signoff_environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VREF")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BlockError(f"not run by signoff: {', '.join(missing)} unset")
    environment = {name: os.environ[name] for name in names}

    # A bench without mismatch samples gets no seed, and its noise draws then take seed 1.
    environment["SIGNOFF_SEED"] = os.environ.get("SIGNOFF_SEED") or "1"
    return environment
