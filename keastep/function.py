"""Held-sample error over a burst, from the function bench's waveform."""

import os

from keastep.capture import captures
from keastep.stress import NETS, oxide_figures
from keastep.waveform import MeasurementError, Waveform, average, load, logic_level, run_figures

SAMPLES = 8
STEADY = 10e-9
STEADY_TOLERANCE = 1e-4
VCM_COLUMNS = ("vcmsource", "vcm", "rvcm")


def held_errors(waveform, level, samples=SAMPLES, gain=1, vcm=None):
    """Held output at its capture edge minus its ideal value, for every flagged sample.

    The ideal value is vcm + gain*(vin - vcm), which is vin itself in gain 1.
    en drops during the last sample of the burst, so ready must flag exactly
    that many samples, each captured while bias_en is still high.
    """
    if gain != 1 and vcm is None:
        raise MeasurementError(f"a gain of {gain} needs the common mode")
    sampling_ends = waveform.crossings("phi1", level, -1)
    errors = []
    for window, capture in captures(waveform, level):
        sampled = [when for when in sampling_ends if when < window[0]]
        if not sampled:
            raise MeasurementError(f"no sampling phase ends before the hold at {window[0] * 1e9:.1f} ns")
        source = waveform.value_at("vsource", sampled[-1])

        # Check that vin stood still as the sample was taken
        # The input steps are placed for one BIAS_CYCLES, so another value can move them into phi1.
        earlier = waveform.value_at("vsource", sampled[-1] - STEADY)
        if abs(source - earlier) > STEADY_TOLERANCE:
            raise MeasurementError(f"vin moves while the sample that ends at {sampled[-1] * 1e9:.1f} ns is taken")
        if waveform.value_at("bias_en", capture) < level:
            raise MeasurementError(f"bias_en is low at the capture edge at {capture * 1e9:.1f} ns")
        held = waveform.value_at("out", capture)
        ideal = source if gain == 1 else vcm + gain * (source - vcm)
        errors.append((source, held - ideal))
    if len(errors) != samples:
        raise MeasurementError(f"ready flags {len(errors)} samples, the burst has {samples}")
    return errors


def vcm_resistance(waveform):
    """Resistance of the vcm source, from the constant column that the deck writes."""
    values = waveform["rvcm"]
    first = values[0]
    if not first > 0:
        raise MeasurementError(f"the vcm source's resistance reads {first:g} Ohm")
    if any(abs(value - first) > 1e-9 * first for value in values):
        raise MeasurementError(f"the vcm source's resistance moves from {first:g} to {min(values):g} or {max(values):g} Ohm")
    return first


def vcm_charges(waveform, level):
    """Charge (C) from the vcm source into vcm in each flagged sample: in its hold up to the
    capture edge, and from the start of its sampling phase to the end of its hold."""
    resistance = vcm_resistance(waveform)
    current = [(source - node) / resistance for source, node in zip(waveform["vcmsource"], waveform["vcm"])]
    flow = Waveform(waveform.time, {"current": current})
    sampling_starts = waveform.crossings("phi1", level, 1)
    charges = []
    for (rise, fall), capture in captures(waveform, level):
        starts = [when for when in sampling_starts if when < rise]
        if not starts:
            raise MeasurementError(f"no sampling phase starts before the hold at {rise * 1e9:.1f} ns")
        hold = average(flow, "current", rise, capture) * (capture - rise)
        whole = average(flow, "current", starts[-1], fall) * (fall - starts[-1])
        charges.append((hold, whole))
    return charges


def measure(folder):
    waveform = load(os.path.join(folder, "function.dat"),
                    ("vsource", "out", "clk", "bias_en", "phi1", "phi2", "ready") + NETS + VCM_COLUMNS)
    level = logic_level()
    errors = held_errors(waveform, level)
    charges = vcm_charges(waveform, level)
    figures = {"error_mv": max(abs(error) for _, error in errors) * 1e3,
               "vcm_charge_pc": max(abs(hold) for hold, _ in charges) * 1e12,
               "vcm_sample_charge_pc": max(abs(whole) for _, whole in charges) * 1e12,
               "rvcm_ohm": vcm_resistance(waveform),
               **oxide_figures(waveform)}
    for number, ((source, error), (hold, whole)) in enumerate(zip(errors, charges), start=1):
        figures[f"sample{number}_vin_v"] = source
        figures[f"sample{number}_error_mv"] = error * 1e3
        figures[f"sample{number}_vcm_hold_pc"] = hold * 1e12
        figures[f"sample{number}_vcm_sample_pc"] = whole * 1e12
    return figures


if __name__ == "__main__":
    run_figures(measure)
