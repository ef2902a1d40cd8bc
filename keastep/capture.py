"""Held samples flagged by ready, and the clock edge that captures each."""

from keastep.waveform import MeasurementError, pulses


def captures(waveform, level):
    """(hold window, capture time) for every ready strobe, in order.

    out is captured on the rising clock edge that ends the strobe, which is
    the last rising edge of clk at or before the fall of ready.
    """
    holds = pulses(waveform, "phi2", level)
    edges = waveform.crossings("clk", level, 1)
    flagged = []
    for strobe_rise, strobe_fall in pulses(waveform, "ready", level):
        window = next((hold for hold in holds if hold[0] <= strobe_rise <= hold[1]), None)
        if window is None:
            raise MeasurementError(f"ready rises at {strobe_rise * 1e9:.1f} ns outside every hold phase")
        ending = [edge for edge in edges if strobe_rise < edge <= strobe_fall]
        if not ending:
            raise MeasurementError(f"no rising clock edge ends the strobe that rises at {strobe_rise * 1e9:.1f} ns")
        capture = ending[-1]
        if not window[0] < capture < window[1]:
            raise MeasurementError(f"the capture edge at {capture * 1e9:.1f} ns lies outside its hold phase")
        flagged.append((window, capture))
    return flagged
