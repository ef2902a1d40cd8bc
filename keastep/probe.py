"""Flat probed copy of the simulated top."""

import pathlib
import re
import sys

from keastep.coupling import spice_number

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOP = "keastep"
PROBED = "keastep_probed"
SCHEMATIC_TOP = ROOT / "circuit" / "keastep.sp"
PAIR_SCHEMATIC = ROOT / "circuit" / "keastep_ota.sp"
PAIR_CELL = "keastep_ota"
PAIR_PORT = "inn"
NET = "x"
PROBE = "xg"
GROUNDS = {"0", "gnd"}
MOS = re.compile(r"^sky130_fd_pr__([np])fet_\w+$")
MIM = re.compile(r"^sky130_fd_pr__cap_mim_\w+$")

# LVS matches device sizes within 1%, so the moved width may differ by as much
WIDTH_TOLERANCE = 0.01


class ProbeError(ValueError):
    """A netlist that the probed copy cannot be made from."""


def logical_lines(text):
    """Lines with continuations joined, comments dropped and spaces around = removed."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        line = re.sub(r"\s*=\s*", "=", line)
        if line.startswith("+"):
            if not lines:
                raise ProbeError(f"continuation with nothing before it: {raw.strip()}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """{name: (ports, element lines)} of every subcircuit, the first definition of each as ngspice keeps it."""
    cells = {}
    current = None
    for line in logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ProbeError(f".subckt {current[0]} holds another .subckt")
            if len(fields) < 2:
                raise ProbeError(f"unnamed subcircuit: {line}")
            if any("=" in field or field.lower() == "params:" for field in fields[2:]):
                raise ProbeError(f"subcircuit {fields[1]} takes parameters: {line}")
            current = (fields[1].lower(), [field.lower() for field in fields[2:]], [])
        elif keyword == ".ends":
            if current is None:
                raise ProbeError(f".ends outside a subcircuit: {line}")
            cells.setdefault(current[0], (current[1], current[2]))
            current = None
        elif current is not None:
            current[2].append(line)
        elif not keyword.startswith("."):
            raise ProbeError(f"element outside a subcircuit: {line}")
    if current is not None:
        raise ProbeError(f"subcircuit {current[0]} has no .ends")
    return cells


def split_element(line):
    """Name, nodes (with the model last) and parameters of an element line."""
    fields = line.split()
    rest = fields[1:]
    first = next((index for index, field in enumerate(rest) if "=" in field), len(rest))
    positional = [field.lower() for field in rest[:first]]
    parameters = rest[first:]
    if any("=" not in field for field in parameters):
        raise ProbeError(f"a node follows a parameter: {line}")
    if re.search(r"[{}()'\"]", line):
        raise ProbeError(f"an expression in an element line: {line}")
    return fields[0].lower(), positional, parameters


def value(text):
    try:
        return spice_number(text)
    except ValueError:
        raise ProbeError(f"{text!r} is not a number") from None


def parameter(parameters, key, default=None):
    for field in parameters:
        name, text = field.split("=", 1)
        if name.lower() == key:
            return value(text)
    if default is None:
        raise ProbeError(f"no parameter {key} in {' '.join(parameters)}")
    return default


def flat_name(path, name):
    """Element name of a flattened instance: xota_x10 for X10 in Xota, cxota_cw0 for Cw0."""
    if not path:
        return name
    return f"{path}_{name}" if name[0] == "x" else f"{name[0]}{path}_{name}"


def flatten(cells, cell, mapping, path, stack=()):
    """Devices of one subcircuit with every instance of a defined subcircuit expanded.

    Returns (kind, name, nodes, model, parameters) tuples, kind being one of
    nfet, pfet, mim, c and r. Inner nets of an instance are named as the flat
    extraction names them (xota_d5).
    """
    if cell in stack:
        raise ProbeError(f"subcircuit {cell} instantiates itself")
    ports, lines = cells[cell]

    def net(node):
        if node in GROUNDS:
            return node
        if node in mapping:
            return mapping[node]
        return f"{path}_{node}" if path else node

    devices = []
    for line in lines:
        name, positional, parameters = split_element(line)
        letter = name[0]
        if letter in "cr":
            if len(positional) != 3 and not (len(positional) == 2 and parameters):
                raise ProbeError(f"cannot read {line}")
            nodes = [net(node) for node in positional[:2]]
            rest = positional[2:] + parameters
            value(positional[2]) if len(positional) == 3 else parameter(parameters, letter)
            devices.append((letter, flat_name(path, name), nodes, None, rest))
        elif letter in "xm":
            if len(positional) < 2:
                raise ProbeError(f"cannot read {line}")
            model, nodes = positional[-1], positional[:-1]
            if model in cells:
                if letter != "x" or parameters:
                    raise ProbeError(f"instance of {model} with parameters cannot be flattened: {line}")
                inner_ports = cells[model][0]
                if len(nodes) != len(inner_ports):
                    raise ProbeError(f"{name} gives {len(nodes)} nodes to {model}, which has {len(inner_ports)} ports")
                inner_mapping = dict(zip(inner_ports, (net(node) for node in nodes)))
                devices += flatten(cells, model, inner_mapping, flat_name(path, name), stack + (cell,))
            elif MOS.match(model):
                if len(nodes) != 4:
                    raise ProbeError(f"a transistor needs four nodes: {line}")
                kind = "nfet" if MOS.match(model).group(1) == "n" else "pfet"
                devices.append((kind, flat_name(path, name), [net(node) for node in nodes], model, parameters))
            elif MIM.match(model):
                if len(nodes) != 2:
                    raise ProbeError(f"a capacitor needs two nodes: {line}")
                devices.append(("mim", flat_name(path, name), [net(node) for node in nodes], model, parameters))
            else:
                raise ProbeError(f"{name} is an instance of {model}, which is neither defined nor a kit device")
        else:
            raise ProbeError(f"cannot flatten element {name}: {line}")
    return devices


def pair_width(text=None, cell=PAIR_CELL, port=PAIR_PORT):
    """Total width of the schematic transistors whose gate is on one port of a cell."""
    text = PAIR_SCHEMATIC.read_text() if text is None else text
    cells = subcircuits(text)
    if cell not in cells:
        raise ProbeError(f"no subcircuit {cell} in the schematic")
    total = 0.0
    for kind, _, nodes, _, parameters in flatten(cells, cell, {}, ""):
        if kind in ("nfet", "pfet") and nodes[1] == port:
            total += parameter(parameters, "w") * parameter(parameters, "m", 1.0)
    if total <= 0:
        raise ProbeError(f"no transistor of {cell} has its gate on {port}")
    return total


def simulated(netlist_text, top_text):
    """The simulated netlist: the top from the netlist once it is drawn, else the schematic top with the cells."""
    if TOP in subcircuits(netlist_text):
        return netlist_text
    return netlist_text + "\n" + top_text


def probed(text, expected_width):
    """Text of keastep_probed, and the count and total width of the gates moved from x to xg."""
    cells = subcircuits(text)
    if TOP not in cells:
        raise ProbeError(f"no subcircuit {TOP} in the netlist")
    ports = cells[TOP][0]
    if NET in ports or PROBE in ports:
        raise ProbeError(f"{NET} or {PROBE} is already a port of {TOP}")
    devices = flatten(cells, TOP, {port: port for port in ports}, "")

    names = [device[1] for device in devices]
    if len(set(names)) != len(names):
        raise ProbeError("two flattened elements have the same name")
    nets = {node for device in devices for node in device[2]}
    if NET not in nets:
        raise ProbeError(f"{TOP} has no net {NET}")
    if PROBE in nets:
        raise ProbeError(f"{TOP} already has a net {PROBE}")

    # Move every gate on x to the probe node
    lines = []
    moved = []
    for kind, name, nodes, model, rest in devices:
        if kind in ("nfet", "pfet") and nodes[1] == NET:
            nodes = [nodes[0], PROBE] + nodes[2:]
            moved.append((kind, name, parameter(rest, "w") * parameter(rest, "m", 1.0)))
        lines.append(" ".join([name, *nodes, *([model] if model else []), *rest]))

    # Check the moved gates against the schematic's pair
    width = sum(device[2] for device in moved)
    others = [name for kind, name, _ in moved if kind != "nfet"]
    if others:
        raise ProbeError(f"gates on {NET} that are not nfets: {', '.join(others)}")
    if abs(width - expected_width) > WIDTH_TOLERANCE * expected_width:
        raise ProbeError(f"{len(moved)} gates on {NET} are {width:g} um wide in all, the schematic's pair {expected_width:g} um")

    text = "\n".join([
        f"* {TOP} flattened, with the gates on {NET} moved to {PROBE}",
        f".subckt {PROBED} {' '.join(ports)} {NET} {PROBE}",
        *lines,
        f".ends {PROBED}",
    ]) + "\n"
    return text, len(moved), width


def write(netlist_path, target):
    """Write keastep_probed from a netlist file, print what moved, and return the count and width."""
    text = simulated(pathlib.Path(netlist_path).read_text(), SCHEMATIC_TOP.read_text())
    probed_text, count, width = probed(text, pair_width())
    target = pathlib.Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(probed_text)
    print(f"probe: moved {count} gates from {NET} to {PROBE}, {width:g} um in all, into {target}", file=sys.stderr, flush=True)
    return count, width


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m keastep.probe NETLIST OUTPUT")
    try:
        write(*sys.argv[1:])
    except (ProbeError, OSError) as error:
        sys.exit(f"error: {error}")
