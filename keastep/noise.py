"""Keastep noise bench on the probed netlist."""

import pathlib
import subprocess
import sys

from keastep import decks, probe
from keastep.waveform import MeasurementError

ROOT = pathlib.Path(__file__).resolve().parent.parent
NOISE = ROOT / "bench" / "noise.sp"
PROBED = "keastep_probed.sp"
FIGURES = ("sampling_uv", "hold_uv", "reset_uv", "noise_uv")


def main():
    folder = pathlib.Path(decks.environment("SIGNOFF_DIR"))

    # Write the probed netlist and the deck, and run it
    probe.write(decks.environment("SIGNOFF_NETLIST"), folder / PROBED)
    deck = decks.write(folder, "noise", NOISE)
    decks.progress("noise", f"running {deck.name} in {folder}")
    output = decks.run(deck)

    # Print the estimate and its terms
    for name in FIGURES:
        print(f"{name} = {decks.echoed(output, name):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, OSError, subprocess.SubprocessError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
