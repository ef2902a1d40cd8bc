"""Model bench parts, and the real-number model against its own equation."""

import math
import pathlib
import shutil
import subprocess

import pytest

from keastep.waveform import MeasurementError
from model.calibrate import TRACK_FLOOR, loop_figures, stimulus, table_value, tracking_table

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"
SOURCES = [ROOT / "rtl" / "keastep_seq.sv", ROOT / "model" / "keastep_model.sv", ROOT / "model" / "keastep_burst_tb.sv"]

def test_loop_fit_gives_back_its_pole():
    # One integrator of 40 MHz and a pole at 120 MHz
    unity, pole, beta = 40e6, 120e6, 0.4
    crossover = unity / math.sqrt(1 + (40e6 / pole) ** 2)
    for _ in range(50):
        crossover = unity / math.sqrt(1 + (crossover / pole) ** 2)
    margin = 90 - math.degrees(math.atan(crossover / pole))
    output = f"fc_hold_mhz = {crossover / 1e6}\npm_hold_deg = {margin}\nbeta_hold = {beta}\n"
    figures = loop_figures(output)
    assert figures["p2"] == pytest.approx(pole, rel=1e-6)
    assert figures["gbw"] == pytest.approx(unity / beta, rel=1e-6)


def test_loop_fit_refuses_a_margin_past_ninety_degrees():
    with pytest.raises(MeasurementError):
        loop_figures("fc_hold_mhz = 40\npm_hold_deg = 95\nbeta_hold = 0.4\n")


FIGURES = {"cs": 1e-12, "cs2": 1e-12, "cf": 0.95e-12, "cxo": 0.05e-12, "beta": 0.35, "beta_gain2": 0.28,
           "vos": 0.2e-3, "vos_gain2": -0.1e-3}
GAINS = {0.6: 1000.0, 1.2: 3000.0}


def track_output(gain, shares):
    """Track deck lines whose samples keep the given shares of vin - vcm."""
    lines = []
    offset = FIGURES["vos_gain2" if gain == 2 else "vos"]
    beta = FIGURES["beta_gain2" if gain == 2 else "beta"]
    for number, (level, share) in enumerate(zip((0.79, 0.83, 0.88, 0.92, 0.97, 1.01), shares), start=1):
        moved = gain * (level - 0.9)
        held = 0.9 + offset + moved * (1 - 1 / (table_value(GAINS, 0.9 + offset + moved) * beta)) * (1 - share)
        lines += [f"track_level_v{number} = {level}", f"track_held_v{number} = {held:.9f}"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("gain, window_ns", [(1, 25.0), (2, 30.0)])
def test_tracking_table_gives_back_each_share(gain, window_ns):
    shares = (2e-3, 1e-3, 4e-3, 8e-3, 3e-3, 5e-4)
    table = tracking_table(track_output(gain, shares), FIGURES, GAINS, gain - 1)
    assert [level for level, _ in table] == [0.79, 0.83, 0.88, 0.92, 0.97, 1.01]
    for (_, tau), share in zip(table, shares):
        assert tau * 1e9 == pytest.approx(window_ns / math.log(1 / share), rel=1e-3)


def test_tracking_table_bounds_a_sample_past_vin():
    table = tracking_table(track_output(2, (1e-3, -1e-3, 1e-3, 1e-3, 1e-3, 1e-3)), FIGURES, GAINS, 1)
    assert table[1][1] == pytest.approx(30e-9 / math.log(1 / TRACK_FLOOR), rel=1e-9)


@pytest.mark.parametrize("text", ["", "track_level_v1 = 0.79\n", "track_level_v1 = 0.79\ntrack_held_v1 = x\n"])
def test_tracking_table_refuses_a_short_or_garbled_deck(text):
    with pytest.raises(MeasurementError):
        tracking_table(text, FIGURES, GAINS, 1)


def test_tracking_table_refuses_a_sample_that_tracked_nothing():
    with pytest.raises(MeasurementError):
        tracking_table(track_output(2, (1e-3, 1e-3, 1.0, 1e-3, 1e-3, 1e-3)), FIGURES, GAINS, 1)


def test_stimulus_changes_each_level_inside_a_hold():
    points, stop = stimulus((0.65, 1.15, 0.8))
    assert points == [(0.0, 0.65), (192.7, 0.65), (193.7, 1.15), (292.7, 1.15), (293.7, 0.8)]
    assert stop == pytest.approx(452.7)


def held_level(parameters, vin, gain=1, vcm=0.9):
    """Held output from the model's equation, for the parameter files of the cases."""
    suffix = "_gain2" if gain == 2 else ""
    table = dict(parameters["gain" + suffix])
    levels = sorted(table)
    capacitance = parameters["cs"] + (parameters["cs2"] if gain == 2 else 0.0)
    share = capacitance / (parameters["cf"] + parameters["cxo"])
    offset = parameters["vos" + suffix]
    ideal = vcm + offset + share * (vin - vcm)
    if ideal <= levels[0]:
        chord = table[levels[0]]
    elif ideal >= levels[-1]:
        chord = table[levels[-1]]
    else:
        upper = next(level for level in levels if level >= ideal)
        lower = levels[levels.index(upper) - 1]
        chord = table[lower] + (table[upper] - table[lower]) * (ideal - lower) / (upper - lower)
    return vcm + offset + share * (vin - vcm) * (1 - 1 / (chord * parameters["beta" + suffix]))


def read_parameters(path):
    parameters = {"gain": [], "gain_gain2": []}
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if fields[0] in ("gain", "gain_gain2"):
            parameters[fields[0]].append((float(fields[1]), float(fields[2])))
        else:
            parameters[fields[0]] = float(fields[1])
    return parameters


@pytest.fixture(scope="module")
def burst(tmp_path_factory):
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not installed")
    binary = tmp_path_factory.mktemp("model") / "burst.vvp"
    print("compiling the model's burst testbench")
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "keastep_burst_tb", "-o", str(binary)] + [str(source) for source in SOURCES],
                   check=True)
    return binary


def run_burst(binary, parameters, stimulus="levels.stimulus"):
    print(f"running the model with {parameters.name} on {stimulus}")
    result = subprocess.run(["vvp", "-n", str(binary), f"+keastep_params={parameters}", f"+stimulus={CASES / stimulus}"],
                            capture_output=True, text=True)
    samples = [float(line.split()[3]) for line in result.stdout.splitlines() if line.startswith("sample ")]
    return result, samples


LEVELS = {1: (0.65, 1.15, 0.8, 1.0, 0.9), 2: (0.775, 1.025, 0.85, 0.95, 0.9)}
STIMULI = {1: "levels.stimulus", 2: "levels_gain2.stimulus"}


@pytest.mark.parametrize("name, gain", [("ideal.params", 1), ("finite_gain.params", 1),
                                        ("ideal.params", 2), ("finite_gain.params", 2)])
def test_model_holds_its_equation(burst, name, gain):
    result, samples = run_burst(burst, CASES / name, STIMULI[gain])
    assert result.returncode == 0, result.stdout + result.stderr
    parameters = read_parameters(CASES / name)
    assert len(samples) == len(LEVELS[gain])
    for held, vin in zip(samples, LEVELS[gain]):
        assert held == pytest.approx(held_level(parameters, vin, gain), abs=2e-6)


@pytest.mark.parametrize("gain, tau_ns", [(1, 10.0), (2, 20.0)])
def test_model_tracks_with_the_time_constant_of_its_gain(burst, gain, tau_ns):
    # Each sample tracks vin from vcm from the phi1 rise to the phi1e fall:
    # 25 ns in gain 1 and 30 ns in gain 2, which tracks from the start of the
    # sample. The first sample of gain 1 tracks through the 80 ns wake, while
    # gain 2 holds its plates on vcm until 30 ns before the first phi1e fall.
    result, samples = run_burst(burst, CASES / "slow_track.params", STIMULI[gain])
    assert result.returncode == 0, result.stdout + result.stderr
    assert len(samples) == len(LEVELS[gain])
    for number, (held, vin) in enumerate(zip(samples, LEVELS[gain])):
        tracking = 30.0 if gain == 2 else 80.0 if number == 0 else 25.0
        tracked = 1 - math.exp(-tracking / tau_ns)
        assert held == pytest.approx(0.9 + gain * (vin - 0.9) * tracked, abs=5e-5)


@pytest.mark.parametrize("gain", [1, 2])
def test_model_tracks_with_the_time_constant_at_the_level_of_vin(burst, gain):
    # The tables run from 5 to 17 ns (gain 1) and 8 to 26 ns (gain 2) over
    # 0.6 to 1.2 V, so a sample at a higher input keeps more of its start
    result, samples = run_burst(burst, CASES / "sloped_track.params", STIMULI[gain])
    assert result.returncode == 0, result.stdout + result.stderr
    low, high = {1: (5.0, 17.0), 2: (8.0, 26.0)}[gain]
    for number, (held, vin) in enumerate(zip(samples, LEVELS[gain])):
        tau_ns = low + (high - low) * (vin - 0.6) / 0.6
        tracking = 30.0 if gain == 2 else 80.0 if number == 0 else 25.0
        tracked = 1 - math.exp(-tracking / tau_ns)
        assert held == pytest.approx(0.9 + gain * (vin - 0.9) * tracked, abs=5e-5)


@pytest.mark.parametrize("name", ["missing.params", "missing_gain2.params", "one_gain2_level.params", "missing_track.params"])
def test_model_refuses_a_missing_parameter(burst, name):
    result, _ = run_burst(burst, CASES / name)
    assert "FATAL" in result.stdout + result.stderr


def test_burst_refuses_a_garbled_gain2_line(burst):
    result, samples = run_burst(burst, CASES / "ideal.params", "garbled_gain2.stimulus")
    assert "FATAL" in result.stdout + result.stderr
    assert samples == []


def test_model_is_unknown_before_its_restart(burst):
    # A restart of 138 ns outlasts the first reset, so only that sample is unknown
    result, samples = run_burst(burst, CASES / "slow_restart.params")
    assert result.returncode == 0
    assert math.isnan(samples[0])
    assert samples[1] == pytest.approx(1.15, abs=1e-5)
