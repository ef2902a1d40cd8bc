"""Voltage range of every device of a block over a transient."""

import argparse
import os
import sys

from keastep import netlist
from keastep.coupling import logical_lines
from keastep.waveform import MeasurementError, load

# Range of the kit's 1.8 V devices
# Any two terminals of a device stay within TERMINAL_LIMIT, and no source or
# drain junction is forward biased by more than FORWARD_LIMIT.
TERMINAL_LIMIT = 1.95
FORWARD_LIMIT = {"nfet": 0.3, "pfet": 0.1}
TERMINALS = {"nfet": ("d", "g", "s", "b"), "pfet": ("d", "g", "s", "b"), "mim": ("top", "bottom")}
NETLIST = "cells.spice"
DECK = "run.sp"


def instance_nodes(deck, instance):
    """Nodes that a deck gives one instance, and the subcircuit that it instantiates."""
    try:
        lines = logical_lines(deck)
    except ValueError as error:
        raise MeasurementError(str(error)) from None
    found = [line.split() for line in lines if line.split()[0].lower() == instance.lower()]
    if len(found) != 1:
        raise MeasurementError(f"the deck has {len(found)} instances named {instance}, one is needed")
    nodes = [field.lower() for field in found[0][1:] if "=" not in field]
    if len(nodes) < 2:
        raise MeasurementError(f"instance {instance} has no nodes")
    return nodes[:-1], nodes[-1]


def block_devices(cells_text, deck, instance):
    """Devices of the block that a deck instantiates, with the waveform column of each of their nets.

    A port's column is the deck's net on that port, and an inner net's is its
    path through the instance, INSTANCE.NET in a flat extraction and
    INSTANCE.SUB.NET in a schematic. Ground has no column (None).
    """
    given, cell = instance_nodes(deck, instance)
    try:
        cells = netlist.subcircuits(cells_text)
        if cell not in cells:
            raise MeasurementError(f"the netlist has no subcircuit {cell}")
        hierarchy = {}
        devices = netlist.flatten(cells, cell, hierarchy)
        ports = cells[cell].ports
    except netlist.NetlistError as error:
        raise MeasurementError(str(error)) from None
    if len(ports) != len(given):
        raise MeasurementError(f"{instance} gives {len(given)} nodes to {cell}, which has {len(ports)} ports")
    devices = [device for device in devices if device.kind in TERMINALS]
    if not devices:
        raise MeasurementError(f"{cell} holds no transistor or MIM capacitor")

    outer = dict(zip(ports, given))
    columns = {}
    for device in devices:
        for net in device.nodes:
            if net in netlist.GROUNDS or outer.get(net) in netlist.GROUNDS:
                columns[net] = None
            elif net in outer:
                columns[net] = outer[net]
            else:
                columns[net] = f"{instance}.{hierarchy[net]}".lower()
    return devices, columns


def read_run(folder, instance):
    """Devices and net columns of the block in a run folder, from its netlist and deck."""
    texts = {}
    for name in (NETLIST, DECK):
        path = os.path.join(folder, name)
        if not os.path.isfile(path):
            raise MeasurementError(f"{path}: no such file")
        with open(path) as handle:
            texts[name] = handle.read()
    return block_devices(texts[NETLIST], texts[DECK], instance)


class Peaks:
    """Largest difference between two nets over the run, each pair read once."""

    def __init__(self, waveform, columns):
        self.waveform = waveform
        self.columns = columns
        self.zero = [0.0] * len(waveform.time)
        self.found = {}

    def trace(self, net):
        column = self.columns[net]
        return self.zero if column is None else self.waveform[column]

    def above(self, first, second):
        """Largest v(first) - v(second), and its time."""
        key = (first, second)
        if key not in self.found:
            peak, index = max((a - b, index) for index, (a, b) in
                              enumerate(zip(self.trace(first), self.trace(second))))
            self.found[key] = (peak, self.waveform.time[index])
        return self.found[key]

    def across(self, first, second):
        return max(self.above(first, second), self.above(second, first))


def device_range(waveform, devices, columns):
    """Worst terminal voltage and junction forward bias over the run.

    Returns the figures and a list of text lines that name the worst devices.
    """
    for net, column in columns.items():
        if column is not None and column not in waveform.signals:
            raise MeasurementError(f"no column {column!r} for net {net} in the waveform")
    peaks = Peaks(waveform, columns)
    worst_terminal = (float("-inf"), None, None, None)
    over = set()
    forward = {"nfet": (float("-inf"), None, None, None), "pfet": (float("-inf"), None, None, None)}
    forward_over = {"nfet": set(), "pfet": set()}
    for device in devices:
        nodes = dict(zip(TERMINALS[device.kind], device.nodes))

        # Read every pair of terminals
        names = TERMINALS[device.kind]
        for position, first in enumerate(names):
            for second in names[position + 1:]:
                if nodes[first] == nodes[second]:
                    continue
                value, when = peaks.across(nodes[first], nodes[second])
                if value > TERMINAL_LIMIT:
                    over.add(device.name)
                if value > worst_terminal[0]:
                    where = f"{first} ({nodes[first]}) to {second} ({nodes[second]})"
                    worst_terminal = (value, device.name, where, when)

        # Read the source and drain junctions against the body
        if device.kind not in FORWARD_LIMIT:
            continue
        for terminal in ("d", "s"):
            if device.kind == "nfet":
                value, when = peaks.above(nodes["b"], nodes[terminal])
            else:
                value, when = peaks.above(nodes[terminal], nodes["b"])
            if value > FORWARD_LIMIT[device.kind]:
                forward_over[device.kind].add(device.name)
            if value > forward[device.kind][0]:
                forward[device.kind] = (value, device.name, f"{terminal} ({nodes[terminal]})", when)

    figures = {"terminal_v": worst_terminal[0], "terminal_over": len(over)}
    lines = [describe("terminal voltage", worst_terminal, TERMINAL_LIMIT, len(over))]
    for kind, prefix in (("nfet", "nmos"), ("pfet", "pmos")):
        # A block with no such device has no junction of that kind to bias
        value = max(0.0, forward[kind][0])
        figures[f"{prefix}_forward_v"] = value
        figures[f"{prefix}_forward_over"] = len(forward_over[kind])
        if forward[kind][1] is not None:
            lines.append(describe(f"{prefix.upper()} forward bias", forward[kind], FORWARD_LIMIT[kind],
                                  len(forward_over[kind])))
    return figures, lines


def describe(what, worst, limit, count):
    value, device, where, when = worst
    return (f"worst {what} {value:.3f} V on {device}, {where}, at {when * 1e9:.1f} ns; "
            f"{count} devices past {limit} V")


def figures(folder, data, instance, prefix=""):
    """Device range figures of one run folder, each name with prefix before it."""
    devices, columns = read_run(folder, instance)
    waveform = load(os.path.join(folder, data))
    found, lines = device_range(waveform, devices, columns)
    for line in lines:
        print(line, file=sys.stderr)
    return {f"{prefix}{name}": value for name, value in found.items()}


def main():
    parser = argparse.ArgumentParser(description="Print the voltage range of a block's devices over a run, "
                                                 "or the nets that a deck must write for it.")
    parser.add_argument("data", nargs="?", help="wrdata file of the block's nets, in the run folder")
    parser.add_argument("--instance", default="xdut", help="instance of the block in the deck")
    parser.add_argument("--prefix", default="", help="text before each figure's name")
    parser.add_argument("--nets", action="store_true",
                        help="print the block's nets as the deck's save and wrdata take them, from the current folder")
    arguments = parser.parse_args()
    try:
        if arguments.nets:
            _, columns = read_run(".", arguments.instance)
            print(" ".join(f"v({column})" for column in sorted(set(columns.values()) - {None})))
            return
        if not arguments.data:
            raise MeasurementError("no data file is named")
        found = figures(os.environ.get("SIGNOFF_DIR", "."), arguments.data, arguments.instance, arguments.prefix)
    except MeasurementError as error:
        print(f"error: {error}")
        sys.exit(1)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
