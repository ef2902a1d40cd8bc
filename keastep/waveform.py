"""Waveform files written by the benches."""

import math
import os
import sys


class MeasurementError(Exception):
    """A waveform that cannot give the figure asked of it."""


class Waveform:
    def __init__(self, time, signals):
        self.time = time
        self.signals = signals

    def __getitem__(self, name):
        try:
            return self.signals[name]
        except KeyError:
            raise MeasurementError(f"no signal {name!r} in the waveform") from None

    @property
    def end(self):
        return self.time[-1]

    def value_at(self, name, when):
        return interpolate(self.time, self[name], when)

    def crossings(self, name, level, direction, start=None, stop=None):
        return crossings(self.time, self[name], level, direction, start, stop)


def load(path, required=(), scale="time"):
    """Read a file of ngspice's wrdata with wr_singlescale and wr_vecnames set.

    The first column is the scale, time for a transient and frequency for an
    AC run, and it is kept as the waveform's time.
    """
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path}: fewer than two rows of data")

    # Check the header and every row
    header = lines[0]
    if not header or header[0] != scale:
        raise MeasurementError(f"{path}: the first line is not a header that starts with '{scale}'")
    columns = [[] for _ in header]
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(header):
            raise MeasurementError(f"{path}:{number}: {len(row)} columns, the header has {len(header)}")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: a field is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: a field is not finite")
        for column, value in zip(columns, values):
            column.append(value)

    time = columns[0]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise MeasurementError(f"{path}: {scale} runs backwards")
    signals = {normalise(name): column for name, column in zip(header[1:], columns[1:])}
    for name in required:
        if normalise(name) not in signals:
            raise MeasurementError(f"{path}: no column {name!r}")
    return Waveform(time, signals)


def normalise(name):
    """Turn 'v(xdut.x)' or 'V(out)' into 'xdut.x' and 'out'."""
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def interpolate(time, values, when):
    if not time[0] <= when <= time[-1]:
        raise MeasurementError(f"{when:.4g} s lies outside the run, {time[0]:.4g} to {time[-1]:.4g} s")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    if span <= 0:
        return values[high]
    share = (when - time[low]) / span
    return values[low] + share * (values[high] - values[low])


def crossings(time, values, level, direction, start=None, stop=None):
    """Times where values cross level, rising (+1) or falling (-1)."""
    if direction not in (1, -1):
        raise ValueError("direction is +1 or -1")
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1] - level, values[index] - level
        if direction > 0 and not (before < 0 <= after):
            continue
        if direction < 0 and not (before > 0 >= after):
            continue
        share = before / (before - after)
        when = time[index - 1] + share * (time[index] - time[index - 1])
        if start is not None and when < start:
            continue
        if stop is not None and when > stop:
            continue
        found.append(when)
    return found


def pulses(waveform, name, level):
    """High intervals (rise, fall) of a logic signal; an open last pulse is dropped."""
    rises = waveform.crossings(name, level, 1)
    falls = waveform.crossings(name, level, -1)
    intervals = []
    for rise in rises:
        later = [fall for fall in falls if fall > rise]
        if later:
            intervals.append((rise, later[0]))
    return intervals


def last_exit(waveform, name, centre, band, start, stop):
    """Last time in [start, stop] at which the signal leaves or sits outside centre +- band.

    Returns start if the signal stays inside the band over the whole window.
    """
    time, values = waveform.time, waveform[name]
    last = start
    for index in range(1, len(time)):
        if time[index] <= start or time[index - 1] >= stop:
            continue
        before = abs(values[index - 1] - centre) - band
        after = abs(values[index] - centre) - band
        if after > 0:
            last = min(time[index], stop)
        elif before > 0:
            share = before / (before - after)
            last = time[index - 1] + share * (time[index] - time[index - 1])
    return max(last, start)


def logic_level():
    """Half the logic supply of the corner that signoff is running."""
    supply = os.environ.get("SIGNOFF_DVDD") or os.environ.get("SIGNOFF_VDD")
    if not supply:
        raise MeasurementError("neither SIGNOFF_DVDD nor SIGNOFF_VDD is set, so no logic threshold is known")
    return 0.5 * float(supply)


def average(waveform, name, start, stop):
    """Time average of a signal over [start, stop], by the trapezoid rule."""
    if not waveform.time[0] <= start < stop <= waveform.end:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    time, values = waveform.time, waveform[name]
    points = [(start, waveform.value_at(name, start))]
    points += [(when, value) for when, value in zip(time, values) if start < when < stop]
    points.append((stop, waveform.value_at(name, stop)))
    area = sum(0.5 * (left[1] + right[1]) * (right[0] - left[0]) for left, right in zip(points, points[1:]))
    return area / (stop - start)


def run_figures(measure):
    """Run a measurement in a bench's run folder and print its figures, or fail."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = measure(folder)
    except MeasurementError as error:
        print(f"error: {error}")
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
