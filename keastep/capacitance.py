"""Keastep summing-node capacitances."""

import dataclasses
import math
import os
import pathlib
import re
import subprocess
import sys

from keastep.coupling import logical_lines, spice_number
from keastep.waveform import MeasurementError

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOP = ROOT / "circuit" / "keastep.sp"
CELL = "keastep"
SUMMING = "x"
INPUT_PLATE = "p"
OUTPUT = "out"
MIM = "sky130_fd_pr__cap_mim"
KIT_DEVICES = "sky130_fd_pr__"
FREQUENCY = 1e6
DECK_TIMEOUT_S = 300
FAILURE = re.compile(r"^\s*error|unable to open|unknown subckt|could not find", re.I | re.M)

# Capacitance corners that make extract prints, in its order
CORNERS = (("tt", "typical"), ("ss_cold", "high"), ("ff_hot", "low"))
FIGURES = ("cs_ff", "cf_ff", "cxp_ff", "cxo_ff", "ratio", "ratio_error_pct")


def progress(text):
    print(f"caps: {text}", file=sys.stderr, flush=True)


def pair(first, second):
    return tuple(sorted((first, second)))


@dataclasses.dataclass
class Mim:
    name: str
    nodes: tuple
    cell: str
    parameters: list


@dataclasses.dataclass
class Capacitances:
    mims: dict
    plain: dict
    top_in_netlist: bool

    def mim(self, first, second):
        return self.mims.get(pair(first, second), [])

    def coupling(self, first, second):
        return self.plain.get(pair(first, second), 0.0)

    def summing_mims(self):
        """MIM devices of Cs (x to p) and Cf (x to out), in that order."""
        return self.mim(SUMMING, INPUT_PLATE) + self.mim(SUMMING, OUTPUT)


# Netlist reading

def subcircuits(text):
    """Ports and body lines of every subcircuit in a netlist, by lower-case name."""
    cells = {}
    current = None
    for line in logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise MeasurementError(f"subcircuit {fields[1] if len(fields) > 1 else '?'} starts inside {current}")
            if len(fields) < 3:
                raise MeasurementError(f"subcircuit line with no ports: {line}")
            current = fields[1].lower()
            if current in cells:
                raise MeasurementError(f"subcircuit {current} is defined twice")
            if any("=" in field or field.lower() == "params:" for field in fields[2:]):
                raise MeasurementError(f"subcircuit {current} takes parameters, which cannot be read here: {line}")
            cells[current] = {"ports": [field.lower() for field in fields[2:]], "lines": []}
        elif keyword == ".ends":
            if current is None:
                raise MeasurementError(f".ends outside a subcircuit: {line}")
            current = None
        elif current is not None:
            cells[current]["lines"].append(line)
    if current is not None:
        raise MeasurementError(f"subcircuit {current} has no .ends")
    return cells


def capacitor_value(fields, line):
    if len(fields) != 4:
        raise MeasurementError(f"capacitor line is not NAME NODE NODE VALUE: {line}")
    value = fields[3]
    if value.lower().startswith("c="):
        value = value[2:]
    try:
        farads = spice_number(value)
    except ValueError:
        raise MeasurementError(f"capacitor value is not a number: {line}") from None
    if not math.isfinite(farads) or farads < 0:
        raise MeasurementError(f"capacitor value is negative or not finite: {line}")
    return farads


def instance_fields(fields, line):
    """Nodes, cell and parameters of an X line."""
    names = [field for field in fields[1:] if "=" not in field]
    parameters = [field for field in fields[1:] if "=" in field]
    if len(names) < 2 or fields[1:] != names + parameters:
        raise MeasurementError(f"instance line is not NAME NODES CELL PARAMETERS: {line}")
    return [name.lower() for name in names[:-1]], names[-1].lower(), parameters


def flatten(cells, top=CELL):
    """MIM devices and summed plain capacitors by net pair, through every level below top.

    Inner nets are named by their instance path (xota/d5), so they never meet a
    net of the top. Node 0 is global.
    """
    mims = {}
    plain = {}

    def visit(cell, mapping, path, stack):
        def net(name):
            name = name.lower()
            if name == "0":
                return name
            return mapping.get(name, f"{path}{name}")

        for line in cells[cell]["lines"]:
            fields = line.split()
            kind = fields[0][0].lower()
            where = f"{path}{fields[0]}"

            # Sum plain capacitors
            if kind == "c":
                value = capacitor_value(fields, f"{line} (in {cell})")
                key = pair(net(fields[1]), net(fields[2]))
                plain[key] = plain.get(key, 0.0) + value
                continue
            if kind != "x":
                raise MeasurementError(f"cannot read this line of {cell}: {line}")

            # Descend into subcircuits, keep MIM devices, pass over other kit devices
            nodes, model, parameters = instance_fields(fields, f"{line} (in {cell})")
            if model in cells:
                inner = cells[model]
                if model in stack:
                    raise MeasurementError(f"{where} instantiates {model} inside itself")
                if len(nodes) != len(inner["ports"]):
                    raise MeasurementError(f"{where} gives {len(nodes)} nodes to {model}, which has {len(inner['ports'])} ports")
                visit(model, dict(zip(inner["ports"], map(net, nodes))), f"{where.lower()}/", stack + [model])
            elif model.startswith(MIM):
                if len(nodes) != 2:
                    raise MeasurementError(f"{where} is a MIM capacitor with {len(nodes)} nodes")
                ends = (net(nodes[0]), net(nodes[1]))
                mims.setdefault(pair(*ends), []).append(Mim(where, ends, model, parameters))
            elif not model.startswith(KIT_DEVICES):
                raise MeasurementError(f"{where} instantiates {model}, which the netlist does not define")

    if top not in cells:
        raise MeasurementError(f"no subcircuit {top} in the netlist")
    visit(top, {}, "", [top])
    return mims, plain


def read(netlist_text, top_text=None):
    """Capacitances of keastep in the netlist, or of the schematic top over the netlist's cells.

    The netlist's own keastep is used when it holds one, as signoff drops a
    deck's copy of a listed cell.
    """
    cells = subcircuits(netlist_text)
    top_in_netlist = CELL in cells
    if not top_in_netlist:
        if top_text is None:
            raise MeasurementError(f"no subcircuit {CELL} in the netlist")
        for name, cell in subcircuits(top_text).items():
            cells.setdefault(name, cell)
    mims, plain = flatten(cells)
    capacitances = Capacitances(mims, plain, top_in_netlist)
    for other in (INPUT_PLATE, OUTPUT):
        if not capacitances.mim(SUMMING, other):
            raise MeasurementError(f"no MIM capacitor between {SUMMING} and {other} in {CELL}")
    return capacitances


def read_simulated(netlist_path):
    """Capacitances of the netlist that signoff simulates, with the schematic top until keastep is drawn."""
    netlist = pathlib.Path(netlist_path)
    if not netlist.is_file():
        raise MeasurementError(f"{netlist} is missing")
    text = netlist.read_text()
    if CELL in subcircuits(text):
        return read(text)
    if not TOP.is_file():
        raise MeasurementError(f"{TOP} is missing")
    return read(text, TOP.read_text())


# Simulation of the MIM devices

def capacitance_deck(mims):
    """An .ac deck that drives each MIM device on its first node and reads the current out of its second."""
    lines = ["* Keastep MIM capacitors at the corner"]
    control = [".control", "set numdgt=12", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    for index, mim in enumerate(mims):
        lines += [
            f"Vdrive{index} drive{index} 0 dc 0 ac 1",
            f"Xmim{index} drive{index} sense{index} {mim.cell} {' '.join(mim.parameters)}".rstrip(),
            f"Vsense{index} sense{index} 0 0",
        ]
        control += [f"let mim{index} = mag(i(vsense{index}))/(2*pi*{FREQUENCY:g})", f"print mim{index}"]
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


def simulated_values(output, mims):
    """Capacitance of each MIM device from the deck's output, in farads."""
    values = []
    for index, mim in enumerate(mims):
        found = re.findall(rf"^mim{index} = (\S+)\s*$", output, re.M)
        if len(found) != 1:
            raise MeasurementError(f"the capacitor deck printed {len(found)} values for {mim.name}")
        try:
            value = float(found[0])
        except ValueError:
            raise MeasurementError(f"the value of {mim.name} is not a number: {found[0]}") from None
        if not math.isfinite(value) or value <= 0:
            raise MeasurementError(f"{mim.name} simulates as {value} F")
        values.append(value)
    return values


def summing_node(capacitances, output):
    """Cs and Cf from the simulated MIM devices, and the other capacitance of each pair, in farads."""
    mims = capacitances.summing_mims()
    values = dict(zip((mim.name for mim in mims), simulated_values(output, mims)))
    return {
        "cs": sum(values[mim.name] for mim in capacitances.mim(SUMMING, INPUT_PLATE)),
        "cf": sum(values[mim.name] for mim in capacitances.mim(SUMMING, OUTPUT)),
        "cxp": capacitances.coupling(SUMMING, INPUT_PLATE),
        "cxo": capacitances.coupling(SUMMING, OUTPUT),
    }


def model_capacitances(figures):
    """Cs, Cf and Cxo as the real-number model takes them, with Cxp counted in Cs."""
    return {"cs": figures["cs"] + figures["cxp"], "cf": figures["cf"], "cxo": figures["cxo"]}


def gain_ratio(figures):
    return (figures["cs"] + figures["cxp"]) / (figures["cf"] + figures["cxo"])


def run_ngspice(deck, timeout=DECK_TIMEOUT_S):
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"ngspice ran past {timeout} s on {deck.name}") from None
    output = result.stdout + result.stderr
    deck.with_suffix(".log").write_text(output)
    if result.returncode != 0 or FAILURE.search(output):
        raise MeasurementError(f"ngspice failed on {deck.name} (exit {result.returncode}); see {deck.with_suffix('.log')}")
    return output


# Bench

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"${name} is not set; run this through signoff")
    return value


def measure(folder, header, netlist):
    capacitances = read_simulated(netlist)
    mims = capacitances.summing_mims()
    source = "the netlist" if capacitances.top_in_netlist else f"{TOP.relative_to(ROOT)} over the netlist's cells"
    progress(f"keastep from {source}: {len(capacitances.mim(SUMMING, INPUT_PLATE))} MIM x-p, "
             f"{len(capacitances.mim(SUMMING, OUTPUT))} MIM x-out")

    # Simulate the MIM devices at the corner
    deck = pathlib.Path(folder) / "capacitors.sp"
    deck.write_text(f"Keastep MIM capacitors\n.include {header}\n.include {netlist}\n" + capacitance_deck(mims))
    figures = summing_node(capacitances, run_ngspice(deck))

    ratio = gain_ratio(figures)
    return {
        "cs_ff": figures["cs"] * 1e15,
        "cf_ff": figures["cf"] * 1e15,
        "cxp_ff": figures["cxp"] * 1e15,
        "cxo_ff": figures["cxo"] * 1e15,
        "ratio": ratio,
        "ratio_error_pct": abs(ratio - 1) * 100,
    }


def printed_figures(text):
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)\s*$", text, re.M):
        try:
            figures[name] = float(value)
        except ValueError:
            continue
    return figures


def report(folder):
    """Print Cxo and the gain ratio of each capacitance corner from a signoff sim of this bench."""
    rows = []
    for corner, capacitance in CORNERS:
        log = pathlib.Path(folder) / "spec" / "caps" / corner / "command.log"
        if not log.is_file():
            raise MeasurementError(f"{log} is missing; the caps bench did not run at {corner}")
        figures = printed_figures(log.read_text())
        missing = [name for name in FIGURES if name not in figures]
        if missing:
            raise MeasurementError(f"{log} has no {', '.join(missing)}")
        rows.append((corner, capacitance, figures))
    print("Corner   Capacitance  Cs (fF)   Cf (fF)  Cxp (fF)  Cxo (fF)  (Cs+Cxp)/(Cf+Cxo)  Error (%)")
    for corner, capacitance, figures in rows:
        print(f"{corner:<8} {capacitance:<11} {figures['cs_ff']:8.2f} {figures['cf_ff']:9.2f} {figures['cxp_ff']:9.3f} "
              f"{figures['cxo_ff']:9.3f} {figures['ratio']:18.6f} {(figures['ratio'] - 1) * 100:+10.4f}")


def main(arguments):
    if arguments[:1] == ["--report"] and len(arguments) == 2:
        report(arguments[1])
        return
    if arguments:
        raise MeasurementError("usage: python3 -m keastep.capacitance [--report FOLDER]")
    figures = measure(environment("SIGNOFF_DIR"), environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"))
    for name in FIGURES:
        print(f"{name} = {figures[name]:.7f}" if name == "ratio" else f"{name} = {figures[name]:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (MeasurementError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
