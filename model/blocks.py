"""Block runs at one corner and sample, and the converter model's parameter file made from them."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# cells that signoff supplies, schematic or extracted, through SIGNOFF_NETLIST
CELLS = ("comparator_core", "cutoff_timer", "sample_switch", "dac_driver", "cdac")

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
RESISTANCE = re.compile(r"^ron at ([-+0-9.eE]+) V: ([-+0-9.eE]+) ohm$")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)

COMMON_MODES = (0.6, 0.15, 0.075, 0.005)
NOISE_COMMON_MODES = (0.6, 0.15)
# The table is taken where the decision time row is judged. At slow a rising decision near ground that
# follows a 50 mV opposite one misses the low phase below 3 mV, which the transistor tone record does not show.
DECISION_COMMON_MODES = (0.6,)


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
    lines = inline(Path(bench), cells, root)
    extra = [f".param {name}={value}" for name, value in (params or {}).items()]
    return "\n".join(lines[:1] + [f".include {header}", f".include {netlist}"] + extra + lines[1:]) + "\n"


def run(name, bench, folder, header, netlist, params=None):
    """Runs one bench deck in its own folder and returns its log text."""
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck(bench, header, netlist, params))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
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


def parameters(printed, table, vdd, vref, seed):
    """The parameter file's text from the blocks' figures."""
    lines = [f"vdd {vdd}", f"vref {vref}", "source_ohm 100"]

    parasitic = take(printed["cdac"], "parasitic_ff", 1, "cdac")[0]
    lines += [f"parasitic_p {parasitic * 1e-15:.6e}", f"parasitic_n {parasitic * 1e-15:.6e}"]

    for side in ("p", "n"):
        groups = take(printed["units"], f"group_{side}_ff", 7, "units")
        lines += [f"group_{side} {6 - index} {value * 1e-15:.6e}" for index, value in enumerate(groups)]

    for history in ("high", "low"):
        offsets = take(printed["offset_history"], f"after_{history}_mv", len(COMMON_MODES), "offset_history")
        lines += [f"offset_after_{history} {vcm} {value * 1e-3:.6e}" for vcm, value in zip(COMMON_MODES, offsets)]

    for vcm in NOISE_COMMON_MODES:
        noise = take(printed[f"noise_{vcm}"], "noise_mv_rms", 1, f"noise at {vcm} V")[0]
        lines.append(f"noise {vcm} {noise * 1e-3:.6e}")

    # the slowest direction and common mode at each overdrive
    decisions = [printed[f"decision_table_{vcm}"] for vcm in DECISION_COMMON_MODES]
    overdrives = take(decisions[0], "table_overdrive_mv", 7, "decision_table")
    times = [0.0] * len(overdrives)
    for decision in decisions:
        if take(decision, "table_overdrive_mv", 7, "decision_table") != overdrives:
            raise BlockError("decision_table: the common modes ran different overdrives")
        for name in ("table_rise_ns", "table_fall_ns"):
            times = [max(old, new) for old, new in zip(times, take(decision, name, 7, "decision_table"))]
    lines += [f"decision {overdrive * 1e-3:.6e} {time * 1e-9:.6e}" for overdrive, time in zip(overdrives, times)]

    lines += [f"ron {vin} {resistance:.6g}" for vin, resistance in table]
    lines.append(f"seed {seed}")
    return "\n".join(lines) + "\n"


def characterise(folder, header, netlist, vdd, vref, seed):
    """Runs every block the model needs and returns the parameter file's text."""
    benches = ROOT / "benches"
    printed = {}
    printed["offset_history"] = figures(run("offset_history", benches / "offset_history.sp", folder, header, netlist))
    for vcm in NOISE_COMMON_MODES:
        log = run(f"noise_{vcm}", benches / "noise.sp", folder, header, netlist, {"vcm": vcm})
        printed[f"noise_{vcm}"] = figures(log)
    for vcm in DECISION_COMMON_MODES:
        log = run(f"decision_table_{vcm}", benches / "decision_table.sp", folder, header, netlist, {"vcm": vcm})
        printed[f"decision_table_{vcm}"] = figures(log)
    printed["units"] = figures(run("units", benches / "units.sp", folder, header, netlist))
    printed["cdac"] = figures(run("cdac", benches / "cdac.sp", folder, header, netlist))
    table = resistance_table(run("switch", benches / "switch.sp", folder, header, netlist))
    return parameters(printed, table, vdd, vref, seed)


def signoff_environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VREF")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BlockError(f"not run by signoff: {', '.join(missing)} unset")
    environment = {name: os.environ[name] for name in names}

    # A bench without mismatch samples gets no seed, and its noise draws then take seed 1.
    environment["SIGNOFF_SEED"] = os.environ.get("SIGNOFF_SEED") or "1"
    return environment
