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
    """Magnitude of one figure of one run of the function or burst bench, from its measurement's log."""
    log = pathlib.Path(folder) / "post.log"
    if not log.is_file():
        raise MeasurementError(f"{log} is missing; the bench did not run there")
    text = log.read_text()
    if re.search(r"^error:", text, re.M):
        raise MeasurementError(f"the function run in {folder} failed; see {log}")
    value = decks.printed(text, name, str(log), once=True)
    if value < 0:
        raise MeasurementError(f"{log}: {name} is {value}")
    return value


def settings_of(path, corner):
    """The parameters of a run folder named CORNER_NAME_VALUE_NAME_VALUE."""
    fields = path.name[len(corner) + 1:].split("_")
    return dict(zip(fields[::2], fields[1::2])) if len(fields) % 2 == 0 else {}


def run_folders(folder, corner, parameter, source, bench="function", over=()):
    """The runs of one corner with the parameter at one source impedance.

    signoff names a run CORNER_NAME_VALUE, with one NAME_VALUE for every
    parameter of --at in order of name, so runs that also set other
    parameters (gain2, say) are found too. Several runs may match only where
    they differ in the parameters named in over (the burst bench's two vin
    starts, say), and the sweep then takes the worst of them.
    """
    runs = pathlib.Path(folder) / "spec" / bench
    wanted = spice_number(source)
    found = []
    for path in sorted(runs.glob(f"{corner}_*")):
        try:
            value = spice_number(settings_of(path, corner).get(parameter, ""))
        except ValueError:
            continue
        if math.isclose(value, wanted, rel_tol=1e-9):
            found.append(path)
    fixed = {tuple(sorted((name, value) for name, value in settings_of(path, corner).items() if name not in over)) for path in found}
    if not found or len(fixed) != 1:
        names = ", ".join(path.name for path in found) or f"no {corner}_{parameter}_{source}"
        raise MeasurementError(f"{runs} holds {len(found)} runs of {corner} with {parameter} = {source} ({names})")
    return found


def run_folder(folder, corner, parameter, source, bench="function"):
    """The one run of one corner with the parameter at one source impedance."""
    found = run_folders(folder, corner, parameter, source, bench)
    if len(found) != 1:
        raise MeasurementError(f"{len(found)} runs of {corner} with {parameter} = {source}")
    return found[0]


def sweep(folder, corners, sources, parameter="rsource", name="error_mv", bench="function", over=()):
    """One figure by corner and source, the worst of the runs that differ only in over, from a signoff sim."""
    return {(corner, source): max(figure(path, name) for path in run_folders(folder, corner, parameter, source, bench, over))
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
    parser.add_argument("--bench", default="function", help="the bench swept, function or burst")
    parser.add_argument("--over", default="", help="parameters whose runs the sweep takes the worst of, such as vin")
    options = parser.parse_args(arguments)
    corners = options.corners.split(",")
    sources = options.sources.split(",")
    names = options.figures.split(",")
    over = tuple(name for name in options.over.split(",") if name)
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
        values = sweep(options.folder, corners, sources, options.parameter, name, options.bench, over)
        print(f"source impedance: {name} of the {options.bench} bench with {options.parameter} swept, in {options.folder}")
        print(table(values, corners, sources, UNITS[name]))
        corner, source = max(values, key=values.get)
        print(f"largest {name} = {values[corner, source]:.4g} at {corner}, {options.parameter} = {source}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
