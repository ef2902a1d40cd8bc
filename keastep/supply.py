"""Active and power-down supply current from the supply bench's waveform."""

import os

from keastep.waveform import MeasurementError, average, load, logic_level, pulses, run_figures

SLEEP_DELAYS = (5e-6, 5.4e-6)
SLEEP_WINDOW = 1e-6
SLEEP_AGREEMENT = 0.10


def active_current(waveform, level):
    """Average analog supply current over the whole samples of the burst."""
    holds = pulses(waveform, "phi2", level)
    if len(holds) < 3:
        raise MeasurementError(f"{len(holds)} samples in the burst, at least three are needed")
    return average(waveform, "ivdda", holds[1][0], holds[-1][0])


def sleep_currents(waveform, level):
    """Average analog supply current over two sleep windows that start apart."""
    falls = waveform.crossings("bias_en", level, -1)
    if not falls:
        raise MeasurementError("bias_en never falls")
    currents = [average(waveform, "ivdda", falls[-1] + delay, falls[-1] + delay + SLEEP_WINDOW) for delay in SLEEP_DELAYS]
    low, high = sorted(abs(current) for current in currents)
    if high > low * (1 + SLEEP_AGREEMENT):
        raise MeasurementError(
            f"sleep current {currents[0] * 1e9:.2f} nA and {currents[1] * 1e9:.2f} nA from the two window starts differ by over 10%"
        )
    return currents


def measure(folder):
    waveform = load(os.path.join(folder, "supply.dat"), ("ivdda", "bias_en", "phi2"))
    level = logic_level()
    early, late = sleep_currents(waveform, level)
    return {
        "active_ua": abs(active_current(waveform, level)) * 1e6,
        "powerdown_na": max(abs(early), abs(late)) * 1e9,
        "powerdown_early_na": abs(early) * 1e9,
        "powerdown_late_na": abs(late) * 1e9,
    }


if __name__ == "__main__":
    run_figures(measure)
