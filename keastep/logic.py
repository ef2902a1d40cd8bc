"""Sequencer bench and reset test in Icarus, and their counts."""

import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "keastep_seq.sv"
MODEL = ROOT / "model" / "keastep_model.sv"
PARAMETERS = ROOT / "model" / "keastep_tt.params"
RECORDED = ROOT / "build" / "rtl" / "bias_cycles"
RUN_TIMEOUT_S = 600

# Cell views for a run on the synthesised netlist
CELLS = pathlib.Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd"
LIBERTY = CELLS / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
CELL_MODELS = (CELLS / "verilog" / "primitives.v", CELLS / "verilog" / "sky130_fd_sc_hd.v")

CRASH = re.compile(r"^\s*(FATAL|ERROR|VVP error|Segmentation fault|internal error)\b", re.I | re.M)


class LogicError(Exception):
    """A bench that did not compile, run to its end or print its count."""


class Bench:
    def __init__(self, name, top, figure, sources, plusargs=()):
        self.name = name
        self.top = top
        self.figure = figure
        self.sources = list(sources)
        self.plusargs = list(plusargs)


BENCHES = (
    Bench("sequencer", "keastep_seq_tb", "failures", [MODEL, ROOT / "tb" / "keastep_seq_tb.sv"],
          [f"+keastep_params={PARAMETERS}"]),
    Bench("reset", "keastep_seq_reset_tb", "unknown_outputs", [ROOT / "tb" / "keastep_seq_reset_tb.sv"]),
)


def progress(message):
    print(f"logic: {message}", file=sys.stderr, flush=True)


def bias_cycles(path=None):
    """BIAS_CYCLES as the Makefile recorded it for the compiled sequencer."""
    path = pathlib.Path(path or RECORDED)
    if not path.is_file():
        raise LogicError(f"{path} is missing; run make rtl first")
    text = path.read_text().strip()
    if not re.fullmatch(r"[1-9]\d*", text):
        raise LogicError(f"{path} holds {text!r}, not a positive whole number of clocks")
    return int(text)


def count(output, name):
    """The one count line 'name = N' that a bench prints at its end."""
    lines = re.findall(rf"^{re.escape(name)}\s*=(.*)$", output, re.M)
    if not lines:
        raise LogicError(f"the run printed no '{name} =' line")
    if len(lines) > 1:
        raise LogicError(f"the run printed '{name} =' {len(lines)} times")
    value = lines[0].strip()
    if not re.fullmatch(r"\d+", value):
        raise LogicError(f"cannot read '{name} = {value}' as a count")
    return int(value)


def judge(bench, returncode, output):
    """The count of a finished run, which must have ended cleanly."""
    if returncode != 0:
        raise LogicError(f"the {bench.name} run stopped with exit code {returncode}")
    crash = CRASH.search(output)
    if crash:
        raise LogicError(f"the {bench.name} run reported '{crash.group(0).strip()}'")
    return count(output, bench.figure)


def run_tool(command, folder, log):
    try:
        result = subprocess.run([str(part) for part in command], cwd=folder, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True, timeout=RUN_TIMEOUT_S)
    except FileNotFoundError:
        raise LogicError(f"{command[0]} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise LogicError(f"{command[0]} ran past {RUN_TIMEOUT_S} s; see {log}") from None
    output = result.stdout + result.stderr
    log.write_text(output)
    return result.returncode, output


def compile_bench(bench, folder, cycles, design, defines=()):
    binary = folder / f"{bench.top}.vvp"
    log = folder / f"{bench.top}.iverilog.log"
    command = ["iverilog", "-g2012", "-Wall", "-s", bench.top, f"-P{bench.top}.BIAS_CYCLES={cycles}"]
    command += [f"-D{define}" for define in defines]
    command += ["-o", binary] + list(design) + bench.sources
    progress(f"compiling {bench.top} with BIAS_CYCLES={cycles}")
    returncode, output = run_tool(command, folder, log)
    if returncode != 0:
        raise LogicError(f"iverilog failed on {bench.top} (exit {returncode}); see {log}")
    return binary


def run_bench(bench, binary, folder):
    log = folder / f"{bench.top}.log"
    progress(f"running {bench.top} in {folder}")
    returncode, output = run_tool(["vvp", "-n", binary] + bench.plusargs, folder, log)
    for line in output.splitlines():
        if line.startswith(("FAIL", "UNKNOWN")):
            print(f"  {line}", file=sys.stderr)
    value = judge(bench, returncode, output)
    progress(f"{bench.name}: {bench.figure} = {value}, log in {log}")
    return value


def synthesise(folder, cycles):
    """Map the sequencer onto sky130_fd_sc_hd with Yosys, for a run on its cells."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise LogicError("PDK_ROOT is not set, so the cells cannot be found")
    liberty = pathlib.Path(pdk) / LIBERTY
    models = [pathlib.Path(pdk) / model for model in CELL_MODELS]
    for path in [liberty] + models:
        if not path.is_file():
            raise LogicError(f"{path} is missing")
    netlist = folder / "keastep_seq_hd.v"
    script = folder / "synth.ys"
    script.write_text("\n".join([
        f"read_verilog -sv {RTL}",
        f"chparam -set BIAS_CYCLES {cycles} keastep_seq",
        "synth -top keastep_seq -flatten",
        f"dfflibmap -liberty {liberty}",
        f"abc -liberty {liberty} -dont_use sky130_fd_sc_hd__lpflow_*",
        "opt_clean -purge",
        "hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO",
        f"write_verilog -noattr {netlist}",
        "stat",
    ]) + "\n")
    progress(f"synthesising keastep_seq onto sky130_fd_sc_hd into {netlist}")
    returncode, _ = run_tool(["yosys", "-q", "-l", folder / "yosys.log", script], folder, folder / "yosys.out")
    if returncode != 0 or not netlist.is_file():
        raise LogicError(f"yosys failed (exit {returncode}); see {folder / 'yosys.log'}")
    return models + [netlist]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", metavar="DIR", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--netlist", action="store_true",
                        help="run both benches on a Yosys netlist of sky130_fd_sc_hd cells instead of the RTL")
    options = parser.parse_args(argv)
    try:
        work = options.work or os.environ.get("SIGNOFF_DIR")
        if not work:
            raise LogicError("SIGNOFF_DIR is not set and no --work folder is given")
        folder = pathlib.Path(work).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        cycles = bias_cycles()

        # Choose the design under test
        design, defines = [RTL], []
        if options.netlist:
            design, defines = synthesise(folder, cycles), ["NETLIST", "FUNCTIONAL"]

        # Compile both benches before running either
        binaries = [compile_bench(bench, folder, cycles, design, defines) for bench in BENCHES]
        values = [run_bench(bench, binary, folder) for bench, binary in zip(BENCHES, binaries)]
    except LogicError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for bench, value in zip(BENCHES, values):
        print(f"{bench.figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
