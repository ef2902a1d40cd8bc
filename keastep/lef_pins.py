"""Direction, use and supply straps of a macro's LEF pins."""

import argparse
import dataclasses
import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "lef_pins.tcl"
TECH_LEF = pathlib.Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "techlef" / "sky130_fd_sc_hd__nom.tlef"
DIRECTIONS = ("INPUT", "OUTPUT", "INOUT", "FEEDTHRU")
USES = ("SIGNAL", "ANALOG", "POWER", "GROUND", "CLOCK")
SUPPLY_USES = ("POWER", "GROUND")
STRAP_LAYERS = ("met4", "met5")
PREFIX = "lef_pins: "
TIME_LIMIT_S = 120
TOLERANCE_UM = 0.001


class LefError(Exception):
    """A LEF or an OpenROAD report that cannot be read."""


@dataclasses.dataclass
class Pin:
    name: str
    direction: str | None = None
    use: str | None = None
    shapes: list = dataclasses.field(default_factory=list)


@dataclasses.dataclass
class Macro:
    name: str
    width: float
    height: float
    pins: dict


def progress(message):
    print(f"lef-pins: {message}", file=sys.stderr, flush=True)


def words(text):
    """The LEF's words, with comments dropped and every semicolon a word of its own."""
    found = []
    for line in text.splitlines():
        found.extend(line.split("#", 1)[0].replace(";", " ; ").split())
    return found


def statement(tokens, index):
    """The words of the statement at index, and the index after its semicolon."""
    end = index
    while end < len(tokens) and tokens[end] != ";":
        if end > index and tokens[end] in ("END", "PIN", "PORT", "OBS", "MACRO"):
            raise LefError(f"statement {' '.join(tokens[index:end])} has no semicolon")
        end += 1
    if end == len(tokens):
        raise LefError(f"statement {' '.join(tokens[index:index + 6])} runs to the end of the file")
    return tokens[index:end], end + 1


def number(word, where):
    try:
        return float(word)
    except ValueError:
        raise LefError(f"{where}: {word!r} is not a number") from None


def read_port(tokens, index, pin):
    """The shapes of one PORT block as (layer, x0, y0, x1, y1), and the index after its END."""
    shapes = []
    layer = None
    while True:
        if index >= len(tokens):
            raise LefError(f"a PORT of pin {pin} has no END")
        if tokens[index] == "END":
            return shapes, index + 1
        fields, index = statement(tokens, index)
        keyword = fields[0]
        if keyword == "LAYER":
            if len(fields) < 2:
                raise LefError(f"a LAYER of pin {pin} names no layer")
            layer = fields[1]
        elif keyword in ("RECT", "POLYGON"):
            if layer is None:
                raise LefError(f"pin {pin} has a {keyword} before any LAYER")
            values = fields[1:]
            if values[:1] == ["MASK"]:
                values = values[2:]
            points = [number(value, f"{keyword} of pin {pin}") for value in values]
            if keyword == "RECT" and len(points) != 4:
                raise LefError(f"a RECT of pin {pin} has {len(points)} numbers")
            if keyword == "POLYGON" and (len(points) < 6 or len(points) % 2):
                raise LefError(f"a POLYGON of pin {pin} has {len(points)} numbers")
            xs, ys = points[0::2], points[1::2]
            shapes.append((layer, min(xs), min(ys), max(xs), max(ys)))


def read_pin(tokens, index, name):
    """One PIN block from the word after its name, and the index after its END."""
    pin = Pin(name)
    while True:
        if index >= len(tokens):
            raise LefError(f"pin {name} has no END")
        keyword = tokens[index]
        if keyword == "END":
            if index + 1 >= len(tokens) or tokens[index + 1] != name:
                raise LefError(f"pin {name} ends with END {' '.join(tokens[index + 1:index + 2])}")
            return pin, index + 2
        if keyword == "PORT":
            shapes, index = read_port(tokens, index + 1, name)
            pin.shapes.extend(shapes)
            continue
        fields, index = statement(tokens, index)
        if keyword == "DIRECTION":
            if len(fields) not in (2, 3) or fields[1] not in DIRECTIONS:
                raise LefError(f"pin {name} has an unknown {' '.join(fields)}")
            pin.direction = fields[1]
        elif keyword == "USE":
            if len(fields) != 2 or fields[1] not in USES:
                raise LefError(f"pin {name} has an unknown {' '.join(fields)}")
            pin.use = fields[1]


def read_lef(text, macro):
    """The named MACRO of a LEF text, with each pin as the text gives it."""
    tokens = words(text)
    starts = [index for index in range(len(tokens) - 1) if tokens[index] == "MACRO" and tokens[index + 1] == macro]
    if len(starts) != 1:
        raise LefError(f"the LEF holds {len(starts)} macros named {macro}")
    index = starts[0] + 2
    size = None
    pins = {}
    while True:
        if index >= len(tokens):
            raise LefError(f"macro {macro} has no END")
        keyword = tokens[index]
        if keyword == "END":
            if index + 1 >= len(tokens) or tokens[index + 1] != macro:
                raise LefError(f"macro {macro} ends with END {' '.join(tokens[index + 1:index + 2])}")
            break
        if keyword == "PIN":
            if index + 1 >= len(tokens):
                raise LefError("a PIN has no name")
            pin, index = read_pin(tokens, index + 2, tokens[index + 1])
            if pin.name in pins:
                raise LefError(f"pin {pin.name} appears twice")
            pins[pin.name] = pin
        elif keyword == "OBS":
            index += 1
            while index < len(tokens) and tokens[index] != "END":
                _, index = statement(tokens, index)
            index += 1
        else:
            fields, index = statement(tokens, index)
            if keyword == "SIZE":
                if len(fields) != 4 or fields[2] != "BY":
                    raise LefError(f"macro {macro} has a garbled {' '.join(fields)}")
                size = (number(fields[1], "SIZE"), number(fields[3], "SIZE"))
    if size is None:
        raise LefError(f"macro {macro} has no SIZE")
    if not pins:
        raise LefError(f"macro {macro} has no pin")
    return Macro(macro, size[0], size[1], pins)


def read_report(text, macro):
    """The macro as OpenDB read it, from the lines that the OpenROAD script prints."""
    lines = [line[len(PREFIX):].split() for line in text.splitlines() if line.startswith(PREFIX)]
    if not lines or lines[-1] != ["end"]:
        raise LefError("the OpenROAD report stops before its end line")
    found = None
    pin = None
    for fields in lines[:-1]:
        kind = fields[0]
        if kind == "macro" and len(fields) == 4 and found is None:
            if fields[1] != macro:
                raise LefError(f"OpenDB read macro {fields[1]}, not {macro}")
            found = Macro(macro, number(fields[2], "macro width"), number(fields[3], "macro height"), {})
        elif kind == "pin" and len(fields) == 4 and found is not None:
            if fields[1] in found.pins:
                raise LefError(f"OpenDB reports pin {fields[1]} twice")
            pin = found.pins[fields[1]] = Pin(fields[1], fields[2], fields[3])
        elif kind == "shape" and len(fields) == 6 and pin is not None:
            pin.shapes.append((fields[1], *(number(value, f"shape of pin {pin.name}") for value in fields[2:])))
        else:
            raise LefError(f"unexpected OpenROAD report line: {' '.join(fields)}")
    if found is None:
        raise LefError(f"OpenDB reported no macro {macro}")
    if not found.pins:
        raise LefError(f"OpenDB reported no pin of {macro}")
    return found


def shape_keys(pin):
    """The pin's shapes rounded to the nanometre, in order, for comparing two readings."""
    return sorted((layer, *(round(value, 3) for value in box)) for layer, *box in pin.shapes)


def straps(macro, pin):
    """The pin's shapes on a grid layer that span the macro's width or height."""
    spanning = []
    for layer, x0, y0, x1, y1 in pin.shapes:
        across = x0 <= TOLERANCE_UM and x1 >= macro.width - TOLERANCE_UM
        up = y0 <= TOLERANCE_UM and y1 >= macro.height - TOLERANCE_UM
        if layer in STRAP_LAYERS and (across or up):
            spanning.append((layer, x0, y0, x1, y1))
    return spanning


def supplies(text_macro, read_macro, power=(), ground=()):
    """Pins that either reading takes for a supply, or that are named as one."""
    named = set(power) | set(ground)
    found = []
    for name, pin in read_macro.pins.items():
        written = text_macro.pins.get(name, pin)
        if name in named or pin.use in SUPPLY_USES or written.use in SUPPLY_USES:
            found.append(name)
    return found


def problems(text_macro, read_macro, power=(), ground=()):
    """Every way in which the pins fall short, as sentences, and none for a good LEF."""
    found = []

    # Read direction and use from the text, because OpenDB fills in INPUT and SIGNAL where the LEF says nothing
    for name, pin in text_macro.pins.items():
        if pin.direction is None:
            found.append(f"pin {name} has no DIRECTION")
        if pin.use is None:
            found.append(f"pin {name} has no USE")

    # Compare the text with OpenDB
    for name in sorted(set(text_macro.pins) - set(read_macro.pins)):
        found.append(f"pin {name} is in the LEF but OpenDB did not read it")
    for name in sorted(set(read_macro.pins) - set(text_macro.pins)):
        found.append(f"OpenDB reads a pin {name} that the LEF text does not hold")
    for name in sorted(set(text_macro.pins) & set(read_macro.pins)):
        written, read = text_macro.pins[name], read_macro.pins[name]
        if written.direction is not None and written.direction != read.direction:
            found.append(f"pin {name} is {written.direction} in the LEF but {read.direction} in OpenDB")
        if written.use is not None and written.use != read.use:
            found.append(f"pin {name} is {written.use} in the LEF but {read.use} in OpenDB")
        if shape_keys(written) != shape_keys(read):
            found.append(f"OpenDB reads the shapes of pin {name} otherwise than the LEF ({len(read.shapes)} of {len(written.shapes)})")

    # Check the named supplies and give every supply a strap
    for names, use in ((power, "POWER"), (ground, "GROUND")):
        for name in names:
            pin = read_macro.pins.get(name)
            if pin is None:
                found.append(f"supply {name} is not a pin")
            elif text_macro.pins.get(name, pin).use != use:
                found.append(f"supply {name} is not USE {use}")
    for name in supplies(text_macro, read_macro, power, ground):
        if not straps(read_macro, read_macro.pins[name]):
            found.append(f"supply {name} has no strap on {' or '.join(STRAP_LAYERS)} across the macro")
    return found


def run_openroad(lef, tech_lef, macro, log):
    """OpenROAD's report of the macro, which fails on a missing tool, an error or a time-out."""
    environment = dict(os.environ, TECH_LEF=str(tech_lef), MACRO_LEF=str(lef), MACRO=macro)
    command = ["openroad", "-no_init", "-exit", str(SCRIPT)]
    try:
        result = subprocess.run(command, env=environment, capture_output=True, text=True, timeout=TIME_LIMIT_S)
    except FileNotFoundError:
        raise LefError("openroad is not installed") from None
    except subprocess.TimeoutExpired:
        raise LefError(f"openroad took more than {TIME_LIMIT_S} s") from None
    output = result.stdout + result.stderr
    if log is not None:
        pathlib.Path(log).parent.mkdir(parents=True, exist_ok=True)
        pathlib.Path(log).write_text(output)
    if result.returncode != 0:
        tail = "\n".join(output.splitlines()[-10:])
        raise LefError(f"openroad failed with status {result.returncode}:\n{tail}")
    return output


def check(lef, tech_lef, macro="keastep", power=(), ground=(), log=None):
    """The macro as written and as read, and its problems."""
    for path in (lef, tech_lef):
        if not pathlib.Path(path).is_file():
            raise LefError(f"no file {path}")
    progress(f"reading {lef} in OpenROAD with {tech_lef}")
    read_macro = read_report(run_openroad(lef, tech_lef, macro, log), macro)
    text_macro = read_lef(pathlib.Path(lef).read_text(), macro)
    return text_macro, read_macro, problems(text_macro, read_macro, power, ground)


def report(text_macro, read_macro, power=(), ground=()):
    """The pin table and the strap table, as printed."""
    lines = [f"{read_macro.name}: {read_macro.width:.3f} by {read_macro.height:.3f} um, {len(read_macro.pins)} pins", ""]
    lines.append(f"{'pin':<8} {'layer':<10} {'direction':<10} use")
    for name, pin in read_macro.pins.items():
        layers = ",".join(sorted({shape[0] for shape in pin.shapes})) or "none"
        lines.append(f"{name:<8} {layers:<10} {pin.direction:<10} {pin.use}")
    lines += ["", f"{'strap':<8} {'layer':<6} {'x (um)':<20} y (um)"]
    for name in supplies(text_macro, read_macro, power, ground):
        found = straps(read_macro, read_macro.pins[name])
        for layer, x0, y0, x1, y1 in found:
            lines.append(f"{name:<8} {layer:<6} {f'{x0:.3f} to {x1:.3f}':<20} {y0:.3f} to {y1:.3f}")
        if not found:
            lines.append(f"{name:<8} none")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check that every pin of a macro's LEF has a direction and a use, and every supply a strap.")
    parser.add_argument("lef")
    parser.add_argument("--macro", default="keastep")
    parser.add_argument("--tech-lef", help="default: the sky130_fd_sc_hd technology LEF under $PDK_ROOT")
    parser.add_argument("--power", default="", help="pins that must be USE POWER, separated by commas")
    parser.add_argument("--ground", default="", help="pins that must be USE GROUND, separated by commas")
    parser.add_argument("--log", help="file for OpenROAD's output")
    arguments = parser.parse_args(argv)

    tech_lef = arguments.tech_lef
    if tech_lef is None:
        if not os.environ.get("PDK_ROOT"):
            print("lef-pins: FAIL: PDK_ROOT is not set and no --tech-lef was given")
            return 1
        tech_lef = pathlib.Path(os.environ["PDK_ROOT"]) / TECH_LEF
    power = [name for name in arguments.power.split(",") if name]
    ground = [name for name in arguments.ground.split(",") if name]

    try:
        text_macro, read_macro, found = check(arguments.lef, tech_lef, arguments.macro, power, ground, arguments.log)
    except LefError as error:
        print(f"lef-pins: FAIL: {error}")
        return 1
    print(report(text_macro, read_macro, power, ground))
    print()
    for problem in found:
        print(f"lef-pins: FAIL: {problem}")
    if found:
        return 1
    print(f"lef-pins: every pin of {arguments.macro} has a direction and a use, and every supply a strap")
    return 0


if __name__ == "__main__":
    sys.exit(main())
