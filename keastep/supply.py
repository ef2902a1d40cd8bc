"""Active and power-down supply current from the supply bench's waveform."""

import os

from keastep.burst import mode_gain
from keastep.waveform import MeasurementError, average, load, logic_level, pulses, run_figures

PINS = ("vdda", "dvdd")
SLEEP_DELAYS = (5e-6, 5.4e-6)
SLEEP_WINDOW = 1e-6
SLEEP_AGREEMENT = 0.10

# The enable driver's own falling edge charges its loads for about a
# nanosecond, up to 2 mA. That is no crowbar, so the sleep-entry peak is taken
# from one clock period after bias_en falls, while the charge counts from the
# fall itself.
ENTRY_PEAK_SKIP = 10e-9


def pin_currents(waveform, start, stop):
    """Average current into each supply pin over [start, stop].

    Each pin counts by its magnitude, so that a pin whose current flows out
    cannot hide the other pin's draw.
    """
    return {pin: abs(average(waveform, "i" + pin, start, stop)) for pin in PINS}


def active_currents(waveform, level):
    """Supply currents over the whole samples of the burst."""
    holds = pulses(waveform, "phi2", level)
    if len(holds) < 3:
        raise MeasurementError(f"{len(holds)} samples in the burst, at least three are needed")
    return pin_currents(waveform, holds[1][0], holds[-1][0])


def sleep_currents(waveform, level):
    """Supply currents over two sleep windows that start apart, early one first."""
    falls = waveform.crossings("bias_en", level, -1)
    if not falls:
        raise MeasurementError("bias_en never falls")
    windows = [pin_currents(waveform, falls[-1] + delay, falls[-1] + delay + SLEEP_WINDOW) for delay in SLEEP_DELAYS]

    # Compare the totals, which the power-down figure is taken from
    early, late = (sum(window.values()) for window in windows)
    low, high = sorted((early, late))
    if high > low * (1 + SLEEP_AGREEMENT):
        raise MeasurementError(
            f"sleep current {early * 1e9:.2f} nA and {late * 1e9:.2f} nA from the two window starts differ by over 10%"
        )
    return windows


def peak_magnitude(waveform, name, start, stop):
    """Largest magnitude of a signal over [start, stop], ends included."""
    if not waveform.time[0] <= start < stop <= waveform.end:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    values = [waveform.value_at(name, start), waveform.value_at(name, stop)]
    values += [value for when, value in zip(waveform.time, waveform[name]) if start < when < stop]
    return max(abs(value) for value in values)


def sleep_entry(waveform, level):
    """Peak and charge of keastep's dvdd current from bias_en falling to the first sleep window."""
    falls = waveform.crossings("bias_en", level, -1)
    if not falls:
        raise MeasurementError("bias_en never falls")
    fall = falls[-1]
    window = fall + SLEEP_DELAYS[0]
    peak = peak_magnitude(waveform, "idvdd", fall + ENTRY_PEAK_SKIP, window)
    charge = average(waveform, "idvdd", fall, window) * (window - fall)
    return peak, charge


def measure(folder):
    waveform = load(os.path.join(folder, "supply.dat"), ["i" + pin for pin in PINS] + ["bias_en", "phi2"])
    level = logic_level()
    active = active_currents(waveform, level)
    figures = {"active_ua": sum(active.values()) * 1e6}
    figures.update({f"active_{pin}_ua": active[pin] * 1e6 for pin in PINS})

    # Read the active current alone in gain 2, whose run ends after the burst
    # The sleep of the IP does not depend on the gain of the burst before it.
    if mode_gain(os.environ.get("SIGNOFF_GAIN2")) == 2:
        return figures

    early, late = sleep_currents(waveform, level)
    worst = max((early, late), key=lambda window: sum(window.values()))

    figures["powerdown_na"] = sum(worst.values()) * 1e9
    figures.update({f"powerdown_{pin}_na": worst[pin] * 1e9 for pin in PINS})
    figures["powerdown_early_na"] = sum(early.values()) * 1e9
    figures["powerdown_late_na"] = sum(late.values()) * 1e9

    # Sleep entry on dvdd
    peak, charge = sleep_entry(waveform, level)
    figures["sleep_entry_peak_ua"] = peak * 1e6
    figures["sleep_entry_charge_pc"] = charge * 1e12
    return figures


if __name__ == "__main__":
    run_figures(measure)
