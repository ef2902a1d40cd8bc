"""Supply current measurement"""

import math

import pytest

from keastep import supply
from keastep.waveform import MeasurementError, load
from tests import synthetic

NS = 1e-9
OFF = 600 * NS
HOLDS = [(40 * NS + 100 * NS * k, 100 * NS + 100 * NS * k) for k in range(5)]


def burst_current(active, sleep, recharge=0.0, step=None):
    """A pin current that is 1.5 times active in hold and 0.5 times in reset, then sleeps.

    A sleep step of (delay, value) changes the sleep current that long after bias_en falls.
    """
    def current(time):
        if time < OFF:
            return active * (1.5 if any(rise <= time <= fall for rise, fall in HOLDS) else 0.5)
        level = sleep
        if step is not None and time >= OFF + step[0]:
            level = step[1]
        return level + recharge * math.exp(-(time - OFF) / (2000 * NS))
    return current


def write_supply(folder, vdda, dvdd, duration=OFF + 6500 * NS, columns=None, holds=HOLDS, sleep=OFF):
    signals = {
        "ivdda": vdda,
        "idvdd": dvdd,
        "bias_en": synthetic.logic([(10 * NS, sleep)]),
        "phi2": synthetic.logic(holds),
    }
    if columns is not None:
        signals = {name: signals[name] for name in columns}
    return synthetic.write(folder / "supply.dat", duration, signals, step=1 * NS)


@pytest.fixture(autouse=True)
def logic_supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DVDD", "1.8")


# Known answers

def test_each_pin_and_the_sum(tmp_path):
    print("supply: 200 uA and 7 uA active, 30 nA and 12 nA asleep")
    write_supply(tmp_path, burst_current(200e-6, 30e-9), burst_current(7e-6, 12e-9))
    figures = supply.measure(tmp_path)

    # Whole samples 2 to 5 hold for 60 % of the time
    share = 1.5 * 0.6 + 0.5 * 0.4
    assert figures["active_vdda_ua"] == pytest.approx(200 * share, rel=0.01)
    assert figures["active_dvdd_ua"] == pytest.approx(7 * share, rel=0.01)
    assert figures["active_ua"] == pytest.approx(207 * share, rel=0.01)
    assert figures["powerdown_vdda_na"] == pytest.approx(30, rel=0.01)
    assert figures["powerdown_dvdd_na"] == pytest.approx(12, rel=0.01)
    assert figures["powerdown_na"] == pytest.approx(42, rel=0.01)


def test_pins_are_not_swapped(tmp_path):
    print("supply: dvdd draws more than vdda in sleep")
    write_supply(tmp_path, burst_current(150e-6, 5e-9), burst_current(2e-6, 80e-9))
    figures = supply.measure(tmp_path)
    assert figures["powerdown_vdda_na"] == pytest.approx(5, rel=0.01)
    assert figures["powerdown_dvdd_na"] == pytest.approx(80, rel=0.01)
    assert figures["powerdown_na"] == pytest.approx(85, rel=0.01)
    assert figures["active_vdda_ua"] > 50 * figures["active_dvdd_ua"]


def test_dvdd_alone_is_counted(tmp_path):
    print("supply: nothing from vdda, 60 nA from dvdd in sleep")
    write_supply(tmp_path, burst_current(100e-6, 0.0), burst_current(3e-6, 60e-9))
    figures = supply.measure(tmp_path)
    assert figures["powerdown_vdda_na"] == pytest.approx(0, abs=0.01)
    assert figures["powerdown_na"] == pytest.approx(60, rel=0.01)


def test_current_out_of_a_pin_does_not_cancel(tmp_path):
    print("supply: dvdd returns 20 nA while vdda draws 30 nA")
    write_supply(tmp_path, burst_current(100e-6, 30e-9), burst_current(-1e-6, -20e-9))
    figures = supply.measure(tmp_path)
    assert figures["powerdown_na"] == pytest.approx(50, rel=0.01)


# The worse of the two sleep windows, in both orders

@pytest.mark.parametrize(
    "before, after, worst",
    [
        # Windows start 5.0 and 5.4 us after bias_en falls and last 1 us, so a
        # change at 6.0 us falls in the late window only, for 40 % of it
        (33e-9, 30e-9, 33.0),
        (30e-9, 33e-9, 31.2),
    ],
)
def test_worse_window_is_taken(tmp_path, before, after, worst):
    print(f"supply: sleep current moves from {before * 1e9:.0f} to {after * 1e9:.0f} nA between windows")
    write_supply(tmp_path, burst_current(100e-6, before, step=(6000 * NS, after)), burst_current(1e-6, 10e-9))
    figures = supply.measure(tmp_path)
    assert figures["powerdown_na"] == pytest.approx(worst + 10, rel=0.002)
    assert figures["powerdown_vdda_na"] == pytest.approx(worst, rel=0.002)
    assert figures["powerdown_dvdd_na"] == pytest.approx(10, rel=0.002)
    assert max(figures["powerdown_early_na"], figures["powerdown_late_na"]) == pytest.approx(figures["powerdown_na"])


def test_parts_come_from_the_worse_window(tmp_path):
    print("supply: vdda falls while dvdd rises between windows")
    vdda = burst_current(100e-6, 20e-9, step=(6000 * NS, 19e-9))
    dvdd = burst_current(1e-6, 10e-9, step=(6000 * NS, 13e-9))
    write_supply(tmp_path, vdda, dvdd)
    figures = supply.measure(tmp_path)

    # Late window: 20 * 0.6 + 19 * 0.4 and 10 * 0.6 + 13 * 0.4
    assert figures["powerdown_vdda_na"] == pytest.approx(19.6, rel=0.002)
    assert figures["powerdown_dvdd_na"] == pytest.approx(11.2, rel=0.002)
    assert figures["powerdown_na"] == pytest.approx(30.8, rel=0.002)


# Windows that disagree

def test_refuses_recharge_on_dvdd(tmp_path):
    print("supply: dvdd still recharging in the sleep windows")
    write_supply(tmp_path, burst_current(200e-6, 30e-9), burst_current(5e-6, 10e-9, recharge=2e-6))
    with pytest.raises(MeasurementError):
        supply.measure(tmp_path)


def test_refuses_recharge_on_vdda(tmp_path):
    print("supply: vdda still recharging in the sleep windows")
    write_supply(tmp_path, burst_current(200e-6, 30e-9, recharge=2e-6), burst_current(5e-6, 10e-9))
    with pytest.raises(MeasurementError):
        supply.measure(tmp_path)


# Missing or garbled input

@pytest.mark.parametrize("missing", ["ivdda", "idvdd", "bias_en", "phi2"])
def test_refuses_missing_column(tmp_path, missing):
    print(f"supply: no {missing} column")
    columns = [name for name in ("ivdda", "idvdd", "bias_en", "phi2") if name != missing]
    write_supply(tmp_path, burst_current(200e-6, 30e-9), burst_current(5e-6, 10e-9), columns=columns)
    with pytest.raises(MeasurementError):
        supply.measure(tmp_path)


def test_refuses_missing_file(tmp_path):
    print("supply: no waveform file")
    with pytest.raises(MeasurementError):
        supply.measure(tmp_path)


def test_refuses_garbled_row(tmp_path):
    print("supply: a field that is not a number")
    path = write_supply(tmp_path, burst_current(200e-6, 30e-9), burst_current(5e-6, 10e-9))
    lines = path.read_text().splitlines()
    lines[4000] = lines[4000].rsplit(" ", 1)[0] + " nan?"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        supply.measure(tmp_path)


def test_refuses_truncated_run(tmp_path):
    print("supply: run ends before the late sleep window closes")
    write_supply(tmp_path, burst_current(200e-6, 30e-9), burst_current(5e-6, 10e-9), duration=OFF + 6000 * NS)
    with pytest.raises(MeasurementError):
        supply.measure(tmp_path)


def test_gain2_run_gives_the_active_current_alone(tmp_path, monkeypatch):
    print("supply: gain-2 run that ends 100 ns after the burst")
    monkeypatch.setenv("SIGNOFF_GAIN2", "1")
    write_supply(tmp_path, burst_current(240e-6, 30e-9), burst_current(9e-6, 12e-9), duration=OFF + 100 * NS)
    figures = supply.measure(tmp_path)
    share = 1.5 * 0.6 + 0.5 * 0.4
    assert figures["active_ua"] == pytest.approx(249 * share, rel=0.01)
    assert "powerdown_na" not in figures and "sleep_entry_peak_ua" not in figures


def test_gain1_run_that_ends_after_the_burst_fails(tmp_path, monkeypatch):
    print("supply: gain-1 run that ends 100 ns after the burst")
    monkeypatch.setenv("SIGNOFF_GAIN2", "0")
    write_supply(tmp_path, burst_current(240e-6, 30e-9), burst_current(9e-6, 12e-9), duration=OFF + 100 * NS)
    with pytest.raises(MeasurementError):
        supply.measure(tmp_path)


def test_refuses_short_burst(tmp_path):
    print("supply: two samples in the burst")
    write_supply(tmp_path, burst_current(200e-6, 30e-9), burst_current(5e-6, 10e-9), holds=HOLDS[:2])
    with pytest.raises(MeasurementError):
        supply.measure(tmp_path)


def test_refuses_sleep_that_never_starts(tmp_path):
    print("supply: bias_en never falls")
    write_supply(tmp_path, burst_current(200e-6, 30e-9), burst_current(5e-6, 10e-9), sleep=OFF + 7000 * NS)
    with pytest.raises(MeasurementError):
        supply.measure(tmp_path)


def test_needs_a_logic_level(tmp_path, monkeypatch):
    print("supply: no logic supply in the environment")
    write_supply(tmp_path, burst_current(200e-6, 30e-9), burst_current(5e-6, 10e-9))
    monkeypatch.delenv("SIGNOFF_DVDD", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(MeasurementError):
        supply.measure(tmp_path)


# Sleep entry on dvdd

def entry_current(sleep, events):
    """A dvdd current that is 3 uA in the burst, then sleep plus events after bias_en falls.

    Each event is (delay after the fall, length, height), a flat pulse.
    """
    def current(time):
        if time < OFF:
            return 3e-6
        level = sleep
        for delay, length, height in events:
            if OFF + delay <= time < OFF + delay + length:
                level += height
        return level
    return current


def test_entry_known_peak_and_charge(tmp_path):
    print("supply: 25 uA for 100 ns at 460 ns after bias_en falls, 10 nA asleep")
    dvdd = entry_current(10e-9, [(460 * NS, 100 * NS, 25e-6)])
    write_supply(tmp_path, burst_current(100e-6, 20e-9), dvdd)
    figures = supply.measure(tmp_path)
    assert figures["sleep_entry_peak_ua"] == pytest.approx(25.01, rel=0.01)

    # 2.5 pC in the pulse and 0.05 pC of sleep current over the 5 us
    assert figures["sleep_entry_charge_pc"] == pytest.approx(2.55, rel=0.02)


@pytest.mark.parametrize(
    "delay, peak",
    [
        # The edge of the enable driver itself, inside the first clock period,
        # counts in the charge but not in the peak
        (3 * NS, 4.0),
        (15 * NS, 2000.0),
    ],
)
def test_entry_peak_skips_the_first_clock_period(tmp_path, delay, peak):
    print(f"supply: a 2 mA edge {delay / NS:.0f} ns after bias_en falls, then 4 uA for 200 ns")
    dvdd = entry_current(0.0, [(delay, 2 * NS, 2e-3), (300 * NS, 200 * NS, 4e-6)])
    write_supply(tmp_path, burst_current(100e-6, 20e-9), dvdd)
    figures = supply.measure(tmp_path)
    assert figures["sleep_entry_peak_ua"] == pytest.approx(peak, rel=0.02)
    assert figures["sleep_entry_charge_pc"] == pytest.approx(4.0 + 0.8, rel=0.05)


@pytest.mark.parametrize(
    "first, second",
    [(12e-6, 7e-6), (7e-6, 12e-6)],
)
def test_entry_takes_the_higher_pulse(tmp_path, first, second):
    print(f"supply: {first * 1e6:.0f} uA then {second * 1e6:.0f} uA during the sleep entry")
    dvdd = entry_current(0.0, [(200 * NS, 50 * NS, first), (900 * NS, 50 * NS, second)])
    write_supply(tmp_path, burst_current(100e-6, 20e-9), dvdd)
    figures = supply.measure(tmp_path)
    assert figures["sleep_entry_peak_ua"] == pytest.approx(12.0, rel=0.02)
    assert figures["sleep_entry_charge_pc"] == pytest.approx(0.95, rel=0.05)


def test_entry_counts_current_returned_to_the_pin(tmp_path):
    print("supply: dvdd returns 6 uA for 40 ns and draws 2 uA for 100 ns")
    dvdd = entry_current(0.0, [(300 * NS, 40 * NS, -6e-6), (600 * NS, 100 * NS, 2e-6)])
    write_supply(tmp_path, burst_current(100e-6, 20e-9), dvdd)
    figures = supply.measure(tmp_path)
    assert figures["sleep_entry_peak_ua"] == pytest.approx(6.0, rel=0.02)
    assert figures["sleep_entry_charge_pc"] == pytest.approx(-0.04, abs=0.01)


def test_entry_ends_where_the_sleep_windows_start(tmp_path):
    print("supply: 3 uA in the entry and 30 uA 5.2 us after bias_en falls, inside the sleep windows")
    dvdd = entry_current(10e-9, [(300 * NS, 100 * NS, 3e-6), (5200 * NS, 100 * NS, 30e-6)])
    write_supply(tmp_path, burst_current(100e-6, 20e-9), dvdd)
    peak, charge = supply.sleep_entry(load(tmp_path / "supply.dat"), 0.9)
    assert peak * 1e6 == pytest.approx(3.01, rel=0.01)
    assert charge * 1e12 == pytest.approx(0.35, rel=0.02)


def test_entry_refuses_a_missing_dvdd_column(tmp_path):
    print("supply: no idvdd column for the sleep entry")
    write_supply(tmp_path, burst_current(200e-6, 30e-9), entry_current(10e-9, []), columns=["ivdda", "bias_en", "phi2"])
    with pytest.raises(MeasurementError):
        supply.sleep_entry(load(tmp_path / "supply.dat"), 0.9)


def test_entry_refuses_a_run_that_ends_in_the_entry(tmp_path):
    print("supply: run ends 3 us after bias_en falls")
    write_supply(tmp_path, burst_current(200e-6, 30e-9), entry_current(10e-9, []), duration=OFF + 3000 * NS)
    with pytest.raises(MeasurementError):
        supply.sleep_entry(load(tmp_path / "supply.dat"), 0.9)
