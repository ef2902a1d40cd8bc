"""Wake time when en returns during the sleep entry."""

import os

from keastep import wake
from keastep.stress import NETS, oxide_figures
from keastep.waveform import MeasurementError, load, logic_level, run_figures

FINAL_SAMPLES = (1, 2, 3)
COLUMNS = ("clk", "en", "bias_en", "phi1e", "phi2", "ready", "out") + wake.BIAS_NODES + NETS


def reentry(waveform, level):
    """Second en rise, and the bias_en fall that ended the first burst before it.

    A run in which bias_en does not fall between the two en rises never went
    to sleep, so it cannot show a wake during the sleep entry.
    """
    rises = waveform.crossings("en", level, 1)
    if len(rises) != 2:
        raise MeasurementError(f"en rises {len(rises)} times, the bench needs exactly two")
    falls = waveform.crossings("bias_en", level, -1, start=rises[0], stop=rises[1])
    if not falls:
        raise MeasurementError("bias_en does not fall between the two en rises, so the first burst never ended")
    return rises[1], falls[-1]


def measure(folder):
    waveform = load(os.path.join(folder, "wake_reentry.dat"), COLUMNS)
    level = logic_level()
    edge, fall = reentry(waveform, level)

    # Judge the second burst's first sample against its samples 2 to 4, as the burst bench does
    wake_seconds, final = wake.wake_time(waveform, level, index=1, final_samples=FINAL_SAMPLES)
    restarts = wake.restart_times(waveform, level, index=1)
    return {
        "wake_ns": wake_seconds * 1e9,
        "reentry_ns": (edge - fall) * 1e9,
        "bias_restart_ns": max(restarts.values()) * 1e9,
        "final_out_v": final,
        **oxide_figures(waveform),
    }


if __name__ == "__main__":
    run_figures(measure)
