"""Command benches of the converter model (model_sndr, conversion, model_dnl), run by signoff at each corner."""

import re
import resource
import subprocess
import sys
from pathlib import Path

import blocks
import spectrum

ROOT = blocks.ROOT
SOURCES = ("model/sar_adc_model.sv", "rtl/sar_logic.sv", "model/model_tb.sv")

TONE_BIN = 503
TONE_POINTS = 1024
TONE_DBFS = -1

CONVERSIONS = 10
CONVERSION = re.compile(r"^conversion (\d+) code (\d+) ideal (\d+) error (\d+) input_v (\S+)$")
DECK_FIGURES = ("worst_error_lsb", "dac_delay_ns", "vref_droop_lsb", "clock_gate_ns", "dec_before_edge_ns",
                "dec_setup_margin_ns")

# slow ramp for the DNL: 32 conversions an LSB over 272 LSB, which covers full scale with 8 LSB to spare
RAMP_VOLTS = 1.275
RAMP_CONVERSIONS = 8704
DNL_CODES = range(1, 255)


def compile_model(folder):
    """The model testbench from this tree's sources, so that a patched copy runs its own."""
    program = folder / "model_tb.vvp"
    command = ["iverilog", "-g2012", "-Wno-timescale", "-o", str(program)] + [str(ROOT / source) for source in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise blocks.BlockError(f"iverilog failed: {result.stderr[-2000:]}")
    return program


def run_model(folder, program, parameters, codes, *arguments):
    result = subprocess.run(["vvp", "-n", str(program), f"+parameters={parameters}", f"+codes={codes}", *arguments],
                            cwd=folder, capture_output=True, text=True)
    (folder / f"{codes.stem}.log").write_text(result.stdout + result.stderr)
    failed = result.returncode != 0 or "FATAL" in result.stdout + result.stderr
    if failed or not codes.is_file():
        raise blocks.BlockError(f"the model run for {codes.name} failed, see {codes.stem}.log")
    return [int(code) for code in spectrum.read_codes(codes)]


def transistor_conversions(log):
    """Input, ideal code and transistor code of each conversion of the conversion deck, and its figures."""
    rows, printed = {}, {}
    for line in log.splitlines():
        text = line.strip()
        if "measurements failed" in text:
            raise blocks.BlockError(f"conversion deck: {text}")
        if text.startswith("conversion"):
            match = CONVERSION.match(text)
            if not match:
                raise blocks.BlockError(f"conversion deck: unparsed line {text!r}")
            index = int(match.group(1))
            if index in rows:
                raise blocks.BlockError(f"conversion deck: conversion {index} printed twice")
            rows[index] = (float(match.group(5)), int(match.group(3)), int(match.group(2)))
            continue
        figure = blocks.FIGURE.match(line)
        if figure and figure.group(1) in DECK_FIGURES:
            printed.setdefault(figure.group(1), []).append(float(figure.group(2)))
    if sorted(rows) != list(range(1, CONVERSIONS + 1)):
        raise blocks.BlockError(f"conversion deck: conversions {sorted(rows)}, not 1 to {CONVERSIONS}")
    for name in DECK_FIGURES:
        if len(printed.get(name, [])) != 1:
            raise blocks.BlockError(f"conversion deck: {name} printed {len(printed.get(name, []))} times")
    return [rows[index] for index in sorted(rows)], {name: values[0] for name, values in printed.items()}


def without_noise(parameters):
    """The parameter file's text with the sigma, the last number, of every noise line at zero."""
    lines = []
    for line in parameters.splitlines():
        if line.startswith("noise "):
            words = line.split()
            float(words[-1])
            line = " ".join(words[:-1] + ["0"])
        lines.append(line)
    return "\n".join(lines) + "\n"


def code_difference(transistor_codes, model_codes):
    if len(model_codes) != len(transistor_codes):
        raise blocks.BlockError(f"the model wrote {len(model_codes)} codes for {len(transistor_codes)} conversions")
    return max(abs(model - transistor) for transistor, model in zip(transistor_codes, model_codes))


def code_mismatches(transistor_codes, model_codes):
    if len(model_codes) != len(transistor_codes):
        raise blocks.BlockError(f"the model wrote {len(model_codes)} codes for {len(transistor_codes)} conversions")
    return sum(model != transistor for transistor, model in zip(transistor_codes, model_codes))


def with_units(parameters, printed):
    """A parameter file's text with its group lines replaced by the units bench's capacitances."""
    lines = [line for line in parameters.splitlines() if not line.startswith(("group_p ", "group_n "))]
    for side in ("p", "n"):
        groups = blocks.take(printed, f"group_{side}_ff", 7, "units")
        lines += [f"group_{side} {6 - index} {value * 1e-15:.6e}" for index, value in enumerate(groups)]
    return "\n".join(lines) + "\n"


def weight_error(printed):
    """Largest departure of a group from its binary share of its array, in units of that array's mean unit."""
    worst = 0.0
    for side in ("p", "n"):
        groups = blocks.take(printed, f"group_{side}_ff", 7, "units")
        unit = sum(groups) / 127
        worst = max(worst, max(abs(value / unit - 2 ** (6 - index)) for index, value in enumerate(groups)))
    return worst


def dnl(codes):
    """DNL in LSB of each code in DNL_CODES from a ramp's code histogram, against the mean width there."""
    if any(not 0 <= code <= 255 for code in codes):
        raise blocks.BlockError("a ramp code outside 0 to 255")
    hits = [0] * 256
    for code in codes:
        hits[code] += 1
    if hits[DNL_CODES[0] - 1] == 0 or hits[DNL_CODES[-1] + 1] == 0:
        raise blocks.BlockError("the ramp did not reach both end codes")
    counted = [hits[code] for code in DNL_CODES]
    mean = sum(counted) / len(counted)
    if mean < 4:
        raise blocks.BlockError(f"{mean:.1f} ramp conversions a code are too few for a DNL")
    return {code: count / mean - 1 for code, count in zip(DNL_CODES, counted)}


class CpuClock:
    """CPU seconds of this process and its finished children since the last lap."""

    def __init__(self):
        self.last = self.now()

    @staticmethod
    def now():
        own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
        return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime

    def lap(self):
        now = self.now()
        seconds, self.last = now - self.last, now
        return seconds


def prepare():
    environment = blocks.signoff_environment()
    folder = Path(environment["SIGNOFF_DIR"])
    parameters = folder / "model_parameters.txt"
    parameters.write_text(blocks.characterise(
        folder / "blocks", environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"],
        environment["SIGNOFF_VDD"], environment["SIGNOFF_VREF"], environment["SIGNOFF_SEED"]))
    print(f"model parameters from the block runs in {parameters}")
    return environment, folder, parameters


def sndr():
    _, folder, parameters = prepare()
    program = compile_model(folder)
    codes = run_model(folder, program, parameters, folder / "tone_codes.txt", f"+tone_bin={TONE_BIN}",
                      f"+tone_points={TONE_POINTS}", f"+tone_dbfs={TONE_DBFS}")
    if len(codes) != TONE_POINTS:
        raise blocks.BlockError(f"the model wrote {len(codes)} codes, expected {TONE_POINTS}")
    print(f"model tone: {TONE_DBFS} dBFS at bin {TONE_BIN} of {TONE_POINTS} conversions")
    print(f"sndr_db = {spectrum.sndr_db(codes, TONE_BIN):.2f}")


def tone():
    """The model on the 64-conversion tone of the transistor tone record, with this corner's parameters."""
    _, folder, parameters = prepare()
    program = compile_model(folder)
    codes = run_model(folder, program, parameters, folder / "model_tone_codes.txt", "+tone_bin=31",
                      "+tone_points=64", f"+tone_dbfs={TONE_DBFS}")
    if len(codes) != 64:
        raise blocks.BlockError(f"the model wrote {len(codes)} codes, expected 64")
    print(f"model codes of the 64-conversion tone in {folder / 'model_tone_codes.txt'}")
    print(f"tone_sndr_db = {spectrum.sndr_db(codes, 31):.2f}")


def conversion():
    # block runs, then the transistor deck, then the model, one ngspice process at a time
    environment = blocks.signoff_environment()
    folder = Path(environment["SIGNOFF_DIR"])
    header, netlist = environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"]
    clock = CpuClock()

    characterised = blocks.characterise(folder / "blocks", header, netlist, environment["SIGNOFF_VDD"],
                                        environment["SIGNOFF_VREF"], environment["SIGNOFF_SEED"])
    (folder / "model_parameters.txt").write_text(characterised)
    block_seconds = clock.lap()

    log = blocks.run("conversion", ROOT / "benches" / "conversion.sp", folder / "blocks", header, netlist)
    rows, printed = transistor_conversions(log)
    deck_seconds = clock.lap()

    # The transistors are noiseless in transient, so the model runs with its noise off.
    parameters = folder / "model_parameters_noiseless.txt"
    parameters.write_text(without_noise(characterised))
    levels = folder / "levels.txt"
    levels.write_text("".join(f"{level:.9f}\n" for level, _, _ in rows))
    program = compile_model(folder)
    model_codes = run_model(folder, program, parameters, folder / "level_codes.txt", f"+levels={levels}")
    model_seconds = clock.lap()

    transistor_codes = [code for _, _, code in rows]
    for index, ((level, ideal, transistor), model) in enumerate(zip(rows, model_codes), 1):
        print(f"level {index}: input {level:+.6f} V, ideal {ideal}, transistors {transistor}, model {model}")
    print(f"cpu seconds: block runs {block_seconds:.0f}, transistor deck {deck_seconds:.0f}, model {model_seconds:.1f}")
    for name in DECK_FIGURES:
        print(f"{name} = {printed[name]:g}")
    print(f"code_difference_lsb = {code_difference(transistor_codes, model_codes)}")
    print(f"code_mismatches = {code_mismatches(transistor_codes, model_codes)}")


def model_dnl():
    environment = blocks.signoff_environment()
    folder = Path(environment["SIGNOFF_DIR"])
    log = blocks.run("units", ROOT / "benches" / "units.sp", folder / "blocks", environment["SIGNOFF_HEADER"],
                     environment["SIGNOFF_NETLIST"])
    printed = blocks.figures(log)
    parameters = folder / "dnl_parameters.txt"
    parameters.write_text(with_units((ROOT / "model" / "ideal_parameters.txt").read_text(), printed))

    program = compile_model(folder)
    codes = run_model(folder, program, parameters, folder / "ramp_codes.txt", f"+ramp_conversions={RAMP_CONVERSIONS}",
                      f"+ramp_volts={RAMP_VOLTS}")
    if len(codes) != RAMP_CONVERSIONS:
        raise blocks.BlockError(f"the model wrote {len(codes)} codes, expected {RAMP_CONVERSIONS}")
    values = dnl(codes)
    high = max(values, key=values.get)
    low = min(values, key=values.get)
    print(f"ramp of {RAMP_CONVERSIONS} conversions over +-{RAMP_VOLTS} V, unit weights from the units bench")
    print(f"largest DNL {values[high]:+.3f} LSB at code {high}, smallest {values[low]:+.3f} LSB at code {low}")
    print(f"weight_error_units = {weight_error(printed):.4f}")
    print(f"worst_dnl_lsb = {max(abs(values[high]), abs(values[low])):.4f}")


def main(argv):
    commands = {"sndr": sndr, "conversion": conversion, "dnl": model_dnl, "tone": tone}
    if len(argv) != 2 or argv[1] not in commands:
        sys.exit("usage: model_bench.py sndr|conversion|dnl|tone")
    try:
        commands[argv[1]]()
    except (blocks.BlockError, ValueError, OSError) as error:
        sys.exit(f"model bench failed: {error}")


if __name__ == "__main__":
    main(sys.argv)
