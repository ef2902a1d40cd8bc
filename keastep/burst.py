"""Wake, held error and settling from one burst of the burst bench, in either gain."""

import os

from keastep.capture import captures
from keastep.function import VCM_COLUMNS, held_errors, vcm_charges, vcm_resistance
from keastep.stress import NETS, oxide_figures
from keastep.wake import flagged_samples, wake_time, enable_edge
from keastep.waveform import MeasurementError, last_exit, load, logic_level, run_figures

SAMPLES = 7
# Samples 2 to 4 sit at the starting level, like the first, which the wake is read against
FINAL_SAMPLES = (1, 2, 3)
# Sample 6 returns to the starting level after a full-scale hold, sample 4 after one at the same level
MEMORY_SAMPLES = (5, 3)
SETTLE_FRACTION = 1e-3
LEAST_STEP = 0.2
LEAST_LAST_HOLD = 150e-9
BEFORE_FALL = 1e-9
COLUMNS = ("vsource", "out", "clk", "en", "bias_en", "phi1", "phi1e", "phi2", "ready")


def mode_gain(value):
    """Held gain of the run from its gain2 parameter, which is 0 unless the run sets it."""
    if value is None:
        return 1
    try:
        number = float(value)
    except ValueError:
        raise MeasurementError(f"gain2 = {value!r} is not a number") from None
    if number not in (0.0, 1.0):
        raise MeasurementError(f"gain2 = {value} is neither 0 nor 1")
    return 2 if number else 1


def last_settling(waveform, level, gain, vcm):
    """Settling of the last sample's step, from phi2 rising to the last exit from 0.1 % of it around its final value.

    The bench holds the clock after the last capture edge, so this hold runs
    long enough for out to reach its final value before phi2 opens.
    """
    (rise, fall), capture = captures(waveform, level)[-1]
    if fall - rise < LEAST_LAST_HOLD:
        raise MeasurementError(f"the last hold lasts {(fall - rise) * 1e9:.1f} ns, at least {LEAST_LAST_HOLD * 1e9:.0f} ns is needed")
    start = waveform.value_at("out", rise)
    final = waveform.value_at("out", fall - BEFORE_FALL)
    step = final - start
    if abs(step) < LEAST_STEP * gain / 2:
        raise MeasurementError(f"out steps {step * 1e3:.1f} mV in the last hold, which is not a full-scale step")
    band = SETTLE_FRACTION * abs(step)
    settle = last_exit(waveform, "out", final, band, rise, fall - BEFORE_FALL) - rise
    return settle, waveform.value_at("out", capture) - final, step


def measure(folder):
    waveform = load(os.path.join(folder, "burst.dat"), COLUMNS + tuple(set(NETS + VCM_COLUMNS)))
    level = logic_level()
    gain = mode_gain(os.environ.get("SIGNOFF_GAIN2"))
    edge = enable_edge(waveform, level)
    vcm = waveform.value_at("vcmsource", edge)

    # Score every flagged sample at its capture edge
    errors = held_errors(waveform, level, SAMPLES, gain, vcm)

    # Read the wake against samples 2 to 4
    wake, final = wake_time(waveform, level, final_samples=FINAL_SAMPLES)
    samples = flagged_samples(waveform, level, edge)
    held = [waveform.value_at("out", capture) for _, capture in samples]
    later, earlier = MEMORY_SAMPLES

    settle, capture_error, step = last_settling(waveform, level, gain, vcm)
    charges = vcm_charges(waveform, level)
    figures = {
        "gain": gain,
        "error_mv": max(abs(error) for _, error in errors) * 1e3,
        "wake_ns": wake * 1e9,
        "settle_ns": settle * 1e9,
        "settle_step_mv": step * 1e3,
        "capture_unsettled_mv": capture_error * 1e3,
        "first_sample_mv": (held[0] - final) * 1e3,
        "memory_mv": abs(held[later] - held[earlier]) * 1e3,
        "vcm_charge_pc": max(abs(hold) for hold, _ in charges) * 1e12,
        "rvcm_ohm": vcm_resistance(waveform),
        **oxide_figures(waveform),
    }
    for number, (source, error) in enumerate(errors, start=1):
        figures[f"sample{number}_vin_v"] = source
        figures[f"sample{number}_error_mv"] = error * 1e3
    return figures


if __name__ == "__main__":
    run_figures(measure)
