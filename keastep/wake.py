"""Wake time and bias restart from the wake bench's waveform."""

import os

from keastep.capture import captures
from keastep.stress import NETS, oxide_figures
from keastep.waveform import MeasurementError, last_exit, load, logic_level, run_figures

BAND = 1e-3
FINAL_AGREEMENT = 1e-4
FINAL_SAMPLES = (5, 6, 7)
BIAS_BAND = 0.01
BIAS_NODES = ("tail_sense", "xdut.vcasn", "xdut.vcasp")


def enable_edge(waveform, level, index=0):
    """Time of the en rise that starts the burst, the first unless index says otherwise."""
    rises = waveform.crossings("en", level, 1)
    if len(rises) <= index:
        raise MeasurementError(f"en rises {len(rises)} times, rise {index + 1} is needed")
    return rises[index]


def flagged_samples(waveform, level, after):
    return [(window, capture) for window, capture in captures(waveform, level) if window[0] > after]


def final_value(waveform, samples, final_samples=FINAL_SAMPLES):
    """Held output of the final samples (6 to 8 unless told) at their capture edges, which must agree."""
    if len(samples) <= max(final_samples):
        raise MeasurementError(f"{len(samples)} flagged samples after en, at least {max(final_samples) + 1} are needed")
    finals = [waveform.value_at("out", samples[index][1]) for index in final_samples]
    spread = max(finals) - min(finals)
    if spread > FINAL_AGREEMENT:
        names = f"{min(final_samples) + 1} to {max(final_samples) + 1}"
        raise MeasurementError(f"held values of samples {names} differ by {spread * 1e3:.3f} mV")
    return finals[-1]


def wake_time(waveform, level, index=0, final_samples=FINAL_SAMPLES):
    """Seconds from en to the last exit from the final band in the first flagged sample.

    If that sample's captured value lies outside the band, the run length is
    returned so that the row fails rather than the run.
    """
    edge = enable_edge(waveform, level, index)
    samples = flagged_samples(waveform, level, edge)
    final = final_value(waveform, samples, final_samples)
    (rise, _), capture = samples[0]
    if abs(waveform.value_at("out", capture) - final) > BAND:
        return waveform.end - edge, final
    return last_exit(waveform, "out", final, BAND, rise, capture) - edge, final


def restart_times(waveform, level, nodes=BIAS_NODES, index=0):
    """Seconds from bias_en to the last exit of each bias figure from 1% of its final value.

    The tail is judged by its sensed current and the cascode gates by their
    voltages. The search ends at the first fall of phi1e, because every switch
    edge after it kicks the cascode lines for a few nanoseconds. A figure that
    is still outside its band there gives the run length.
    """
    rises = waveform.crossings("bias_en", level, 1)
    if len(rises) <= index:
        raise MeasurementError(f"bias_en rises {len(rises)} times, rise {index + 1} is needed")
    start = rises[index]
    samples = flagged_samples(waveform, level, start)
    if len(samples) < 2:
        raise MeasurementError("fewer than two flagged samples after bias_en")
    settled_at = samples[-1][1]
    reset_ends = waveform.crossings("phi1e", level, -1, start=start)
    if not reset_ends:
        raise MeasurementError("phi1e never falls after bias_en")
    stop = reset_ends[0]
    times = {}
    for node in nodes:
        final = waveform.value_at(node, settled_at)
        band = BIAS_BAND * abs(final)
        if abs(waveform.value_at(node, stop) - final) > band:
            times[node] = waveform.end - start
        else:
            times[node] = last_exit(waveform, node, final, band, start, stop) - start
    return times


def bias_restart(waveform, level, nodes=BIAS_NODES):
    return max(restart_times(waveform, level, nodes).values())


def measure(folder):
    waveform = load(os.path.join(folder, "wake.dat"), ("clk", "en", "bias_en", "phi1e", "phi2", "ready", "out") + BIAS_NODES + NETS)
    level = logic_level()
    wake, final = wake_time(waveform, level)
    restarts = restart_times(waveform, level)
    return {
        "wake_ns": wake * 1e9,
        "bias_restart_ns": max(restarts.values()) * 1e9,
        "tail_restart_ns": restarts["tail_sense"] * 1e9,
        "vcasn_restart_ns": restarts["xdut.vcasn"] * 1e9,
        "vcasp_restart_ns": restarts["xdut.vcasp"] * 1e9,
        "final_out_v": final,
        **oxide_figures(waveform),
    }


if __name__ == "__main__":
    run_figures(measure)
