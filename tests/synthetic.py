"""Synthetic waveforms with known answers."""

import math

STEP = 0.1e-9


def write(path, duration, signals, step=STEP):
    """Write a wrdata-style file of the named signal functions of time."""
    names = list(signals)
    count = int(round(duration / step)) + 1
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + names) + "\n")
        for index in range(count):
            time = index * step
            handle.write(" ".join(f"{value:.12e}" for value in [time] + [signals[name](time) for name in names]) + "\n")
    return path


def logic(intervals, high=1.8):
    """A logic signal that is high inside the given intervals, with 0.1 ns edges."""
    def signal(time):
        for rise, fall in intervals:
            if rise <= time <= fall:
                return high * min(1.0, (time - rise) / STEP, (fall - time) / STEP)
        return 0.0
    return signal


def settling(start, final, tau, since):
    """Exponential settling from start to final, beginning at time since."""
    def signal(time):
        if time < since:
            return start
        return final + (start - final) * math.exp(-(time - since) / tau)
    return signal
