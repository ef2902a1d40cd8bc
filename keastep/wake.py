"""Wake time and bias restart from the wake bench's waveform."""

import os

from keastep.stress import NETS, oxide_figures
from keastep.waveform import MeasurementError, last_exit, load, logic_level, pulses, run_figures

BAND = 1e-3
FINAL_AGREEMENT = 1e-4
BEFORE_FALL = 1e-9
FINAL_SAMPLES = (5, 6, 7)
BIAS_BAND = 0.01
BIAS_NODES = ("xdut.vtail", "xdut.vcasn", "xdut.vcasp")


def enable_edge(waveform, level):
    rises = waveform.crossings("en", level, 1)
    if not rises:
        raise MeasurementError("en never rises")
    return rises[0]


def hold_windows(waveform, level, after):
    return [window for window in pulses(waveform, "phi2", level) if window[0] > after]


def final_value(waveform, windows):
    """Held output of samples 6 to 8, which must agree."""
    if len(windows) <= max(FINAL_SAMPLES):
        raise MeasurementError(f"{len(windows)} complete samples after en, at least {max(FINAL_SAMPLES) + 1} are needed")
    finals = [waveform.value_at("out", windows[index][1] - BEFORE_FALL) for index in FINAL_SAMPLES]
    spread = max(finals) - min(finals)
    if spread > FINAL_AGREEMENT:
        raise MeasurementError(f"held values of samples 6 to 8 differ by {spread * 1e3:.3f} mV")
    return finals[-1]


def first_flagged(waveform, windows, level):
    """The first hold window inside which ready is strobed."""
    strobes = pulses(waveform, "ready", level)
    for window in windows:
        if any(window[0] <= rise <= window[1] for rise, _ in strobes):
            return window
    return None


def wake_time(waveform, level):
    """Seconds from en to the last exit from the final band in the first flagged sample.

    If that sample's held value lies outside the band, or no sample is flagged,
    the run length is returned so that the row fails rather than the run.
    """
    edge = enable_edge(waveform, level)
    windows = hold_windows(waveform, level, edge)
    final = final_value(waveform, windows)
    run_length = waveform.end - edge

    window = first_flagged(waveform, windows, level)
    if window is None:
        return run_length, final
    held = waveform.value_at("out", window[1] - BEFORE_FALL)
    if abs(held - final) > BAND:
        return run_length, final
    return last_exit(waveform, "out", final, BAND, window[0], window[1] - BEFORE_FALL) - edge, final


def bias_restart(waveform, level, nodes=BIAS_NODES):
    """Seconds from bias_en to the last exit of every bias node from 1% of its running value.

    Only the first reset phase is searched, because every switch edge after it
    kicks the cascode bias lines for a few nanoseconds.
    """
    rises = waveform.crossings("bias_en", level, 1)
    if not rises:
        raise MeasurementError("bias_en never rises")
    start = rises[0]
    windows = hold_windows(waveform, level, start)
    if len(windows) < 2:
        raise MeasurementError("fewer than two samples after bias_en")
    settled_at = windows[-1][1] - BEFORE_FALL
    reset_ends = waveform.crossings("phi1e", level, -1, start=start)
    if not reset_ends:
        raise MeasurementError("phi1e never falls after bias_en")
    stop = reset_ends[0]
    latest = start
    for node in nodes:
        final = waveform.value_at(node, settled_at)
        latest = max(latest, last_exit(waveform, node, final, BIAS_BAND * abs(final), start, stop))
    return latest - start


def measure(folder):
    waveform = load(os.path.join(folder, "wake.dat"), ("en", "bias_en", "phi1e", "phi2", "ready", "out") + BIAS_NODES + NETS)
    level = logic_level()
    wake, final = wake_time(waveform, level)
    return {
        "wake_ns": wake * 1e9,
        "bias_restart_ns": bias_restart(waveform, level) * 1e9,
        "final_out_v": final,
        **oxide_figures(waveform),
    }


if __name__ == "__main__":
    run_figures(measure)
