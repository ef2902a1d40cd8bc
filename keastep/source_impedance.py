"""Held error against the input's source impedance."""

import argparse
import pathlib
import re
import sys

from keastep import decks
from keastep.coupling import spice_number
from keastep.waveform import MeasurementError

FIGURE = "error_mv"


def held_error(folder):
    """Worst held error of one function run, from its measurement's log, in mV."""
    log = pathlib.Path(folder) / "post.log"
    if not log.is_file():
        raise MeasurementError(f"{log} is missing; the function bench did not run there")
    text = log.read_text()
    if re.search(r"^error:", text, re.M):
        raise MeasurementError(f"the function run in {folder} failed; see {log}")
    value = decks.printed(text, FIGURE, str(log), once=True)
    if value < 0:
        raise MeasurementError(f"{log}: {FIGURE} is {value}")
    return value


def sweep(folder, corners, sources):
    """Worst held error by corner and source, read from a signoff sim of the function bench."""
    errors = {}
    for corner in corners:
        for source in sources:
            errors[corner, source] = held_error(pathlib.Path(folder) / "spec" / "function" / f"{corner}_rsource_{source}")
    return errors


def table(errors, corners, sources):
    width = max(len(corner) for corner in corners + ["worst"])
    lines = [f"{'Corner':<{width}}  " + "  ".join(f"{source + ' (mV)':>10}" for source in sources)]
    for corner in corners:
        lines.append(f"{corner:<{width}}  " + "  ".join(f"{errors[corner, source]:10.3f}" for source in sources))
    lines.append(f"{'worst':<{width}}  " + "  ".join(f"{max(errors[corner, source] for corner in corners):10.3f}" for source in sources))
    return "\n".join(lines)


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m keastep.source_impedance")
    parser.add_argument("folder")
    parser.add_argument("--corners", required=True)
    parser.add_argument("--sources", required=True)
    options = parser.parse_args(arguments)
    corners = options.corners.split(",")
    sources = options.sources.split(",")
    for source in sources:
        try:
            spice_number(source)
        except ValueError:
            raise MeasurementError(f"{source} is not a resistance") from None
    print(f"source impedance: worst held error of the function bench in {options.folder}")
    print(table(sweep(options.folder, corners, sources), corners, sources))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
