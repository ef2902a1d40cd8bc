"""Keastep noise bench on the probed netlist."""

import pathlib

from keastep import decks, probe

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
    decks.command(main)
