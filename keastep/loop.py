"""Keastep loop bench on the probed netlist."""

import concurrent.futures
import math
import pathlib

from keastep import decks, probe
from keastep.waveform import MeasurementError

ROOT = pathlib.Path(__file__).resolve().parent.parent
LOOP = ROOT / "bench" / "loop.sp"
OTA_AC = ROOT / "bench" / "ota_ac.sp"
PROBED = "keastep_probed.sp"
MOST_DIFFERENCE_DB = 1.0
FIGURES = ("hold_out_v", "reset_out_v", "pm_hold_deg", "pm_reset_deg", "fc_hold_mhz", "fc_reset_mhz",
           "beta_hold", "hold_lf_gain_db", "reset_lf_gain_db",
           "pm_hold_output_deg", "pm_reset_output_deg", "fc_hold_output_mhz", "fc_reset_output_mhz",
           "hold_output_lf_gain_db", "reset_output_lf_gain_db")

# Loops checked against A times beta: name, whether beta is the hold loop's, and the break
CHECKS = (("hold", True, "the input pair"), ("reset", False, "the input pair"),
          ("hold_output", True, "the OTA output"), ("reset_output", False, "the OTA output"))


def write_deck(folder, title=None):
    """Write the probed netlist and the loop deck into one folder, and return the deck."""
    folder = pathlib.Path(folder)
    probe.write(decks.environment("SIGNOFF_NETLIST"), folder / PROBED)
    return decks.write(folder, "loop", LOOP, title)


def probe_check(name, loop_gain_db, ota_gain_db, beta):
    """Loop gain that the OTA's gain and the feedback factor predict, and the loop's difference from it."""
    if not 0 < beta <= 1:
        raise MeasurementError(f"the {name.replace('_', ' ')} feedback factor {beta:g} is not between 0 and 1")
    expected = ota_gain_db + 20 * math.log10(beta)
    difference = loop_gain_db - expected
    if not math.isfinite(difference):
        raise MeasurementError(f"the {name.replace('_', ' ')} loop gain or the OTA gain is not finite")
    return expected, difference


def verify(name, difference, where="the input pair"):
    if not abs(difference) <= MOST_DIFFERENCE_DB:
        raise MeasurementError(f"the {name.replace('_', ' ')} loop gain at low frequency is {difference:+.2f} dB from A times beta, "
                               f"so the probe does not break the whole loop at {where}")


def main():
    folder = pathlib.Path(decks.environment("SIGNOFF_DIR"))

    # Write the probed netlist, the loop deck and the OTA's gain deck
    probed = probe.write(decks.environment("SIGNOFF_NETLIST"), folder / PROBED)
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
    checks = {}
    for name, held, where in CHECKS:
        checks[name] = probe_check(name, figures[f"{name}_lf_gain_db"], ota_gain, beta_lf if held else 1.0) + (where,)

    print(f"probe_gates = {probed.gates}")
    print(f"probe_width_um = {probed.gate_width:g}")
    print(f"probe_output_fingers = {probed.output_fingers}")
    for (_, gate), (_, width) in sorted(probed.outputs.items()):
        print(f"probe_output_{gate}_um = {width:g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"ota_gain_db = {ota_gain:.6g}")
    print(f"beta_lf = {beta_lf:.6g}")
    print(f"hold_a_beta_db = {checks['hold'][0]:.6g}")
    print(f"reset_a_beta_db = {checks['reset'][0]:.6g}")
    for name, (_, difference, _) in checks.items():
        print(f"{name}_probe_difference_db = {difference:.4f}")
    for name, (_, difference, where) in checks.items():
        verify(name, difference, where)


if __name__ == "__main__":
    decks.command(main)
