"""SPICE netlist reader and flattener."""

import collections
import dataclasses
import math
import re
import typing

from keastep.coupling import logical_lines, spice_number

GROUNDS = {"0", "gnd"}
MOS = re.compile(r"^sky130_fd_pr__([np])fet_\w+$")
MIM = re.compile(r"^sky130_fd_pr__cap_mim_\w+$")
EXPRESSION = re.compile(r"[{}()'\"]")


class NetlistError(ValueError):
    """A netlist that cannot be read or flattened."""


@dataclasses.dataclass(frozen=True)
class Subcircuit:
    ports: tuple
    lines: tuple
    definitions: int = 1


class Device(typing.NamedTuple):
    """One kit device or passive: kind is nfet, pfet, mim, c or r.

    A capacitor or resistor keeps its value as its one parameter (c=10f).
    """
    kind: str
    name: str
    nodes: tuple
    model: typing.Optional[str]
    parameters: tuple

    def parameter(self, key, default=None):
        for field in self.parameters:
            name, text = field.split("=", 1)
            if name.lower() == key:
                return number(text, self.name)
        if default is None:
            raise NetlistError(f"{self.name} has no parameter {key}")
        return default

    @property
    def value(self):
        return self.parameter(self.kind)

    @property
    def width(self):
        """Total width of a transistor, all fingers and copies."""
        return self.parameter("w") * self.parameter("m", 1.0)

    @property
    def fingers(self):
        return round(self.parameter("nf", 1.0) * self.parameter("m", 1.0))

    def line(self):
        if self.kind in ("c", "r"):
            return " ".join([self.name, *self.nodes, self.parameters[0].split("=", 1)[1]])
        return " ".join([self.name, *self.nodes, self.model, *self.parameters])


def number(text, where):
    try:
        value = spice_number(text)
    except ValueError:
        raise NetlistError(f"{text!r} in {where} is not a number") from None
    if not math.isfinite(value):
        raise NetlistError(f"{text!r} in {where} is not finite")
    return value


def subcircuits(text):
    """{name: Subcircuit} of a netlist, the first definition of each kept as ngspice keeps it."""
    try:
        lines = logical_lines(text)
    except ValueError as error:
        raise NetlistError(str(error)) from None

    cells = {}
    current = None
    for line in lines:
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f".subckt {current[0]} holds another .subckt: {line}")
            if len(fields) < 2:
                raise NetlistError(f"unnamed subcircuit: {line}")
            if any("=" in field or field.lower() == "params:" for field in fields[2:]):
                raise NetlistError(f"subcircuit {fields[1]} takes parameters: {line}")
            current = (fields[1].lower(), tuple(field.lower() for field in fields[2:]), [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f".ends outside a subcircuit: {line}")
            if len(fields) > 1 and fields[1].lower() != current[0]:
                raise NetlistError(f".ends {fields[1]} closes subcircuit {current[0]}")
            name, ports, body = current
            if name in cells:
                cells[name] = dataclasses.replace(cells[name], definitions=cells[name].definitions + 1)
            else:
                cells[name] = Subcircuit(ports, tuple(body))
            current = None
        elif current is not None:
            current[2].append(line)
        elif not keyword.startswith("."):
            raise NetlistError(f"element outside a subcircuit: {line}")
    if current is not None:
        raise NetlistError(f"subcircuit {current[0]} has no .ends")
    return cells


def merged(cells, text):
    """Cells with those of another netlist added where they are missing, as when that netlist is included after."""
    combined = dict(cells)
    for name, cell in subcircuits(text).items():
        combined.setdefault(name, cell)
    return combined


def split_element(line):
    """Name, positional fields (nodes, then model or value) and parameters of an element line."""
    if EXPRESSION.search(line):
        raise NetlistError(f"an expression in an element line: {line}")
    fields = line.split()
    rest = fields[1:]
    first = next((index for index, field in enumerate(rest) if "=" in field), len(rest))
    positional = [field.lower() for field in rest[:first]]
    parameters = tuple(rest[first:])
    if any("=" not in field for field in parameters):
        raise NetlistError(f"a node follows a parameter: {line}")
    return fields[0].lower(), positional, parameters


def flat_name(path, name):
    """Element name of a flattened instance: xota_x10 for X10 in Xota, cxota_cw0 for Cw0."""
    if not path:
        return name
    return f"{path}_{name}" if name[0] == "x" else f"{name[0]}{path}_{name}"


def passive(letter, name, nodes, positional, parameters, line):
    if len(positional) == 3 and not parameters:
        text = positional[2]
    elif len(positional) == 2 and len(parameters) == 1 and parameters[0].lower().startswith(f"{letter}="):
        text = parameters[0].split("=", 1)[1]
    else:
        raise NetlistError(f"{'capacitor' if letter == 'c' else 'resistor'} line is not NAME NODE NODE VALUE: {line}")
    if number(text, line) < 0:
        raise NetlistError(f"negative value: {line}")
    return Device(letter, name, nodes, None, (f"{letter}={text}",))


def flatten(cells, top, hierarchy=None):
    """Devices of one subcircuit with every instance of a defined subcircuit expanded.

    The top's ports keep their names, and the inner nets of an instance are
    named as the flat extraction names them (xota_d5). Two nets or two devices
    that would get the same name are an error. A dict passed as hierarchy
    gets each inner net's name as the simulator gives it in the hierarchy
    (xota.d5).
    """
    if top not in cells:
        raise NetlistError(f"no subcircuit {top} in the netlist")
    origins = {port: ("", port) for port in cells[top].ports}
    devices = []

    def visit(cell, mapping, path, dotted, stack):
        def net(node):
            if node in GROUNDS:
                return node
            if node in mapping:
                return mapping[node]
            flat = f"{path}_{node}" if path else node
            origin = origins.setdefault(flat, (path, node))
            if origin != (path, node):
                first, second = ("/".join(filter(None, where)) for where in (origin, (path, node)))
                raise NetlistError(f"net {flat} names both {first} and {second}")
            if hierarchy is not None:
                hierarchy[flat] = f"{dotted}.{node}" if dotted else node
            return flat

        for line in cells[cell].lines:
            name, positional, parameters = split_element(line)
            letter = name[0]
            where = flat_name(path, name)

            # Read capacitors and resistors
            if letter in "cr":
                if len(positional) < 2:
                    raise NetlistError(f"cannot read {line}")
                nodes = tuple(net(node) for node in positional[:2])
                devices.append(passive(letter, where, nodes, positional, parameters, f"{line} (in {cell})"))
                continue
            if letter not in "xm" or len(positional) < 2:
                raise NetlistError(f"cannot read this line of {cell}: {line}")
            model, given = positional[-1], positional[:-1]

            # Expand instances of a defined subcircuit
            if model in cells:
                if letter != "x" or parameters:
                    raise NetlistError(f"instance of {model} with parameters cannot be flattened: {line}")
                if model in stack:
                    raise NetlistError(f"{where} instantiates {model} inside itself")
                ports = cells[model].ports
                if len(given) != len(ports):
                    raise NetlistError(f"{where} gives {len(given)} nodes to {model}, which has {len(ports)} ports")
                inner = f"{dotted}.{name}" if dotted else name
                visit(model, dict(zip(ports, (net(node) for node in given))), where, inner, stack + (model,))
                continue

            # Keep kit transistors and MIM capacitors
            if MOS.match(model):
                if len(given) != 4:
                    raise NetlistError(f"a transistor needs four nodes: {line}")
                kind = f"{MOS.match(model).group(1)}fet"
            elif MIM.match(model):
                if len(given) != 2:
                    raise NetlistError(f"a MIM capacitor needs two nodes: {line}")
                kind = "mim"
            else:
                raise NetlistError(f"{where} is an instance of {model}, which is neither defined nor a kit device")
            devices.append(Device(kind, where, tuple(net(node) for node in given), model, parameters))

    visit(top, {}, "", "", (top,))
    repeated = sorted(name for name, count in collections.Counter(device.name for device in devices).items() if count > 1)
    if repeated:
        raise NetlistError(f"two flattened devices are named {repeated[0]}")
    return devices
