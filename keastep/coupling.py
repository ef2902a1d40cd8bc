"""Wiring capacitance between two nets of an extracted netlist."""

import pathlib
import re
import sys

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18, "meg": 1e6, "k": 1e3, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumakgt])?[a-z]*$", re.I)


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * SCALE.get(suffix, 1.0)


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
                raise ValueError(f"continuation with nothing before it: {raw.strip()}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def coupling(text, first, second, cell=None):
    """Sum of the capacitors between two nets, in farads, inside one subcircuit or the whole file."""
    wanted = {first.lower(), second.lower()}
    inside = cell is None
    found_cell = cell is None
    total = 0.0
    for line in logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = cell is None or fields[1].lower() == cell.lower()
            found_cell = found_cell or inside
            continue
        if keyword == ".ends":
            inside = cell is None
            continue
        if not inside or not keyword.startswith("c"):
            continue
        if len(fields) < 4:
            raise ValueError(f"capacitor line with no value: {line}")
        if {fields[1].lower(), fields[2].lower()} == wanted:
            value = fields[3]
            if "=" in value:
                value = value.split("=", 1)[1]
            total += spice_number(value)
    if not found_cell:
        raise ValueError(f"no subcircuit {cell} in the netlist")
    return total


def main(path, first, second, cell=None):
    text = pathlib.Path(path).read_text()
    print(f"coupling: {first} to {second} in {path}")
    print(f"{first}_{second}_ff = {coupling(text, first, second, cell) * 1e15:.4f}")


if __name__ == "__main__":
    if len(sys.argv) not in (4, 5):
        sys.exit("usage: python3 -m keastep.coupling NETLIST NET NET [CELL]")
    main(*sys.argv[1:])
