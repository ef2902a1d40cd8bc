"""Held error against the source impedance of vin or vcm."""

import argparse
import math
import pathlib
import re
import sys

from keastep import decks
from keastep.coupling import spice_number
from keastep.waveform import MeasurementError

# Figures of the function bench that a sweep can tabulate, with their units
UNITS = {"error_mv": "mV", "vcm_charge_pc": "pC"}


def figure(folder, name="error_mv"):
    """Magnitude of one figure of one function run, from its measurement's log."""
    log = pathlib.Path(folder) / "post.log"
    if not log.is_file():
        raise MeasurementError(f"{log} is missing; the function bench did not run there")
    text = log.read_text()
    if re.search(r"^error:", text, re.M):
        raise MeasurementError(f"the function run in {folder} failed; see {log}")
    value = decks.printed(text, name, str(log), once=True)
    if value < 0:
        raise MeasurementError(f"{log}: {name} is {value}")
    return value


def run_folder(folder, corner, parameter, source):
    """The run of one corner with the parameter at one source impedance.

    signoff names a run CORNER_NAME_VALUE, with one NAME_VALUE for every
    parameter of --at in order of name, so runs that also set other
    parameters (gain2, say) are found too, as long as only one matches.
    """
    runs = pathlib.Path(folder) / "spec" / "function"
    wanted = spice_number(source)
    found = []
    for path in sorted(runs.glob(f"{corner}_*")):
        fields = path.name[len(corner) + 1:].split("_")
        settings = dict(zip(fields[::2], fields[1::2])) if len(fields) % 2 == 0 else {}
        try:
            value = spice_number(settings.get(parameter, ""))
        except ValueError:
            continue
        if math.isclose(value, wanted, rel_tol=1e-9):
            found.append(path)
    if len(found) != 1:
        names = ", ".join(path.name for path in found) or f"no {corner}_{parameter}_{source}"
        raise MeasurementError(f"{runs} holds {len(found)} runs of {corner} with {parameter} = {source} ({names})")
    return found[0]


def sweep(folder, corners, sources, parameter="rsource", name="error_mv"):
    """One figure by corner and source, read from a signoff sim of the function bench."""
    return {(corner, source): figure(run_folder(folder, corner, parameter, source), name)
            for corner in corners for source in sources}


def table(values, corners, sources, unit="mV"):
    width = max(len(corner) for corner in corners + ["worst"])
    lines = [f"{'Corner':<{width}}  " + "  ".join(f"{f'{source} ({unit})':>10}" for source in sources)]
    for corner in corners:
        lines.append(f"{corner:<{width}}  " + "  ".join(f"{values[corner, source]:10.3f}" for source in sources))
    lines.append(f"{'worst':<{width}}  " + "  ".join(f"{max(values[corner, source] for corner in corners):10.3f}" for source in sources))
    return "\n".join(lines)


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m keastep.source_impedance")
    parser.add_argument("folder")
    parser.add_argument("--corners", required=True)
    parser.add_argument("--sources", required=True)
    parser.add_argument("--parameter", default="rsource", help="the swept source resistance, rsource (vin) or rvcm (vcm)")
    parser.add_argument("--figures", default="error_mv", help=f"figures to tabulate, from {', '.join(UNITS)}")
    options = parser.parse_args(arguments)
    corners = options.corners.split(",")
    sources = options.sources.split(",")
    names = options.figures.split(",")
    for source in sources:
        try:
            spice_number(source)
        except ValueError:
            raise MeasurementError(f"{source} is not a resistance") from None
    for name in names:
        if name not in UNITS:
            raise MeasurementError(f"{name} is not a figure of the sweep; it takes {', '.join(UNITS)}")

    # Print one table a figure, and where the largest of each lies
    for name in names:
        values = sweep(options.folder, corners, sources, options.parameter, name)
        print(f"source impedance: {name} of the function bench with {options.parameter} swept, in {options.folder}")
        print(table(values, corners, sources, UNITS[name]))
        corner, source = max(values, key=values.get)
        print(f"largest {name} = {values[corner, source]:.4g} at {corner}, {options.parameter} = {source}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
