"""Hold-phase settling time from the settle bench's waveform."""

import os

from keastep.waveform import MeasurementError, last_exit, load, logic_level, pulses, run_figures

BAND = 0.5e-3
STEP = 0.5
STEP_TOLERANCE = 0.1
LEVELS = (0.65, 1.15)
START_TOLERANCE = 0.1
FINAL_TOLERANCE = 0.02
LEAST_HOLD = 200e-9
BEFORE_FALL = 1e-9


def settling_times(waveform, level):
    """Settling time of each hold window, with its start and final output."""
    windows = pulses(waveform, "phi2", level)
    if len(windows) < 2:
        raise MeasurementError(f"{len(windows)} complete hold windows, two are needed (one each way)")
    results = []
    for rise, fall in windows:
        if fall - rise < LEAST_HOLD:
            raise MeasurementError(f"a hold window of {(fall - rise) * 1e9:.1f} ns, at least {LEAST_HOLD * 1e9:.0f} ns is needed")
        start = waveform.value_at("out", rise)
        final = waveform.value_at("out", fall - BEFORE_FALL)
        step = final - start

        # Check that the output made the full step between the swing ends
        # The start allows for the kick of the sampling switch opening just before.
        if abs(abs(step) - STEP) > STEP_TOLERANCE:
            raise MeasurementError(f"out stepped {step * 1e3:.1f} mV, not {STEP * 1e3:.0f} mV")
        for value, tolerance in ((start, START_TOLERANCE), (final, FINAL_TOLERANCE)):
            if min(abs(value - target) for target in LEVELS) > tolerance:
                raise MeasurementError(f"out at {value:.4f} V, not at either end of the step")

        results.append((last_exit(waveform, "out", final, BAND, rise, fall - BEFORE_FALL) - rise, step))
    return results


def measure(folder):
    waveform = load(os.path.join(folder, "settle.dat"), ("phi2", "out"))
    results = settling_times(waveform, logic_level())
    rising = [time for time, step in results if step > 0]
    falling = [time for time, step in results if step < 0]
    if not rising or not falling:
        raise MeasurementError("the bench must step out both up and down")
    return {
        "settle_ns": max(time for time, _ in results) * 1e9,
        "settle_up_ns": max(rising) * 1e9,
        "settle_down_ns": max(falling) * 1e9,
    }


if __name__ == "__main__":
    run_figures(measure)
