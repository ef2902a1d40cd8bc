"""Flat probed copy of the simulated top."""

import dataclasses
import pathlib
import sys

from keastep import netlist
from keastep.netlist import NetlistError

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOP = "keastep"
PROBED = "keastep_probed"
SCHEMATIC_TOP = ROOT / "circuit" / "keastep.sp"
OTA_SCHEMATIC = ROOT / "circuit" / "keastep_ota.sp"
OTA_CELL = "keastep_ota"
PAIR_PORT = "inn"
CASCODE_GATES = ("vcasn", "vcasp")
NET = "x"
PROBE = "xg"
OUTPUT = "out"
OUTPUT_PROBE = "xo"
TRANSISTORS = ("nfet", "pfet")

# LVS matches device sizes within 1%, so the moved width may differ by as much
WIDTH_TOLERANCE = 0.01


class ProbeError(NetlistError):
    """A netlist that the probed copy cannot be made from."""


@dataclasses.dataclass
class Probed:
    text: str
    gates: int
    gate_width: float
    outputs: dict

    @property
    def output_fingers(self):
        return sum(fingers for fingers, _ in self.outputs.values())


def schematic_transistors(text, cell):
    text = OTA_SCHEMATIC.read_text() if text is None else text
    cells = netlist.subcircuits(text)
    if cell not in cells:
        raise ProbeError(f"no subcircuit {cell} in the schematic")
    return [device for device in netlist.flatten(cells, cell) if device.kind in TRANSISTORS]


def pair_width(text=None, cell=OTA_CELL, port=PAIR_PORT):
    """Total width of the schematic transistors whose gate is on one port of a cell."""
    total = sum(device.width for device in schematic_transistors(text, cell) if device.nodes[1] == port)
    if total <= 0:
        raise ProbeError(f"no transistor of {cell} has its gate on {port}")
    return total


def output_end(device, output):
    """Index of the drain or source of a transistor that is on the output, or None."""
    ends = [index for index in (0, 2) if device.nodes[index] == output]
    if len(ends) == 2:
        raise ProbeError(f"{device.name} has its drain and source both on {output}")
    return ends[0] if ends else None


def add_size(sizes, key, device):
    fingers, width = sizes.get(key, (0, 0.0))
    sizes[key] = (fingers + device.fingers, width + device.width)


def cascodes(text=None, cell=OTA_CELL, port=OUTPUT, gates=CASCODE_GATES):
    """{(kind, gate): (fingers, width)} of the schematic transistors with their gate on a cascode bias and one end on out."""
    sizes = {}
    for device in schematic_transistors(text, cell):
        if device.nodes[1] in gates and output_end(device, port) is not None:
            add_size(sizes, (device.kind, device.nodes[1]), device)
    if not sizes:
        raise ProbeError(f"no transistor of {cell} with its gate on {' or '.join(gates)} has an end on {port}")
    return sizes


def check_outputs(moved, expected):
    """Compare the moved output cascodes with the schematic's, by kind and gate."""
    if not moved:
        raise ProbeError(f"no transistor with its gate on {' or '.join(CASCODE_GATES)} has an end on {OUTPUT}")
    for kind, gate in sorted(set(moved) | set(expected)):
        fingers, width = moved.get((kind, gate), (0, 0.0))
        want_fingers, want_width = expected.get((kind, gate), (0, 0.0))
        if fingers != want_fingers or abs(width - want_width) > WIDTH_TOLERANCE * want_width:
            raise ProbeError(f"the {kind} cascodes from {gate} to {OUTPUT} are {fingers} fingers and {width:g} um wide in all, "
                             f"the schematic's {want_fingers} fingers and {want_width:g} um")


def probed(cells, pair_um, expected_cascodes):
    """keastep flattened, with the gates on x moved to xg and the cascode ends on out moved to xo."""
    if TOP not in cells:
        raise ProbeError(f"no subcircuit {TOP} in the netlist")
    ports = cells[TOP].ports
    if OUTPUT not in ports:
        raise ProbeError(f"{OUTPUT} is not a port of {TOP}")
    for name in (NET, PROBE, OUTPUT_PROBE):
        if name in ports:
            raise ProbeError(f"{name} is already a port of {TOP}")
    devices = netlist.flatten(cells, TOP)
    nets = {node for device in devices for node in device.nodes}
    if NET not in nets:
        raise ProbeError(f"{TOP} has no net {NET}")
    for name in (PROBE, OUTPUT_PROBE):
        if name in nets:
            raise ProbeError(f"{TOP} already has a net {name}")

    # Move the gates on x and the cascode ends on out
    lines = []
    gates = []
    outputs = {}
    for device in devices:
        if device.kind in TRANSISTORS:
            nodes = list(device.nodes)
            if nodes[1] == NET:
                nodes[1] = PROBE
                gates.append(device)
            end = output_end(device, OUTPUT) if nodes[1] in CASCODE_GATES else None
            if end is not None:
                nodes[end] = OUTPUT_PROBE
                add_size(outputs, (device.kind, nodes[1]), device)
            device = device._replace(nodes=tuple(nodes))
        lines.append(device.line())

    # Check the moved gates and cascodes against the schematic
    width = sum(device.width for device in gates)
    others = [device.name for device in gates if device.kind != "nfet"]
    if others:
        raise ProbeError(f"gates on {NET} that are not nfets: {', '.join(others)}")
    if abs(width - pair_um) > WIDTH_TOLERANCE * pair_um:
        raise ProbeError(f"{len(gates)} gates on {NET} are {width:g} um wide in all, the schematic's pair {pair_um:g} um")
    check_outputs(outputs, expected_cascodes)

    text = "\n".join([
        f"* {TOP} flattened, with the gates on {NET} moved to {PROBE} and the cascode ends on {OUTPUT} moved to {OUTPUT_PROBE}",
        f".subckt {PROBED} {' '.join(ports)} {NET} {PROBE} {OUTPUT_PROBE}",
        *lines,
        f".ends {PROBED}",
    ]) + "\n"
    return Probed(text, len(gates), width, outputs)


def simulated(netlist_text):
    """Cells of the simulated netlist, with the schematic top until the netlist holds the drawn one."""
    cells = netlist.subcircuits(netlist_text)
    if TOP in cells:
        return cells
    return netlist.merged(cells, SCHEMATIC_TOP.read_text())


def write(netlist_path, target):
    """Write keastep_probed from a netlist file, print what moved, and return it."""
    result = probed(simulated(pathlib.Path(netlist_path).read_text()), pair_width(), cascodes())
    target = pathlib.Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(result.text)
    moved = ", ".join(f"{fingers} {kind} fingers on {gate} ({width:g} um)" for (kind, gate), (fingers, width) in sorted(result.outputs.items()))
    print(f"probe: moved {result.gates} gates from {NET} to {PROBE}, {result.gate_width:g} um in all, into {target}",
          file=sys.stderr, flush=True)
    print(f"probe: moved the {OUTPUT} ends of {moved} to {OUTPUT_PROBE}", file=sys.stderr, flush=True)
    return result


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m keastep.probe NETLIST OUTPUT")
    try:
        write(*sys.argv[1:])
    except (NetlistError, OSError) as error:
        sys.exit(f"error: {error}")
