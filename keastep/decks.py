"""Decks that a command bench writes and runs itself."""

import math
import os
import pathlib
import re
import subprocess
import sys

from keastep.waveform import MeasurementError

ROOT = pathlib.Path(__file__).resolve().parent.parent
TIMEOUT_S = 1200
FAILURE = re.compile(r"^\s*(error|fatal)\b|unable to open|could not find|no such vector|timestep too small|"
                     r"simulation\(s\) aborted|failed!|^\s*undefined|too (few|many) parameters|unknown subckt|"
                     r"mismatched xspice", re.I | re.M)


def progress(bench, text):
    print(f"{bench}: {text}", file=sys.stderr, flush=True)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"${name} is not set; run this through signoff")
    return value


def write(folder, name, source, title=None):
    """Write a bench deck into folder as NAME.sp, with the corner's header and the simulated netlist.

    The deck's own title line is kept unless another is given, and its
    .include lines stay relative to the run folder.
    """
    source = pathlib.Path(source)
    if not source.is_file():
        raise MeasurementError(f"{source} is missing")
    lines = source.read_text().splitlines()
    if not lines or lines[0].startswith("."):
        raise MeasurementError(f"{source} has no title line")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    text = [title or lines[0], f".include {environment('SIGNOFF_HEADER')}", f".include {environment('SIGNOFF_NETLIST')}",
            *(run_parameter(line) for line in lines[1:])]
    deck.write_text("\n".join(text) + "\n")
    return deck


def run_parameter(line):
    """A deck's .param default, replaced by the run's own value where signoff sets one.

    The header sets the run's parameters before the deck, and a later .param
    in the deck would win over them.
    """
    match = re.match(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", line, re.I)
    if not match:
        return line
    value = os.environ.get(f"SIGNOFF_{match.group(1).upper()}")
    return line if value is None else f".param {match.group(1)}={value}"


def failed(output):
    """The first line of an ngspice log that makes its results worthless, or None."""
    match = FAILURE.search(output)
    if not match:
        return None
    start = output.rfind("\n", 0, match.start()) + 1
    end = output.find("\n", match.end())
    return output[start:end if end >= 0 else None].strip()


def run(deck, timeout=TIMEOUT_S):
    """Run a deck in its own folder, keep its log beside it, and return the log's text."""
    deck = pathlib.Path(deck)
    log = deck.with_suffix(".log")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"ngspice ran past {timeout} s on {deck}") from None
    output = result.stdout + result.stderr
    log.write_text(output)
    reason = failed(output)
    if result.returncode != 0 or reason:
        raise MeasurementError(f"ngspice failed on {deck.name} (exit {result.returncode}): {reason or 'no message'}; see {log}")
    return output


def printed(output, name, where, once=False):
    """The last finite value printed as 'name = number', or the only one if once is set."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", output, re.M)
    if not found:
        raise MeasurementError(f"{where} printed no {name}")
    if once and len(found) != 1:
        raise MeasurementError(f"{where} printed {name} {len(found)} times")
    try:
        value = float(found[-1])
    except ValueError:
        raise MeasurementError(f"{where}: {name} = {found[-1]} is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{where}: {name} is not finite")
    return value


def echoed(output, name):
    """The last value that a deck printed as 'name = number'."""
    return printed(output, name, "the deck")


def command(main):
    """Run a command bench's main, and end with an error line and status 1 if it fails."""
    try:
        main()
    except (MeasurementError, OSError, subprocess.SubprocessError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
