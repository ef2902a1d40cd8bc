"""Held-sample error over a burst, from the function bench's waveform."""

import os

from keastep.stress import NETS, oxide_figures
from keastep.waveform import MeasurementError, load, logic_level, pulses, run_figures

SAMPLES = 8
BEFORE_FALL = 1e-9
STEADY = 10e-9
STEADY_TOLERANCE = 1e-4


def held_errors(waveform, level, samples=SAMPLES):
    """Held output minus sampled input for every sample that ready flags."""
    holds = pulses(waveform, "phi2", level)
    strobes = pulses(waveform, "ready", level)
    sampling_ends = waveform.crossings("phi1", level, -1)
    errors = []
    for strobe_rise, _ in strobes:
        window = next((hold for hold in holds if hold[0] <= strobe_rise <= hold[1]), None)
        if window is None:
            raise MeasurementError(f"ready rises at {strobe_rise * 1e9:.1f} ns outside every hold phase")
        sampled = [when for when in sampling_ends if when < window[0]]
        if not sampled:
            raise MeasurementError(f"no sampling phase ends before the hold at {window[0] * 1e9:.1f} ns")
        source = waveform.value_at("vsource", sampled[-1])

        # Check that vin stood still as the sample was taken
        # The input steps are placed for one BIAS_CYCLES, so another value can move them into phi1.
        earlier = waveform.value_at("vsource", sampled[-1] - STEADY)
        if abs(source - earlier) > STEADY_TOLERANCE:
            raise MeasurementError(f"vin moves while the sample that ends at {sampled[-1] * 1e9:.1f} ns is taken")
        held = waveform.value_at("out", window[1] - BEFORE_FALL)
        errors.append((source, held - source))
    if len(errors) < samples:
        raise MeasurementError(f"ready flags {len(errors)} samples, the burst has {samples}")
    return errors[:samples]


def measure(folder):
    waveform = load(os.path.join(folder, "function.dat"), ("vsource", "out", "phi1", "phi2", "ready") + NETS)
    errors = held_errors(waveform, logic_level())
    figures = {"error_mv": max(abs(error) for _, error in errors) * 1e3, **oxide_figures(waveform)}
    for number, (source, error) in enumerate(errors, start=1):
        figures[f"sample{number}_vin_v"] = source
        figures[f"sample{number}_error_mv"] = error * 1e3
    return figures


if __name__ == "__main__":
    run_figures(measure)
