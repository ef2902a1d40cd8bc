"""Probed netlist, deck runs and the loop bench's probe check."""

import math
import pathlib
import re

import pytest

from keastep import decks, loop, noise, probe
from keastep.waveform import MeasurementError

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "probe"
HIERARCHICAL = (CASES / "hierarchical.sp").read_text()
FLAT = (CASES / "flat.sp").read_text()
PAIR_UM = 64.0


def connections(text):
    """Every device of keastep_probed as (model or value, nodes, parameters), without its name."""
    found = []
    for line in text.splitlines()[2:-1]:
        fields = line.split()
        found.append(" ".join([fields[0][0]] + fields[1:]))
    return sorted(found)


def device(text, nodes):
    return [line for line in text.splitlines() if line.split()[1:1 + len(nodes)] == nodes]


# Generator

@pytest.mark.parametrize("text", [HIERARCHICAL, FLAT], ids=["hierarchical", "flat"])
def test_probe_moves_the_inn_gates(text):
    probed, count, width = probe.probed(text, PAIR_UM)
    print(f"moved {count} gates, {width:g} um")
    assert count == 4
    assert width == pytest.approx(PAIR_UM)
    assert ".subckt keastep_probed vcm out vtail on onb vdda vss x xg" in probed
    assert len(re.findall(r"^\S+ \S+ xg \S+ vss sky130_fd_pr__nfet_01v8", probed, re.M)) == 4
    assert len(re.findall(r"^\S+ \S+ vcm \S+ vss sky130_fd_pr__nfet_01v8", probed, re.M)) == 2
    assert not re.search(r"^c\S* .*\bxg\b", probed, re.M | re.I)
    assert device(probed, ["x", "onb", "out"]) and device(probed, ["out", "on", "x"])


def test_flattened_top_matches_the_flat_extraction():
    hierarchical, _, _ = probe.probed(HIERARCHICAL, PAIR_UM)
    flat, _, _ = probe.probed(FLAT, PAIR_UM)
    print(f"{len(connections(flat))} devices in each")
    assert connections(hierarchical) == connections(flat)


def test_flattened_names_follow_the_instances():
    probed, _, _ = probe.probed(HIERARCHICAL, PAIR_UM)
    assert "xota_x1 xota_tail xg xota_d2 vss sky130_fd_pr__nfet_01v8" in probed
    assert "cxota_cw0 xota_d2 x 4.22001e-15" in probed
    assert "xreset_x0 x onb out vdda sky130_fd_pr__pfet_01v8" in probed
    assert "Cw_x x vss 10f".lower() in probed.lower()


def test_pair_width_comes_from_the_schematic():
    width = probe.pair_width()
    print(f"inn side of the schematic pair: {width:g} um")
    assert width == pytest.approx(PAIR_UM)
    assert probe.pair_width(HIERARCHICAL) == pytest.approx(PAIR_UM)
    assert probe.pair_width(HIERARCHICAL, port="inp") == pytest.approx(PAIR_UM / 2)
    with pytest.raises(probe.ProbeError):
        probe.pair_width(HIERARCHICAL, port="vcasn")


def test_first_definition_of_a_cell_is_kept():
    schematic = HIERARCHICAL.replace(".subckt keastep vcm", ".subckt keastep_ota inp inn out vtail vdda vss\nXM2 d2 inn tail vss "
                                     "sky130_fd_pr__nfet_01v8 w=32 l=1 ad=1 as=1 pd=1 ps=1\n.ends\n.subckt keastep vcm")
    _, count, width = probe.probed(schematic, PAIR_UM)
    assert (count, width) == (4, pytest.approx(PAIR_UM))


def test_schematic_top_is_added_until_the_top_is_drawn():
    cells = HIERARCHICAL.split(".subckt keastep vcm")[0]
    top = ".subckt keastep vcm" + HIERARCHICAL.split(".subckt keastep vcm")[1]
    assert probe.simulated(cells, top) == cells + "\n" + top
    assert probe.simulated(FLAT, "* never read") == FLAT


@pytest.mark.parametrize("broken", [
    HIERARCHICAL.replace("X5 tail inn d2", "X5 tail vss d2"),
    HIERARCHICAL.replace("X7 vss vss vss vss", "X7 vss inn vss vss"),
    HIERARCHICAL.replace("X0 a onb b vdda", "X0 a a b vdda"),
    FLAT.replace("X6 xota_d2 x xota_tail vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=1",
                 "X6 xota_d2 x xota_tail vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=32 l=1"),
], ids=["unit missing", "unit added", "pfet on x", "unit twice as wide"])
def test_probe_refuses_a_pair_that_differs_from_the_schematic(broken):
    with pytest.raises(probe.ProbeError) as error:
        probe.probed(broken, PAIR_UM)
    print(error.value)


@pytest.mark.parametrize("broken", [
    HIERARCHICAL.replace(".ends keastep\n", ""),
    HIERARCHICAL.replace("Cw_x x vss 10f", "D1 x vss diode"),
    HIERARCHICAL.replace("vdda vss keastep_tgate\nXCf", "vdda vss other_tgate\nXCf"),
    HIERARCHICAL.replace("Xreset x out on onb vdda vss keastep_tgate", "Xreset x out on onb vdda vss keastep_tgate m=2"),
    HIERARCHICAL.replace("Xreset x out on onb vdda vss", "Xreset x out on onb vdda"),
    HIERARCHICAL.replace("Xota vcm x out", "Xota vcm y out").replace("Xreset x out", "Xreset y out")
                .replace("XCf x out", "XCf y out").replace("Cw_x x vss", "Cw_x y vss"),
    HIERARCHICAL.replace("w=20 l=0.5", "w={2*10} l=0.5"),
    HIERARCHICAL.replace(".subckt keastep vcm", ".subckt other vcm"),
    HIERARCHICAL.replace("X1 tail inn d2 vss", "X1 tail inn d2"),
    HIERARCHICAL.replace("Cw_x x vss 10f", "Cw_x x vss ten"),
    HIERARCHICAL.replace("Cw_x x vss 10f", "Cw_x x c=10f vss"),
], ids=["no ends", "diode", "unknown cell", "parameters on a cell", "ports short", "no net x", "expression",
        "no top", "transistor with three nodes", "garbled value", "node after a parameter"])
def test_probe_refuses_what_it_cannot_read(broken):
    with pytest.raises(ValueError) as error:
        probe.probed(broken, PAIR_UM)
    print(error.value)


def test_probe_writes_from_a_netlist_file(tmp_path, monkeypatch):
    cells = tmp_path / "cells.spice"
    cells.write_text(FLAT)
    count, width = probe.write(cells, tmp_path / "run" / "keastep_probed.sp")
    assert (count, width) == (4, pytest.approx(PAIR_UM))
    assert (tmp_path / "run" / "keastep_probed.sp").read_text().startswith("* keastep flattened")


# Decks

def test_deck_gets_header_and_netlist(tmp_path, monkeypatch):
    source = tmp_path / "bench.sp"
    source.write_text("Bench title\n.include keastep_probed.sp\nR1 a 0 1k\n.end\n")
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    deck = decks.write(tmp_path / "run", "bench", source)
    lines = deck.read_text().splitlines()
    assert lines[:4] == ["Bench title", ".include /run/header.spice", ".include /run/cells.spice", ".include keastep_probed.sp"]
    assert decks.write(tmp_path / "run", "other", source, "Other title").read_text().startswith("Other title\n")


def test_deck_without_title_or_environment_fails(tmp_path, monkeypatch):
    source = tmp_path / "bench.sp"
    source.write_text(".include keastep_probed.sp\n")
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    with pytest.raises(MeasurementError):
        decks.write(tmp_path, "bench", source)
    with pytest.raises(MeasurementError):
        decks.write(tmp_path, "bench", tmp_path / "missing.sp")
    monkeypatch.delenv("SIGNOFF_NETLIST")
    source.write_text("Title\n")
    with pytest.raises(MeasurementError):
        decks.write(tmp_path, "bench", source)


@pytest.mark.parametrize("log, failure", [
    ("Note: Compatibility modes selected: hs a\nhold_out_v = 0.9\n", None),
    ("hold_out_v = 0.2\nerror: out sits at 0.2 V in hold\n", "error: out sits at 0.2 V in hold"),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n", "doAnalyses: TRAN:  Timestep too small; time = 1e-9"),
    ("Error: measure  hold_fc  :  failed!\n", "Error: measure  hold_fc  :  failed!"),
])
def test_failed_finds_the_first_failure(log, failure):
    assert decks.failed(log) == failure


def test_echoed_reads_the_last_value():
    output = "beta_hold = 0.35\nbeta_hold = 0.396844\nbeta_lf = nan\n"
    assert decks.echoed(output, "beta_hold") == pytest.approx(0.396844)
    for name in ("beta_lf", "pm_hold_deg"):
        with pytest.raises(MeasurementError):
            decks.echoed(output, name)


# Probe check

def test_probe_check_known_answer():
    expected, difference = loop.probe_check("hold", 61.0, 69.227, 0.396844)
    print(f"A times beta {expected:.3f} dB, difference {difference:+.3f} dB")
    assert expected == pytest.approx(69.227 + 20 * math.log10(0.396844))
    assert expected == pytest.approx(61.2, abs=0.01)
    assert difference == pytest.approx(61.0 - expected)
    halved, _ = loop.probe_check("hold", 61.0, 69.227, 0.396844 / 2)
    assert expected - halved == pytest.approx(6.02, abs=0.01)


@pytest.mark.parametrize("beta", [0.0, -0.4, 1.5, math.nan])
def test_probe_check_refuses_a_feedback_factor_out_of_range(beta):
    with pytest.raises(MeasurementError):
        loop.probe_check("hold", 61.0, 69.227, beta)


def test_probe_check_refuses_a_gain_that_is_not_finite():
    with pytest.raises(MeasurementError):
        loop.probe_check("reset", math.nan, 69.227, 1.0)


@pytest.mark.parametrize("difference, passes", [(0.99, True), (-0.99, True), (1.01, False), (-1.01, False), (math.nan, False)])
def test_verify_fails_above_one_db_either_way(difference, passes):
    if passes:
        loop.verify("hold", difference)
    else:
        with pytest.raises(MeasurementError):
            loop.verify("hold", difference)


# Loop command with canned deck runs

LOOP_OUTPUT = """hold_out_v = 0.899896
reset_out_v = 0.899913
hold_lf_gain_db = {hold}
reset_lf_gain_db = 69.2318
pm_hold_deg = 70.9391
pm_reset_deg = 75.4087
fc_hold_mhz = 56.9361
fc_reset_mhz = 86.6754
beta_lf = 0.999962
beta_hold = 0.396844
"""


def run_loop(tmp_path, monkeypatch, hold_db):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(FLAT)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    outputs = {"loop.sp": LOOP_OUTPUT.format(hold=hold_db), "ota_ac.sp": "gain_mid_db = 69.227\n"}
    monkeypatch.setattr(decks, "run", lambda deck: outputs[pathlib.Path(deck).name])
    loop.main()


def test_loop_prints_the_probe_check(tmp_path, monkeypatch, capsys):
    run_loop(tmp_path, monkeypatch, 69.2315)
    printed = capsys.readouterr().out
    print(printed)
    assert "probe_gates = 4\n" in printed
    assert "pm_hold_deg = 70.9391\n" in printed
    assert "hold_probe_difference_db = 0.0048\n" in printed
    assert (tmp_path / "run" / "keastep_probed.sp").is_file()
    assert (tmp_path / "run" / "ota_ac" / "ota_ac.sp").is_file()


def test_loop_fails_on_a_hold_loop_short_of_a_times_beta(tmp_path, monkeypatch, capsys):
    with pytest.raises(MeasurementError, match="hold loop gain at low frequency is -2.20 dB"):
        run_loop(tmp_path, monkeypatch, 67.0315)
    assert "hold_probe_difference_db = -2.1952\n" in capsys.readouterr().out


def test_loop_fails_when_a_deck_fails(tmp_path, monkeypatch):
    def failing(deck):
        raise MeasurementError(f"ngspice failed on {pathlib.Path(deck).name}")
    monkeypatch.setattr(decks, "run", failing)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(FLAT)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    with pytest.raises(MeasurementError, match="ngspice failed"):
        loop.main()


def run_noise(tmp_path, monkeypatch, output):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(HIERARCHICAL)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setattr(decks, "run", lambda deck: output)
    noise.main()


def test_noise_prints_its_terms(tmp_path, monkeypatch, capsys):
    run_noise(tmp_path, monkeypatch, "sampling_uv = 64.374\nhold_uv = 227.99\nreset_uv = 147.11\nnoise_uv = 278.86\n")
    printed = capsys.readouterr().out
    assert printed.splitlines() == ["sampling_uv = 64.374", "hold_uv = 227.99", "reset_uv = 147.11", "noise_uv = 278.86"]
    deck = (tmp_path / "run" / "noise.sp").read_text()
    assert re.search(r"^Xhold .* hx hx keastep_probed$", deck, re.M)


def test_noise_without_a_term_fails(tmp_path, monkeypatch):
    with pytest.raises(MeasurementError, match="no reset_uv"):
        run_noise(tmp_path, monkeypatch, "sampling_uv = 64.374\nhold_uv = 227.99\nnoise_uv = 278.86\n")
