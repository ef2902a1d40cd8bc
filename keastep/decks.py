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
PARAMETER = re.compile(r"^\.param\s+(\w+)\s*=", re.I)
FAILURE = re.compile(r"^\s*(error|fatal)\b|unable to open|could not find|no such vector|timestep too small|"
                     r"simulation\(s\) aborted|failed!|^\s*undefined|too (few|many) parameters|unknown subckt|"
                     r"mismatched xspice", re.I | re.M)


# Readers of the files that a deck writes, by deck, whose figures join the deck's log
READERS = {}


def progress(bench, text):
    print(f"{bench}: {text}", file=sys.stderr, flush=True)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"${name} is not set; run this through signoff")
    return value


def write(folder, name, source, title=None, reader=None):
    """Write a bench deck into folder as NAME.sp, with the corner's header and the simulated netlist.

    The deck's own title line is kept unless another is given, and its
    .include lines stay relative to the run folder. A reader, given the run
    folder, returns figures that run() adds to the deck's log.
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
    header = environment("SIGNOFF_HEADER")

    # Comment out the deck's defaults of the parameters that the run sets
    # ngspice keeps the last .param of a name, and the header comes first.
    given = header_parameters(header)
    body = [f"* {line} (set by the run)" if parameter(line) in given else line for line in lines[1:]]

    text = [title or lines[0], f".include {header}", f".include {environment('SIGNOFF_NETLIST')}", *body]
    deck.write_text("\n".join(text) + "\n")
    if reader is not None:
        READERS[deck.resolve()] = reader
    return deck


def parameter(line):
    """The name that a .param line sets, in lower case, or None."""
    match = PARAMETER.match(line.strip())
    return match.group(1).lower() if match else None


def header_parameters(header):
    """Names of the parameters that a run's header sets, or none if it is not there yet."""
    path = pathlib.Path(header)
    if not path.is_file():
        return set()
    return {name for name in map(parameter, path.read_text().splitlines()) if name}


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

    # Add the figures read from the files that the deck wrote
    reader = READERS.get(deck.resolve())
    if reader is not None:
        output += "".join(f"{name} = {value:.6g}\n" for name, value in reader(deck.parent).items())
        log.write_text(output)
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
