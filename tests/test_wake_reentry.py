"""Wake during the sleep entry"""

import math

import pytest

from keastep import stress, wake_reentry
from keastep.waveform import MeasurementError, load
from tests import synthetic

NS = 1e-9
LEVEL = 0.9
EN_FALL = 420 * NS
BIAS_FALL = 480 * NS
SECOND = 1000 * NS


def clock(until):
    """100 MHz clock with rising edges on whole multiples of 10 ns."""
    return synthetic.logic([(10 * NS * k, 10 * NS * k + 5 * NS) for k in range(int(until / (10 * NS)) + 1)])


def burst(en_rise, samples):
    """Hold windows and strobes of a burst that starts at en_rise, as the sequencer makes them."""
    bias_rise = en_rise + 20 * NS
    first_hold = en_rise + 130 * NS
    holds = [(first_hold + 100 * NS * k, first_hold + 100 * NS * k + 60 * NS) for k in range(samples)]
    strobes = [(rise + 40.2 * NS, rise + 50.2 * NS) for rise, _ in holds]
    resets = [(bias_rise, first_hold - 10 * NS)] + [(fall + 5 * NS, fall + 30 * NS) for _, fall in holds[:-1]]
    return bias_rise, holds, strobes, resets


def reentry_waveform(path, first_tau=5 * NS, first_offset=0.0, en=None, bias_fall=BIAS_FALL, samples=9):
    """Three samples at 1.15 V, sleep, then en again and samples at 0.65 V."""
    bias_one, holds_one, strobes_one, resets_one = burst(10 * NS, 3)
    bias_two, holds_two, strobes_two, resets_two = burst(SECOND, samples)
    final = 0.65

    def out(time):
        for rise, fall in holds_one:
            if rise <= time <= fall:
                return synthetic.settling(0.9, 1.15, 5 * NS, rise)(time)
        for index, (rise, fall) in enumerate(holds_two):
            if rise <= time <= fall:
                tau = first_tau if index == 0 else 5 * NS
                target = final + (first_offset if index == 0 else 0.0)
                return synthetic.settling(0.9, target, tau, rise)(time)
        return 0.9

    end = holds_two[-1][1] + 20 * NS
    bias_two_end = end + 100 * NS
    signals = {
        "clk": clock(end),
        "en": synthetic.logic(en if en is not None else [(10 * NS, EN_FALL), (SECOND, end + 100 * NS)]),
        "bias_en": synthetic.logic([(bias_one, bias_fall), (bias_two, bias_two_end)]),
        "phi1e": synthetic.logic(resets_one + resets_two),
        "phi2": synthetic.logic(holds_one + holds_two),
        "ready": synthetic.logic(strobes_one + strobes_two),
        "v(out)": out,
        "tail_sense": lambda time: 25e-6 * (1 - math.exp(-max(0.0, time - bias_two) / (8 * NS))),
        "v(xdut.vcasn)": synthetic.settling(0.3, 0.9, 4 * NS, bias_two),
        "v(xdut.vcasp)": synthetic.settling(1.8, 0.8, 2 * NS, bias_two),
    }
    for net in (name for name in stress.NETS if name != "out"):
        signals["v(" + net + ")"] = lambda time: 0.9
    return synthetic.write(path, end, signals)


def settled_at(hold_rise, tau):
    """Last exit from 1 mV of the final value, which samples 6 to 8 give 50 ns into a hold."""
    residue = 0.25 * math.exp(-50 * NS / (5 * NS))
    return hold_rise + tau * math.log(0.25 / (1e-3 + residue))


@pytest.fixture(autouse=True)
def logic_supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DVDD", "1.8")


# Known answers

def test_wake_counts_from_the_second_edge(tmp_path):
    print("reentry: en returns 520 ns after bias_en falls, first sample settles with 5 ns")
    reentry_waveform(tmp_path / "wake_reentry.dat")
    figures = wake_reentry.measure(tmp_path)
    expected = settled_at(SECOND + 130 * NS, 5 * NS) - SECOND
    assert figures["wake_ns"] == pytest.approx(expected / NS, abs=0.1)
    assert figures["reentry_ns"] == pytest.approx((SECOND - BIAS_FALL) / NS, abs=0.2)
    assert figures["final_out_v"] == pytest.approx(0.65, abs=1e-4)
    assert figures["bias_restart_ns"] == pytest.approx(8 * math.log(100), abs=0.2)


def test_slower_first_sample_takes_longer(tmp_path):
    print("reentry: first sample of the second burst settles with 8 ns")
    reentry_waveform(tmp_path / "wake_reentry.dat", first_tau=8 * NS)
    expected = settled_at(SECOND + 130 * NS, 8 * NS) - SECOND
    assert wake_reentry.measure(tmp_path)["wake_ns"] == pytest.approx(expected / NS, abs=0.1)


def test_first_sample_off_gives_run_length(tmp_path):
    print("reentry: first sample of the second burst 2 mV off")
    path = reentry_waveform(tmp_path / "wake_reentry.dat", first_offset=2e-3)
    end = load(path).end
    assert wake_reentry.measure(tmp_path)["wake_ns"] == pytest.approx((end - SECOND) / NS, abs=0.2)


# Runs that show no wake during the sleep entry

def test_refuses_a_single_enable(tmp_path):
    print("reentry: en rises once")
    reentry_waveform(tmp_path / "wake_reentry.dat", en=[(10 * NS, 3000 * NS)])
    with pytest.raises(MeasurementError):
        wake_reentry.measure(tmp_path)


def test_refuses_three_enables(tmp_path):
    print("reentry: en rises three times")
    en = [(10 * NS, EN_FALL), (700 * NS, 720 * NS), (SECOND, 3000 * NS)]
    reentry_waveform(tmp_path / "wake_reentry.dat", en=en)
    with pytest.raises(MeasurementError):
        wake_reentry.measure(tmp_path)


def test_refuses_a_burst_that_never_ended(tmp_path):
    print("reentry: bias_en falls only after en returns")
    reentry_waveform(tmp_path / "wake_reentry.dat", bias_fall=SECOND + 5 * NS)
    with pytest.raises(MeasurementError):
        wake_reentry.measure(tmp_path)


# Missing or garbled input

def test_refuses_truncated_run(tmp_path):
    print("reentry: run ends after three samples of the second burst, which reads its wake against samples 2 to 4")
    reentry_waveform(tmp_path / "wake_reentry.dat", samples=3)
    with pytest.raises(MeasurementError):
        wake_reentry.measure(tmp_path)


def test_refuses_missing_column(tmp_path):
    print("reentry: no tail_sense column")
    path = reentry_waveform(tmp_path / "wake_reentry.dat")
    lines = path.read_text().splitlines()
    header = lines[0].split()
    column = header.index("tail_sense")
    rows = [" ".join(field for index, field in enumerate(line.split()) if index != column) for line in lines]
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(MeasurementError):
        wake_reentry.measure(tmp_path)


def test_refuses_missing_file(tmp_path):
    print("reentry: no waveform file")
    with pytest.raises(MeasurementError):
        wake_reentry.measure(tmp_path)
