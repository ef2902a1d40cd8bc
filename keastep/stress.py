"""Oxide voltage of the sampling switches."""

import os

from keastep.waveform import MeasurementError

# Gate lines of each switch and the nets on its channel
SWITCHES = {
    "xdut.phi1_n": ("xdut.p", "vin"),
    "xdut.phi1_p": ("xdut.p", "vin"),
    "xdut.phi1e_n": ("xdut.x", "out"),
    "xdut.phi1e_p": ("xdut.x", "out"),
    "xdut.phi2_n": ("xdut.p", "vcm"),
    "xdut.phi2_p": ("xdut.p", "vcm"),
    "xdut.phi1b_n": ("xdut.p2", "vin"),
    "xdut.phi1b_p": ("xdut.p2", "vin"),
    "xdut.phi2b_n": ("xdut.p2", "vcm"),
    "xdut.phi2b_p": ("xdut.p2", "vcm"),
}
NETS = tuple(SWITCHES) + ("xdut.p", "xdut.p2", "xdut.x", "vin", "vcm", "out")
# Kicks up to this far past dvdd at switch edges are allowed
ALLOWANCE = 0.05


def oxide_stress(waveform):
    """Largest gate-to-channel voltage of any switch device over the run."""
    worst = 0.0
    for gate, channel in SWITCHES.items():
        for net in channel:
            worst = max(worst, max(abs(g - c) for g, c in zip(waveform[gate], waveform[net])))
    return worst


def oxide_figures(waveform):
    """Worst oxide voltage, and how far it passes dvdd plus the allowance, in mV."""
    supply = os.environ.get("SIGNOFF_DVDD") or os.environ.get("SIGNOFF_VDD")
    if not supply:
        raise MeasurementError("neither SIGNOFF_DVDD nor SIGNOFF_VDD is set, so no oxide limit is known")
    stress = oxide_stress(waveform)
    excess = max(0.0, stress - float(supply) - ALLOWANCE)
    return {"oxide_stress_v": stress, "oxide_excess_mv": excess * 1e3}
