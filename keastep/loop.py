"""Keastep loop bench on the probed netlist."""

import concurrent.futures
import math
import pathlib
import subprocess
import sys

from keastep import decks, probe
from keastep.waveform import MeasurementError

ROOT = pathlib.Path(__file__).resolve().parent.parent
LOOP = ROOT / "bench" / "loop.sp"
OTA_AC = ROOT / "bench" / "ota_ac.sp"
PROBED = "keastep_probed.sp"
MOST_DIFFERENCE_DB = 1.0
FIGURES = ("hold_out_v", "reset_out_v", "pm_hold_deg", "pm_reset_deg", "fc_hold_mhz", "fc_reset_mhz",
           "beta_hold", "hold_lf_gain_db", "reset_lf_gain_db")


def write_deck(folder, title=None):
    """Write the probed netlist and the loop deck into one folder, and return the deck."""
    folder = pathlib.Path(folder)
    probe.write(decks.environment("SIGNOFF_NETLIST"), folder / PROBED)
    return decks.write(folder, "loop", LOOP, title)


def probe_check(name, loop_gain_db, ota_gain_db, beta):
    """Loop gain that the OTA's gain and the feedback factor predict, and the loop's difference from it."""
    if not 0 < beta <= 1:
        raise MeasurementError(f"the {name} feedback factor {beta:g} is not between 0 and 1")
    expected = ota_gain_db + 20 * math.log10(beta)
    difference = loop_gain_db - expected
    if not math.isfinite(difference):
        raise MeasurementError(f"the {name} loop gain or the OTA gain is not finite")
    return expected, difference


def verify(name, difference):
    if not abs(difference) <= MOST_DIFFERENCE_DB:
        raise MeasurementError(f"the {name} loop gain at low frequency is {difference:+.2f} dB from A times beta, "
                               f"so the probe does not break the whole loop at the input pair")


def main():
    folder = pathlib.Path(decks.environment("SIGNOFF_DIR"))

    # Write the probed netlist, the loop deck and the OTA's gain deck
    count, width = probe.write(decks.environment("SIGNOFF_NETLIST"), folder / PROBED)
    loop_deck = decks.write(folder, "loop", LOOP)
    gain_deck = decks.write(folder / "ota_ac", "ota_ac", OTA_AC)

    # Run both decks at once
    decks.progress("loop", f"running {loop_deck.name} and {gain_deck.name} in {folder}")
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        loop_run = pool.submit(decks.run, loop_deck)
        gain_run = pool.submit(decks.run, gain_deck)
        loop_output, gain_output = loop_run.result(), gain_run.result()

    # Compare the low-frequency loop gains with A times beta
    figures = {name: decks.echoed(loop_output, name) for name in FIGURES}
    ota_gain = decks.echoed(gain_output, "gain_mid_db")
    beta_lf = decks.echoed(loop_output, "beta_lf")
    hold_expected, hold_difference = probe_check("hold", figures["hold_lf_gain_db"], ota_gain, beta_lf)
    reset_expected, reset_difference = probe_check("reset", figures["reset_lf_gain_db"], ota_gain, 1.0)

    print(f"probe_gates = {count}")
    print(f"probe_width_um = {width:g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"ota_gain_db = {ota_gain:.6g}")
    print(f"beta_lf = {beta_lf:.6g}")
    print(f"hold_a_beta_db = {hold_expected:.6g}")
    print(f"reset_a_beta_db = {reset_expected:.6g}")
    print(f"hold_probe_difference_db = {hold_difference:.4f}")
    print(f"reset_probe_difference_db = {reset_difference:.4f}")
    verify("hold", hold_difference)
    verify("reset", reset_difference)


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, OSError, subprocess.SubprocessError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
