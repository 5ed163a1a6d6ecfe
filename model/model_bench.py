"""Command benches of the converter model: model_sndr and model_agreement, run by signoff at each corner."""

import re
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

CONVERSION = re.compile(r"^conversion (\d+) code (\d+) ideal (\d+) error (-?\d+)$")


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
    """(ideal code, transistor code) of each conversion that the conversion bench printed."""
    rows = {}
    for line in log.splitlines():
        match = CONVERSION.match(line.strip())
        if match:
            rows[int(match.group(1))] = (int(match.group(3)), int(match.group(2)))
    if not rows or sorted(rows) != list(range(min(rows), min(rows) + len(rows))):
        raise blocks.BlockError(f"conversion: {len(rows)} conversions printed, or some missing")
    return [rows[index] for index in sorted(rows)]


def code_difference(transistor_codes, model_codes):
    if len(model_codes) < len(transistor_codes):
        raise blocks.BlockError(f"the model wrote {len(model_codes)} codes for {len(transistor_codes)} conversions")
    return max(abs(model - transistor) for transistor, model in zip(transistor_codes, model_codes))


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


def agreement():
    # one ngspice process at a time, as signoff counts one slot for this bench
    environment, folder, parameters = prepare()
    log = blocks.run("conversion", ROOT / "benches" / "conversion.sp", folder / "blocks",
                     environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"])
    rows = transistor_conversions(log)

    # the same levels, code centres, in the transistor bench's order and timing
    lsb = 2 * float(environment["SIGNOFF_VREF"]) / 256
    levels = folder / "levels.txt"
    levels.write_text("".join(f"{(ideal - 127.5) * lsb:.9f}\n" for ideal, _ in rows))
    program = compile_model(folder)
    model_codes = run_model(folder, program, parameters, folder / "level_codes.txt", f"+levels={levels}")

    for (ideal, transistor), model in zip(rows, model_codes):
        print(f"level at code {ideal}: transistors {transistor}, model {model}")
    print(f"code_difference_lsb = {code_difference([code for _, code in rows], model_codes)}")


def main(argv):
    commands = {"sndr": sndr, "agreement": agreement, "tone": tone}
    if len(argv) != 2 or argv[1] not in commands:
        sys.exit("usage: model_bench.py sndr|agreement|tone")
    try:
        commands[argv[1]]()
    except (blocks.BlockError, ValueError, OSError) as error:
        sys.exit(f"model bench failed: {error}")


if __name__ == "__main__":
    main(sys.argv)
