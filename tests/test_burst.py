"""Burst measurement on synthetic waveforms with known answers."""

import math

import pytest

from keastep import burst, stress
from keastep.waveform import MeasurementError, load
from tests import synthetic

NS = 1e-9
VCM = 0.9
FIRST_HOLD = 140 * NS


def holds(last_extra):
    windows = [(FIRST_HOLD + 100 * NS * k, FIRST_HOLD + 100 * NS * k + 60 * NS) for k in range(7)]
    rise, fall = windows[-1]
    windows[-1] = (rise, fall + last_extra)
    return windows


def burst_waveform(path, gain=2, start=0.775, errors=(0.0,) * 7, tau=5 * NS, last_tau=6 * NS, last_extra=150 * NS,
                   first_offset=0.0, kick=0.0):
    windows = holds(last_extra)
    far = 2 * VCM - start
    levels = [start] * 4 + [far, start, far]
    targets = [VCM + gain * (level - VCM) + error for level, error in zip(levels, errors)]
    targets[0] += first_offset

    def source(time):
        for index, (rise, _) in enumerate(windows):
            if time < rise + 30 * NS:
                return levels[index]
        return levels[-1]

    def out(time):
        for index, (rise, fall) in enumerate(windows):
            if rise <= time <= fall:
                constant = last_tau if index == len(windows) - 1 else tau
                return synthetic.settling(VCM, targets[index], constant, rise)(time)
        return VCM

    end = windows[-1][1] + 20 * NS
    signals = {name: (lambda t: 0.0) for name in stress.SWITCHES}
    signals.update({name: (lambda t: VCM) for name in ("xdut.p", "xdut.p2", "xdut.x", "vin")})
    signals["vcm"] = lambda t: VCM - kick * math.exp(-((t - 40 * NS) % (100 * NS)) / (4 * NS))
    signals.update({
        "clk": synthetic.logic([(10 * NS * k, 10 * NS * k + 5 * NS) for k in range(int(end / (10 * NS)) + 1)]),
        "en": synthetic.logic([(10 * NS, 2000 * NS)]),
        "bias_en": synthetic.logic([(30 * NS, 2000 * NS)]),
        "phi1": synthetic.logic([(30 * NS, FIRST_HOLD - 5 * NS)] + [(fall + 5 * NS, fall + 35 * NS) for _, fall in windows[:-1]]),
        "phi1e": synthetic.logic([(30 * NS, FIRST_HOLD - 10 * NS)] + [(fall + 5 * NS, fall + 30 * NS) for _, fall in windows[:-1]]),
        "phi2": synthetic.logic(windows),
        "ready": synthetic.logic([(rise + 40.2 * NS, rise + 50.2 * NS) for rise, _ in windows]),
        "vsource": source,
        "vcmsource": lambda t: VCM,
        "rvcm": lambda t: 1000.0,
        "out": out,
    })
    return synthetic.write(path, end, signals)


@pytest.fixture
def corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DVDD", "1.8")
    monkeypatch.setenv("SIGNOFF_GAIN2", "1")


@pytest.mark.parametrize("value, gain", [(None, 1), ("0", 1), ("0.0", 1), ("1", 2), ("1.0", 2)])
def test_mode_gain(value, gain):
    assert burst.mode_gain(value) == gain


@pytest.mark.parametrize("value", ["2", "0.5", "x", ""])
def test_mode_gain_refuses_other_values(value):
    with pytest.raises(MeasurementError):
        burst.mode_gain(value)


def test_burst_known_answers(tmp_path, corner):
    errors = (0.0, 0.0, 0.0, 0.0, 1e-3, -2e-3, 0.5e-3)
    burst_waveform(tmp_path / "burst.dat", errors=errors)
    figures = burst.measure(tmp_path)
    assert figures["gain"] == 2
    # Each capture keeps exp(-50 ns/tau) of its 0.25 V step: 11 uV, and 60 uV in the last sample
    kept = [0.25 * math.exp(-10)] * 6 + [0.2505 * math.exp(-50 / 6)]
    signs = [1, 1, 1, 1, -1, 1, -1]
    expected = [(error + sign * residue) * 1e3 for error, sign, residue in zip(errors, signs, kept)]
    assert [figures[f"sample{n}_error_mv"] for n in range(1, 8)] == pytest.approx(expected, abs=1e-3)
    assert figures["error_mv"] == pytest.approx(max(abs(value) for value in expected), abs=1e-3)
    assert figures["sample5_vin_v"] == pytest.approx(1.025)

    # 0.25 V steps settle to 0.25 mV in 6.9 time constants
    assert figures["settle_ns"] == pytest.approx(6 * math.log(1000), abs=0.1)
    assert figures["settle_step_mv"] == pytest.approx(248.4, abs=0.1)

    # Sample 6 carries 2 mV against sample 4, and the first sample matches samples 2 to 4
    assert figures["memory_mv"] == pytest.approx(2.0, abs=1e-3)
    assert figures["first_sample_mv"] == pytest.approx(0.0, abs=1e-3)
    residue = 0.125 * math.exp(-50 * NS / (5 * NS))
    assert figures["wake_ns"] == pytest.approx((FIRST_HOLD + 5 * NS * math.log(0.25 / (1e-3 + residue)) - 10 * NS) / NS, abs=0.1)


def test_burst_gives_the_charge_from_vcm(tmp_path, corner):
    # A 50 mV dip decaying with 4 ns from each hold's start draws 0.2 pC through
    # 1 kOhm, less the 0.05 ns before phi2 crosses its threshold
    burst_waveform(tmp_path / "burst.dat", kick=50e-3)
    assert burst.measure(tmp_path)["vcm_charge_pc"] == pytest.approx(0.2 * math.exp(-0.05 / 4), rel=1e-3)


def test_burst_takes_the_slower_last_step(tmp_path, corner):
    burst_waveform(tmp_path / "burst.dat", last_tau=9 * NS)
    assert burst.measure(tmp_path)["settle_ns"] == pytest.approx(9 * math.log(1000), abs=0.1)


def test_burst_scored_in_the_wrong_gain_fails_the_error(tmp_path, monkeypatch, corner):
    burst_waveform(tmp_path / "burst.dat")
    monkeypatch.setenv("SIGNOFF_GAIN2", "0")
    assert burst.measure(tmp_path)["error_mv"] == pytest.approx(125.0, abs=0.1)


def test_burst_first_sample_off_gives_run_length(tmp_path, corner):
    path = burst_waveform(tmp_path / "burst.dat", first_offset=1.5e-3)
    figures = burst.measure(tmp_path)
    assert figures["first_sample_mv"] == pytest.approx(1.5, abs=1e-3)
    assert figures["wake_ns"] == pytest.approx((load(path).end - 10 * NS) / NS, abs=0.2)


def test_burst_refuses_a_short_last_hold(tmp_path, corner):
    burst_waveform(tmp_path / "burst.dat", last_extra=0.0)
    with pytest.raises(MeasurementError):
        burst.measure(tmp_path)


def test_burst_refuses_a_missing_step(tmp_path, corner):
    burst_waveform(tmp_path / "burst.dat", start=0.89)
    with pytest.raises(MeasurementError):
        burst.measure(tmp_path)


def test_burst_refuses_a_missing_file(tmp_path, corner):
    with pytest.raises(MeasurementError):
        burst.measure(tmp_path)
