"""Measurements on synthetic waveforms with known answers."""

import math

import pytest

from keastep import function, settle, stress, wake
from keastep.waveform import MeasurementError, average, last_exit, load
from tests import synthetic

NS = 1e-9
LEVEL = 0.9
VCM_TAU = 10 * NS
VCM_RISE = 0.5 * NS


# Waveform files

def test_load_reads_columns(tmp_path):
    path = synthetic.write(tmp_path / "a.dat", 10 * NS, {"v(out)": lambda t: 2 * t})
    waveform = load(path, ("out",))
    assert waveform.value_at("out", 5 * NS) == pytest.approx(10 * NS)


def test_load_refuses_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        load(tmp_path / "none.dat")


@pytest.mark.parametrize("text", [
    "",
    "time out\n0 1\n",
    "out time\n0 1\n1 2\n2 3\n",
    "time out\n0 1\n1 x\n2 3\n",
    "time out\n0 1\n1 2 3\n2 3\n",
    "time out\n0 1\n2 2\n1 3\n",
    "time out\n0 1\n1 nan\n2 3\n",
])
def test_load_refuses_garbled_file(tmp_path, text):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        load(path)


def test_load_refuses_missing_column(tmp_path):
    path = synthetic.write(tmp_path / "a.dat", 10 * NS, {"out": lambda t: 0.0})
    with pytest.raises(MeasurementError):
        load(path, ("out", "phi2"))


def test_last_exit_of_exponential(tmp_path):
    path = synthetic.write(tmp_path / "a.dat", 100 * NS, {"out": synthetic.settling(0.0, 0.5, 5 * NS, 10 * NS)})
    waveform = load(path)
    expected = 10 * NS + 5 * NS * math.log(0.5 / 0.5e-3)
    assert last_exit(waveform, "out", 0.5, 0.5e-3, 10 * NS, 100 * NS) == pytest.approx(expected, abs=0.05 * NS)


def test_average_of_ramp(tmp_path):
    path = synthetic.write(tmp_path / "a.dat", 100 * NS, {"i": lambda t: t / NS})
    assert average(load(path), "i", 20 * NS, 40 * NS) == pytest.approx(30.0, rel=1e-6)


# Wake

def clock(until):
    """100 MHz clock with rising edges on whole multiples of 10 ns."""
    return synthetic.logic([(10 * NS * k, 10 * NS * k + 5 * NS) for k in range(int(until / (10 * NS)) + 1)])


def wake_waveform(path, first_tau=5 * NS, first_offset=0.0, flag_first=True, samples=9, overshoot=0.0,
                  tail_tau=8 * NS):
    en_rise, bias_rise, first_hold = 10 * NS, 30 * NS, 140 * NS
    holds = [(first_hold + 100 * NS * k, first_hold + 100 * NS * k + 60 * NS) for k in range(samples)]
    strobes = [(rise + 40.2 * NS, rise + 50.2 * NS) for rise, _ in holds]
    if not flag_first:
        strobes = strobes[1:]
    final = 0.65

    def out(time):
        for index, (rise, fall) in enumerate(holds):
            if rise <= time <= fall:
                tau = first_tau if index == 0 else 5 * NS
                target = final + (first_offset if index == 0 else 0.0)
                value = synthetic.settling(0.9, target, tau, rise)(time)
                if overshoot:
                    value -= overshoot * math.exp(-(time - rise - 30 * NS) ** 2 / (2 * NS) ** 2)
                return value
        return 0.9

    end = holds[-1][1] + 20 * NS
    signals = {
        "clk": clock(end),
        "en": synthetic.logic([(en_rise, 2000 * NS)]),
        "bias_en": synthetic.logic([(bias_rise, 2000 * NS)]),
        "phi1e": synthetic.logic([(bias_rise, first_hold - 10 * NS)] + [(fall + 5 * NS, fall + 30 * NS) for _, fall in holds]),
        "phi2": synthetic.logic(holds),
        "ready": synthetic.logic(strobes),
        "v(out)": out,
        "tail_sense": synthetic.settling(0.0, 25e-6, tail_tau, bias_rise),
        "v(xdut.vcasn)": synthetic.settling(0.3, 0.9, 4 * NS, bias_rise),
        "v(xdut.vcasp)": synthetic.settling(1.8, 0.8, 2 * NS, bias_rise),
    }
    return synthetic.write(path, end, signals)


def settled_at(hold_rise, tau):
    """Last exit from 1 mV of the final value, which samples 6 to 8 give 50 ns into a hold."""
    residue = 0.25 * math.exp(-50 * NS / (5 * NS))
    return hold_rise + tau * math.log(0.25 / (1e-3 + residue))


def test_wake_known_answer(tmp_path):
    waveform = load(wake_waveform(tmp_path / "w.dat"))
    result, final = wake.wake_time(waveform, LEVEL)
    assert final == pytest.approx(0.65 + 0.25 * math.exp(-10), abs=1e-6)
    assert result == pytest.approx(settled_at(140 * NS, 5 * NS) - 10 * NS, abs=0.1 * NS)


def test_wake_slower_first_sample(tmp_path):
    waveform = load(wake_waveform(tmp_path / "w.dat", first_tau=8 * NS))
    assert wake.wake_time(waveform, LEVEL)[0] == pytest.approx(settled_at(140 * NS, 8 * NS) - 10 * NS, abs=0.1 * NS)


def test_wake_reads_the_capture_edge(tmp_path):
    # 1.7 mV off at the capture edge and settled 9 ns later, so the first sample does not count
    waveform = load(wake_waveform(tmp_path / "w.dat", first_tau=10 * NS))
    assert wake.wake_time(waveform, LEVEL)[0] == pytest.approx(waveform.end - 10 * NS, abs=0.2 * NS)


def test_wake_counts_overshoot(tmp_path):
    waveform = load(wake_waveform(tmp_path / "w.dat", overshoot=5e-3))
    clean = 140 * NS + 5 * NS * math.log(0.25 / 1e-3) - 10 * NS
    assert wake.wake_time(waveform, LEVEL)[0] > clean + 2 * NS


def test_wake_first_sample_off_gives_run_length(tmp_path):
    waveform = load(wake_waveform(tmp_path / "w.dat", first_offset=2e-3))
    assert wake.wake_time(waveform, LEVEL)[0] == pytest.approx(waveform.end - 10 * NS, abs=0.2 * NS)


def test_wake_waits_for_ready(tmp_path):
    waveform = load(wake_waveform(tmp_path / "w.dat", flag_first=False))
    assert wake.wake_time(waveform, LEVEL)[0] == pytest.approx(settled_at(240 * NS, 5 * NS) - 10 * NS, abs=0.1 * NS)


def test_wake_refuses_truncated_run(tmp_path):
    waveform = load(wake_waveform(tmp_path / "w.dat", samples=6))
    with pytest.raises(MeasurementError):
        wake.wake_time(waveform, LEVEL)


def test_wake_refuses_disagreeing_finals(tmp_path):
    path = wake_waveform(tmp_path / "w.dat")
    lines = path.read_text().splitlines()
    header = lines[0].split()
    column = header.index("v(out)")
    rows = []
    for line in lines[1:]:
        fields = line.split()
        if float(fields[0]) > 800 * NS:
            fields[column] = f"{float(fields[column]) + 1e-3:.12e}"
        rows.append(" ".join(fields))
    path.write_text("\n".join([lines[0]] + rows) + "\n")
    with pytest.raises(MeasurementError):
        wake.wake_time(load(path), LEVEL)


def test_bias_restart_is_slowest_node(tmp_path):
    waveform = load(wake_waveform(tmp_path / "w.dat"))
    times = wake.restart_times(waveform, LEVEL)
    assert times["tail_sense"] == pytest.approx(8 * NS * math.log(100), abs=0.1 * NS)
    assert times["xdut.vcasn"] == pytest.approx(4 * NS * math.log(0.6 / (0.01 * 0.9)), abs=0.1 * NS)
    assert wake.bias_restart(waveform, LEVEL) == pytest.approx(8 * NS * math.log(100), abs=0.1 * NS)


def test_bias_restart_past_the_reset_gives_run_length(tmp_path):
    # A tail that needs 138 ns is still 3.6 % off when the first reset opens at 100 ns
    waveform = load(wake_waveform(tmp_path / "w.dat", tail_tau=30 * NS))
    assert wake.bias_restart(waveform, LEVEL) == pytest.approx(waveform.end - 30 * NS, abs=0.2 * NS)


def test_bias_restart_just_inside_the_reset(tmp_path):
    waveform = load(wake_waveform(tmp_path / "w.dat", tail_tau=20 * NS))
    assert wake.bias_restart(waveform, LEVEL) == pytest.approx(20 * NS * math.log(100), abs=0.2 * NS)


# Settling

def settle_waveform(path, tau_up, tau_down, hold=250 * NS, step=0.5, up_first=True):
    first = (20 * NS, 20 * NS + hold)
    second = (first[1] + 40 * NS, first[1] + 40 * NS + hold)
    low, high = 0.65, 0.65 + step
    pairs = [(low, high, tau_up), (high, low, tau_down)]
    if not up_first:
        pairs.reverse()

    def out(time):
        if time < first[0]:
            return pairs[0][0]
        if time <= first[1]:
            return synthetic.settling(pairs[0][0], pairs[0][1], pairs[0][2], first[0])(time)
        if time < second[0]:
            return pairs[1][0]
        return synthetic.settling(pairs[1][0], pairs[1][1], pairs[1][2], second[0])(time)

    return synthetic.write(path, second[1] + 10 * NS, {"phi2": synthetic.logic([first, second]), "out": out})


@pytest.mark.parametrize("tau_up, tau_down, up_first", [
    (4 * NS, 8 * NS, True),
    (8 * NS, 4 * NS, True),
    (4 * NS, 8 * NS, False),
    (8 * NS, 4 * NS, False),
])
def test_settle_takes_slower_direction(tmp_path, monkeypatch, tau_up, tau_down, up_first):
    settle_waveform(tmp_path / "settle.dat", tau_up, tau_down, up_first=up_first)
    monkeypatch.setenv("SIGNOFF_DVDD", "1.8")
    figures = settle.measure(tmp_path)
    expected = max(tau_up, tau_down) * math.log(0.5 / 0.5e-3)
    assert figures["settle_ns"] == pytest.approx(expected / NS, abs=0.1)
    assert figures["settle_up_ns"] == pytest.approx(tau_up * math.log(1000) / NS, abs=0.1)


def test_settle_refuses_short_hold(tmp_path, monkeypatch):
    settle_waveform(tmp_path / "settle.dat", 4 * NS, 4 * NS, hold=60 * NS)
    monkeypatch.setenv("SIGNOFF_DVDD", "1.8")
    with pytest.raises(MeasurementError):
        settle.measure(tmp_path)


def test_settle_refuses_missing_step(tmp_path, monkeypatch):
    settle_waveform(tmp_path / "settle.dat", 4 * NS, 4 * NS, step=0.05)
    monkeypatch.setenv("SIGNOFF_DVDD", "1.8")
    with pytest.raises(MeasurementError):
        settle.measure(tmp_path)


def test_settle_needs_a_logic_level(tmp_path, monkeypatch):
    settle_waveform(tmp_path / "settle.dat", 4 * NS, 4 * NS)
    monkeypatch.delenv("SIGNOFF_DVDD", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(MeasurementError):
        settle.measure(tmp_path)


# Function

def function_waveform(path, errors, flagged=None, late_kick=0.0, bias_off=None, kicks=None, rvcm=5e3, tau=VCM_TAU):
    levels = [0.65, 1.15, 0.65, 0.8, 0.95, 1.0, 1.15, 0.9]
    kicks = kicks or [0.0] * len(levels)
    start = 100 * NS
    samples = [(start + 100 * NS * k) for k in range(len(levels))]
    sampling = [(begin - 95 * NS, begin - 65 * NS) for begin in samples]
    holds = [(begin - 60 * NS, begin) for begin in samples]
    strobes = [(fall - 19.8 * NS, fall - 9.8 * NS) for _, fall in holds]
    if flagged is not None:
        strobes = strobes[:flagged] if flagged <= len(strobes) else strobes + [(holds[-1][1] + 80.2 * NS, holds[-1][1] + 90.2 * NS)]
    end = holds[-1][1] + 120 * NS

    def source(time):
        for index, (rise, fall) in enumerate(holds):
            if time < rise + 30 * NS:
                return levels[index]
        return levels[-1]

    def out(time):
        for index, (rise, fall) in enumerate(holds):
            if rise <= time <= fall:
                # Move out after the capture edge, which the measurement must not see
                return levels[index] + errors[index] + (late_kick if time > fall - 9.5 * NS else 0.0)
        return 0.9

    # Kick vcm at each phi2 edge, decaying through the source until the hold ends
    def vcm(time):
        for kick, (rise, fall) in zip(kicks, holds):
            if rise <= time <= fall:
                return 0.9 + kick * (math.exp(-(time - rise) / tau) - math.exp(-(time - rise) / VCM_RISE))
        return 0.9

    signals = {
        "clk": clock(end),
        "bias_en": synthetic.logic([(0.0, bias_off if bias_off else end + NS)]),
        "vsource": source,
        "out": out,
        "phi1": synthetic.logic(sampling),
        "phi2": synthetic.logic(holds + ([(end - 40 * NS, end - 0.5 * NS)] if flagged and flagged > len(levels) else [])),
        "ready": synthetic.logic(strobes),
        "vcmsource": lambda time: 0.9,
        "vcm": vcm,
        "rvcm": lambda time: rvcm,
    }
    signals.update({name: (lambda time: 1.8) for name in stress.SWITCHES})
    signals.update({name: (lambda time: 0.9) for name in ("xdut.p", "xdut.p2", "xdut.x", "vin")})
    return synthetic.write(path, end, signals)


@pytest.mark.parametrize("errors, worst", [
    ([1e-3, -2e-3, 0, 0, 0.5e-3, 0, 0, 3e-3], 3.0),
    ([-3e-3, 2e-3, 0, 0, 0.5e-3, 0, 0, 1e-3], 3.0),
    ([0, 0, 0, 0, 0, 0, 0, -4e-3], 4.0),
])
def test_function_worst_error(tmp_path, errors, worst):
    waveform = load(function_waveform(tmp_path / "f.dat", errors))
    result = function.held_errors(waveform, LEVEL)
    assert max(abs(error) for _, error in result) * 1e3 == pytest.approx(worst, abs=1e-6)
    assert [source for source, _ in result] == pytest.approx([0.65, 1.15, 0.65, 0.8, 0.95, 1.0, 1.15, 0.9])
    assert [error for _, error in result] == pytest.approx(errors, abs=1e-9)


def test_function_reads_the_capture_edge(tmp_path):
    errors = [1e-3, -2e-3, 0, 0, 0.5e-3, 0, 0, 3e-3]
    waveform = load(function_waveform(tmp_path / "f.dat", errors, late_kick=10e-3))
    assert [error for _, error in function.held_errors(waveform, LEVEL)] == pytest.approx(errors, abs=1e-9)


def test_function_refuses_short_burst(tmp_path):
    waveform = load(function_waveform(tmp_path / "f.dat", [0] * 8, flagged=7))
    with pytest.raises(MeasurementError):
        function.held_errors(waveform, LEVEL)


def test_function_refuses_sample_after_the_burst(tmp_path):
    waveform = load(function_waveform(tmp_path / "f.dat", [0] * 8, flagged=9))
    with pytest.raises(MeasurementError):
        function.held_errors(waveform, LEVEL)


def test_function_refuses_bias_off_at_capture(tmp_path):
    # bias_en falls 2 ns before the last capture edge at 790 ns
    waveform = load(function_waveform(tmp_path / "f.dat", [0] * 8, bias_off=788 * NS))
    with pytest.raises(MeasurementError):
        function.held_errors(waveform, LEVEL)


def test_function_refuses_input_moving_during_sampling(tmp_path):
    path = function_waveform(tmp_path / "f.dat", [0] * 8)
    lines = path.read_text().splitlines()
    column = lines[0].split().index("vsource")
    rows = []
    for line in lines[1:]:
        fields = line.split()
        if 128 * NS < float(fields[0]) < 135.5 * NS:
            fields[column] = f"{float(fields[column]) + 0.01:.12e}"
        rows.append(" ".join(fields))
    path.write_text("\n".join([lines[0]] + rows) + "\n")
    with pytest.raises(MeasurementError):
        function.held_errors(load(path), LEVEL)


# Charge from the vcm source

def kick_charges(kick, rvcm=5e3, tau=VCM_TAU):
    """Charge (C) into vcm over the hold up to the capture edge and over the whole sample.

    Each hold crosses the logic level 0.05 ns after its phi2 edge, is
    captured 50 ns later, and its sample starts with phi1 34.95 ns before
    the hold and ends 59.9 ns after it.
    """
    def area(start, stop):
        return sum(sign * constant * (math.exp(-start / constant) - math.exp(-stop / constant))
                   for sign, constant in ((1, tau), (-1, VCM_RISE)))

    return -kick / rvcm * area(0.05 * NS, 50.05 * NS), -kick / rvcm * area(0.0, 59.95 * NS)


def test_vcm_charge_known_answer(tmp_path):
    kicks = [0.06, -0.06, 0.06, 0.02, -0.01, -0.02, -0.06, 0.0]
    waveform = load(function_waveform(tmp_path / "f.dat", [0] * 8, kicks=kicks))
    charges = function.vcm_charges(waveform, LEVEL)
    print([(f"{hold * 1e12:.4f}", f"{whole * 1e12:.4f}") for hold, whole in charges])
    assert len(charges) == 8
    for (hold, whole), kick in zip(charges, kicks):
        expected_hold, expected_whole = kick_charges(kick)
        assert hold == pytest.approx(expected_hold, rel=1e-3, abs=1e-18)
        assert whole == pytest.approx(expected_whole, rel=1e-3, abs=1e-18)
    # 60 mV decaying with 10 ns through 5 kOhm moves about 0.12 pC
    assert charges[1][0] == pytest.approx(0.12e-12, rel=0.05)


@pytest.mark.parametrize("kicks, worst_hold", [
    ([0.02, -0.08, 0, 0, 0, 0, 0.05, 0], 2),
    ([0.02, 0.05, 0, 0, 0, 0, -0.08, 0], 7),
], ids=["second sample", "seventh sample"])
def test_vcm_charge_takes_the_largest_magnitude(tmp_path, monkeypatch, kicks, worst_hold):
    monkeypatch.setenv("SIGNOFF_DVDD", "1.8")
    function_waveform(tmp_path / "function.dat", [0] * 8, kicks=kicks, rvcm=2e3)
    figures = function.measure(tmp_path)
    hold, whole = kick_charges(kicks[worst_hold - 1], rvcm=2e3)
    print({name: value for name, value in figures.items() if "vcm" in name})
    assert figures["rvcm_ohm"] == 2e3
    assert figures["vcm_charge_pc"] == pytest.approx(abs(hold) * 1e12, rel=1e-3)
    assert figures["vcm_sample_charge_pc"] == pytest.approx(abs(whole) * 1e12, rel=1e-3)
    assert figures[f"sample{worst_hold}_vcm_hold_pc"] == pytest.approx(hold * 1e12, rel=1e-3)


@pytest.mark.parametrize("rvcm", [0.0, -1e3, lambda time: 1e3 if time < 500 * NS else 2e3], ids=["zero", "negative", "moving"])
def test_vcm_charge_refuses_a_bad_resistance(tmp_path, rvcm):
    path = function_waveform(tmp_path / "f.dat", [0] * 8, kicks=[0.05] * 8)
    if callable(rvcm):
        lines = path.read_text().splitlines()
        column = lines[0].split().index("rvcm")
        rows = []
        for line in lines[1:]:
            fields = line.split()
            fields[column] = f"{rvcm(float(fields[0])):.12e}"
            rows.append(" ".join(fields))
        path.write_text("\n".join([lines[0]] + rows) + "\n")
    else:
        path = function_waveform(tmp_path / "f.dat", [0] * 8, kicks=[0.05] * 8, rvcm=rvcm)
    with pytest.raises(MeasurementError, match="resistance"):
        function.vcm_charges(load(path), LEVEL)


def test_function_needs_the_vcm_columns(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DVDD", "1.8")
    path = function_waveform(tmp_path / "function.dat", [0] * 8)
    lines = path.read_text().splitlines()
    column = lines[0].split().index("rvcm")
    path.write_text("\n".join(" ".join(field for index, field in enumerate(line.split()) if index != column)
                              for line in lines) + "\n")
    with pytest.raises(MeasurementError, match="rvcm"):
        function.measure(tmp_path)


# Oxide voltage of the switches

def stress_waveform(path, x_peak):
    signals = {name: (lambda t: 1.8) for name in stress.SWITCHES}
    signals.update({name: (lambda t: 0.9) for name in ("xdut.p", "xdut.p2", "vin", "vcm", "out")})
    signals["xdut.phi1e_p"] = lambda t: 0.0
    signals["xdut.x"] = lambda t: x_peak if 4 * NS < t < 6 * NS else 0.9
    return synthetic.write(path, 10 * NS, signals)


@pytest.mark.parametrize("x_peak, excess", [(1.0, 0.0), (1.84, 0.0), (2.0, 150.0), (-0.2, 150.0)])
def test_oxide_excess(tmp_path, monkeypatch, x_peak, excess):
    monkeypatch.setenv("SIGNOFF_DVDD", "1.8")
    figures = stress.oxide_figures(load(stress_waveform(tmp_path / "s.dat", x_peak)))
    assert figures["oxide_excess_mv"] == pytest.approx(excess, abs=0.5)
