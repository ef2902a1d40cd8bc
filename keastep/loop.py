"""Keastep loop bench on the probed netlist."""

import concurrent.futures
import math
import pathlib

from keastep import decks, probe
from keastep.waveform import MeasurementError, load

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
LOOPS = tuple(name for name, _, _ in CHECKS)
# Largest phase change between the two points around a crossover
MOST_CROSSOVER_STEP_DEG = 45.0
# Farthest that the low-frequency phase may lie from a whole turn
MOST_LOW_FREQUENCY_PHASE_DEG = 30.0


def write_deck(folder, title=None):
    """Write the probed netlist and the loop deck into one folder, and return the deck.

    The deck's log gains the margins and crossovers that margins() reads from
    its loop.dat, for every runner of the deck.
    """
    folder = pathlib.Path(folder)
    probe.write(decks.environment("SIGNOFF_NETLIST"), folder / PROBED)
    return decks.write(folder, "loop", LOOP, title, reader=margins)


def turns(phase):
    """Phase in degrees less the whole turns that bring it into (-180, 180]."""
    return phase - 360.0 * math.ceil((phase - 180.0) / 360.0)


def checked_margin(name, margin):
    """A margin that a loop can have, in (-180, 180] degrees, or an error."""
    if not -180.0 < margin <= 180.0:
        raise MeasurementError(f"the {name.replace('_', ' ')} loop reads a phase margin of {margin:g} deg, "
                               f"outside -180 to 180 deg, so a whole turn has entered it")
    return margin


def phase_margin(name, frequency, gain_db, phase):
    """Phase margin (deg) and crossover (Hz) at the first falling 0 dB crossing of a loop gain.

    The phase may be wrapped or continuous. It must lie within 30 degrees of
    a whole turn at the lowest frequency, and only the loop gain at the
    crossover counts, reduced by whole turns, so the margin lies in
    (-180, 180] and a loop that lags by more than 180 degrees there reads
    negative.
    """
    label = name.replace("_", " ")
    if not len(frequency) == len(gain_db) == len(phase) >= 2:
        raise MeasurementError(f"the {label} loop gain has {len(gain_db)} gains and {len(phase)} phases "
                               f"over {len(frequency)} frequencies")
    if not all(math.isfinite(value) for value in (*frequency, *gain_db, *phase)):
        raise MeasurementError(f"the {label} loop gain holds a value that is not finite")
    if frequency[0] <= 0 or any(later <= earlier for earlier, later in zip(frequency, frequency[1:])):
        raise MeasurementError(f"the {label} loop gain's frequencies do not rise from above 0 Hz")

    # Check for negative feedback with gain at low frequency
    if gain_db[0] <= 0:
        raise MeasurementError(f"the {label} loop gain is {gain_db[0]:.2f} dB at {frequency[0]:g} Hz, so it has no crossover")
    if abs(turns(phase[0])) > MOST_LOW_FREQUENCY_PHASE_DEG:
        raise MeasurementError(f"the {label} loop gain's phase is {phase[0]:.1f} deg at {frequency[0]:g} Hz, "
                               f"so the loop is not negative feedback there")

    # Find the first falling 0 dB crossing
    index = next((index for index in range(1, len(gain_db)) if gain_db[index - 1] > 0 >= gain_db[index]), None)
    if index is None:
        raise MeasurementError(f"the {label} loop gain never falls through 0 dB up to {frequency[-1]:g} Hz")
    share = gain_db[index - 1] / (gain_db[index - 1] - gain_db[index])
    crossover = frequency[index - 1] + share * (frequency[index] - frequency[index - 1])

    # Interpolate the phase across the crossover
    step = turns(phase[index] - phase[index - 1])
    if abs(step) > MOST_CROSSOVER_STEP_DEG:
        raise MeasurementError(f"the {label} loop gain's phase moves {step:.1f} deg between the points around "
                               f"its crossover at {crossover:g} Hz, too far to read a margin")
    crossing = phase[index - 1] + share * step

    # Reduce the margin by whole turns
    return checked_margin(name, turns(180.0 + crossing)), crossover


def margins(folder):
    """Phase margin and crossover of every loop, from the loop.dat that the deck wrote into folder."""
    columns = [f"{name}_{part}" for name in LOOPS for part in ("db", "phase")]
    data = load(pathlib.Path(folder) / "loop.dat", columns, scale="frequency")
    figures = {}
    for name in LOOPS:
        margin, crossover = phase_margin(name, data.time, data[f"{name}_db"], data[f"{name}_phase"])
        figures[f"pm_{name}_deg"] = margin
        figures[f"fc_{name}_mhz"] = crossover / 1e6
    return figures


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
    loop_deck = decks.write(folder, "loop", LOOP, reader=margins)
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
