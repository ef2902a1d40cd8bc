"""Phase margins read from the loop bench's loop gains."""

import cmath
import math
import pathlib

import pytest

from keastep import decks, loop
from keastep.waveform import MeasurementError

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "loop"
FREQUENCY = [10 * 10 ** (step / 40) for step in range(361)]


def gain(a0, poles, frequency):
    value = complex(a0)
    for pole in poles:
        value /= 1 + 1j * frequency / pole
    return value


def sampled(a0, poles):
    """dB and wrapped phase (deg) of a loop gain with real poles, 40 points a decade from 10 Hz to 10 GHz."""
    values = [gain(a0, poles, frequency) for frequency in FREQUENCY]
    return [20 * math.log10(abs(value)) for value in values], [math.degrees(cmath.phase(value)) for value in values]


def exact_margin(a0, poles):
    """Margin (deg) and crossover (Hz) of the same loop, solved on a continuous frequency."""
    low, high = 10.0, 10e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(gain(a0, poles, middle)) > 1 else (low, middle)
    margin = 180 - sum(math.degrees(math.atan(low / pole)) for pole in poles)
    return margin, low


def continuous(phase):
    drawn = [phase[0]]
    for before, after in zip(phase, phase[1:]):
        drawn.append(drawn[-1] + loop.turns(after - before))
    return drawn


def write_loops(folder, loops):
    """Write a loop.dat as the bench does, from (a0, poles) by loop name."""
    columns = {}
    for name, (a0, poles) in loops.items():
        columns[f"{name}_db"], columns[f"{name}_phase"] = sampled(a0, poles)
    folder.mkdir(parents=True, exist_ok=True)
    lines = [" ".join(["frequency"] + list(columns))]
    for index, frequency in enumerate(FREQUENCY):
        lines.append(" ".join(f"{value:.10e}" for value in [frequency] + [column[index] for column in columns.values()]))
    (folder / "loop.dat").write_text("\n".join(lines) + "\n")
    return folder


# One integrating pole and a second pole: 72.4 deg at 57.2 MHz
TWO_POLES = (3000.0, (20e3, 180e6))
# Three equal poles: the loop lags 232.7 deg at its crossover
THREE_POLES = (100.0, (10e6, 10e6, 10e6))


# Known answers

def test_margin_of_a_two_pole_loop():
    gain_db, phase = sampled(*TWO_POLES)
    margin, crossover = loop.phase_margin("hold", FREQUENCY, gain_db, phase)
    expected, expected_crossover = exact_margin(*TWO_POLES)
    print(f"read {margin:.3f} deg at {crossover / 1e6:.3f} MHz, exact {expected:.3f} deg at {expected_crossover / 1e6:.3f} MHz")
    assert expected == pytest.approx(72.4, abs=0.1)
    assert margin == pytest.approx(expected, abs=0.02)
    assert crossover == pytest.approx(expected_crossover, rel=2e-3)


@pytest.mark.parametrize("start, turn", [(1e6, 360.0), (1e6, -360.0), (10.0, 720.0), ("crossover", 360.0)],
                         ids=["turn up at 1 MHz", "turn down at 1 MHz", "two turns throughout", "turn at the crossover"])
def test_whole_turns_before_the_crossover_leave_the_margin(start, turn):
    gain_db, phase = sampled(*TWO_POLES)
    if start == "crossover":
        first = next(index for index, value in enumerate(gain_db) if value <= 0)
    else:
        first = next(index for index, frequency in enumerate(FREQUENCY) if frequency >= start)
    stepped = [value + (turn if index >= first else 0.0) for index, value in enumerate(phase)]
    print(f"phase moved by {turn:+.0f} deg from {FREQUENCY[first]:.3g} Hz on")
    margin, _ = loop.phase_margin("hold", FREQUENCY, gain_db, stepped)
    assert margin == pytest.approx(exact_margin(*TWO_POLES)[0], abs=0.02)


@pytest.mark.parametrize("unwrap", [False, True], ids=["wrapped", "continuous"])
def test_unstable_loop_reads_negative(unwrap):
    gain_db, phase = sampled(*THREE_POLES)
    margin, _ = loop.phase_margin("reset", FREQUENCY, gain_db, continuous(phase) if unwrap else phase)
    expected, _ = exact_margin(*THREE_POLES)
    print(f"read {margin:.2f} deg, exact {expected:.2f} deg")
    assert expected == pytest.approx(-52.7, abs=0.1)
    assert margin == pytest.approx(expected, abs=0.05)


def test_bench_run_with_vcm_from_5_kohm():
    # The loop bench at tt on the extracted macro with --at rvcm=5k. The hold
    # loop broken at the gates leads through +180 deg at 5.6 MHz, so its
    # continuous phase gave a margin of 427 deg.
    figures = loop.margins(CASES / "rvcm_5k")
    print(figures)
    assert figures["pm_hold_deg"] == pytest.approx(67.129, abs=1e-3)
    assert figures["fc_hold_mhz"] == pytest.approx(52.371, abs=1e-3)
    assert figures["pm_hold_output_deg"] == pytest.approx(80.032, abs=1e-3)
    assert figures["pm_reset_deg"] == pytest.approx(76.993, abs=1e-3)
    assert figures["pm_reset_output_deg"] == pytest.approx(76.835, abs=1e-3)


@pytest.mark.parametrize("margin", [427.3, 180.5, 540.0, -180.0, math.nan, math.inf])
def test_margin_outside_a_half_turn_is_an_error(margin):
    with pytest.raises(MeasurementError, match="whole turn"):
        loop.checked_margin("hold", margin)


def test_margin_of_half_a_turn_is_kept():
    assert loop.checked_margin("hold", 180.0) == 180.0
    assert loop.turns(180.0) == 180.0
    assert loop.turns(-180.0) == 180.0
    assert loop.turns(427.3) == pytest.approx(67.3)
    assert loop.turns(-190.0) == pytest.approx(170.0)


# Loops read from one file

@pytest.mark.parametrize("order", [("hold", "reset", "hold_output", "reset_output"),
                                   ("reset_output", "hold_output", "reset", "hold")], ids=["forward", "reversed"])
def test_each_loop_keeps_its_own_margin(tmp_path, order):
    # Four unequal loops, written to the file in either order
    loops = {"hold": (3000.0, (20e3, 60e6)), "reset": (3000.0, (20e3, 180e6)),
             "hold_output": (3000.0, (20e3, 120e6)), "reset_output": THREE_POLES}
    figures = loop.margins(write_loops(tmp_path, {name: loops[name] for name in order}))
    print(figures)
    for name, (a0, poles) in loops.items():
        margin, crossover = exact_margin(a0, poles)
        assert figures[f"pm_{name}_deg"] == pytest.approx(margin, abs=0.05)
        assert figures[f"fc_{name}_mhz"] == pytest.approx(crossover / 1e6, rel=2e-3)
    assert figures["pm_hold_deg"] < figures["pm_hold_output_deg"] < figures["pm_reset_deg"]
    assert figures["pm_reset_output_deg"] < 0


def test_deck_run_adds_the_margins_to_its_log(tmp_path, monkeypatch):
    folder = write_loops(tmp_path / "run", {name: TWO_POLES for name in loop.LOOPS})
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    (tmp_path / "cells.spice").write_text("")
    source = tmp_path / "bench.sp"
    source.write_text("Loop reader\nR1 a 0 1k\nV1 a 0 1\n.control\nop\n.endc\n.end\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    deck = decks.write(folder, "loop", source, reader=loop.margins)
    output = decks.run(deck)
    assert decks.echoed(output, "pm_hold_deg") == pytest.approx(exact_margin(*TWO_POLES)[0], abs=0.02)
    assert "pm_reset_output_deg = " in deck.with_suffix(".log").read_text()


# Data that gives no margin

def broken(change):
    gain_db, phase = sampled(*TWO_POLES)
    frequency = list(FREQUENCY)
    change(frequency, gain_db, phase)
    return frequency, gain_db, phase


@pytest.mark.parametrize("change, message", [
    (lambda f, g, p: g.__setitem__(slice(None), [value + 80 for value in g]), "never falls through 0 dB"),
    (lambda f, g, p: g.__setitem__(0, -1.0), "no crossover"),
    (lambda f, g, p: p.__setitem__(slice(None), [value + 180 for value in p]), "not negative feedback"),
    (lambda f, g, p: p.__setitem__(slice(next(i for i, v in enumerate(g) if v <= 0), None),
                                   [value - 90 for value in p[next(i for i, v in enumerate(g) if v <= 0):]]), "too far"),
    (lambda f, g, p: g.__setitem__(100, math.nan), "not finite"),
    (lambda f, g, p: f.__setitem__(101, f[99]), "do not rise"),
    (lambda f, g, p: p.pop(), "phases"),
], ids=["no crossover", "no gain at low frequency", "positive feedback", "phase jump at the crossover", "nan",
        "frequency steps back", "short phase"])
def test_loop_gain_without_a_margin_fails(change, message):
    with pytest.raises(MeasurementError, match=message):
        loop.phase_margin("hold", *broken(change))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        loop.margins(tmp_path)


@pytest.mark.parametrize("edit, message", [
    (lambda lines: [lines[0].replace("reset_output_phase", "reset_output_ph")] + lines[1:], "no column"),
    (lambda lines: lines[:50] + [lines[50].replace("e+0", "x+0", 1)] + lines[51:], "not a number"),
    (lambda lines: lines[:50] + [" ".join(lines[50].split()[:-1])] + lines[51:], "columns"),
    (lambda lines: lines[:1], "fewer than two rows"),
    (lambda lines: ["time" + lines[0][len("frequency"):]] + lines[1:], "header"),
], ids=["missing column", "garbled field", "short row", "no data", "transient file"])
def test_garbled_file_fails(tmp_path, edit, message):
    folder = write_loops(tmp_path, {name: TWO_POLES for name in loop.LOOPS})
    lines = (folder / "loop.dat").read_text().splitlines()
    (folder / "loop.dat").write_text("\n".join(edit(lines)) + "\n")
    with pytest.raises(MeasurementError, match=message):
        loop.margins(folder)
