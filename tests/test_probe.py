"""Probed netlist, deck runs and the loop bench's probe check."""

import math
import pathlib
import re

import pytest

from keastep import decks, loop, netlist, noise, probe
from keastep.waveform import MeasurementError

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "probe"
HIERARCHICAL = (CASES / "hierarchical.sp").read_text()
FLAT = (CASES / "flat.sp").read_text()
PAIR_UM = 64.0
CASCODES = {("nfet", "vcasn"): (4, 96.0), ("pfet", "vcasp"): (4, 56.0)}


def probed(text, pair_um=PAIR_UM, cascodes=CASCODES):
    return probe.probed(netlist.subcircuits(text), pair_um, cascodes)


def connections(text):
    """Every device of keastep_probed as (model or value, nodes, parameters), without its name."""
    found = []
    for line in text.splitlines()[2:-1]:
        fields = line.split()
        found.append(" ".join([fields[0][0]] + fields[1:]))
    return sorted(found)


# Generator

@pytest.mark.parametrize("text", [HIERARCHICAL, FLAT], ids=["hierarchical", "flat"])
def test_probe_moves_the_inn_gates_and_the_output_cascodes(text):
    result = probed(text)
    print(f"moved {result.gates} gates, {result.gate_width:g} um, and {result.outputs}")
    assert (result.gates, result.gate_width) == (4, pytest.approx(PAIR_UM))
    assert result.outputs == CASCODES
    assert result.output_fingers == 8
    probed_text = result.text
    assert ".subckt keastep_probed vcm out vtail vcasn vcasp on onb vdda vss x xg xo" in probed_text
    assert len(re.findall(r"^\S+ \S+ xg \S+ vss sky130_fd_pr__nfet_01v8", probed_text, re.M)) == 4
    assert len(re.findall(r"^\S+ \S+ vcm \S+ vss sky130_fd_pr__nfet_01v8", probed_text, re.M)) == 2
    assert not re.search(r"^c\S* .*\bx[go]\b", probed_text, re.M | re.I)
    assert len(re.findall(r"^\S+ xo vcasn \S+ vss |^\S+ \S+ vcasn xo vss ", probed_text, re.M)) == 4
    assert len(re.findall(r"^\S+ xo vcasp \S+ vdda |^\S+ \S+ vcasp xo vdda ", probed_text, re.M)) == 4

    # Keep the reset gate, Cf and the diode-side cascodes where they were
    assert len(re.findall(r"^\S+ x onb out vdda |^\S+ out on x vss ", probed_text, re.M)) == 2
    assert re.search(r"^\S+ x out sky130_fd_pr__cap_mim_m3_1 ", probed_text, re.M)
    assert re.search(r"^\S+ xota_d5 vcasn xota_d1 vss ", probed_text, re.M)
    assert re.search(r"^\S+ xota_d5 vcasp xota_s5 vdda ", probed_text, re.M)
    assert not re.search(r"^\S+ out vcas[np] |^\S+ \S+ vcas[np] out ", probed_text, re.M)
    assert len([line for line in probed_text.splitlines()[2:-1] if "out" in line.split()]) == 5


def test_flattened_top_matches_the_flat_extraction():
    hierarchical, flat = probed(HIERARCHICAL).text, probed(FLAT).text
    print(f"{len(connections(flat))} devices in each")
    assert connections(hierarchical) == connections(flat)


def test_flattened_names_follow_the_instances():
    probed_text = probed(HIERARCHICAL).text
    assert "xota_x1 xota_tail xg xota_d2 vss sky130_fd_pr__nfet_01v8" in probed_text
    assert "xota_x10 xo vcasn xota_d2 vss sky130_fd_pr__nfet_01v8" in probed_text
    assert "xota_x14 xota_s6 vcasp xo vdda sky130_fd_pr__pfet_01v8" in probed_text
    assert "cxota_cw0 xota_d2 x 4.22001e-15" in probed_text
    assert "xreset_x0 x onb out vdda sky130_fd_pr__pfet_01v8" in probed_text
    assert "cw_x x vss 10f" in probed_text


def test_pair_width_comes_from_the_schematic():
    width = probe.pair_width()
    print(f"inn side of the schematic pair: {width:g} um")
    assert width == pytest.approx(PAIR_UM)
    assert probe.pair_width(HIERARCHICAL) == pytest.approx(PAIR_UM)
    assert probe.pair_width(HIERARCHICAL, port="inp") == pytest.approx(PAIR_UM / 2)
    with pytest.raises(probe.ProbeError):
        probe.pair_width(HIERARCHICAL, port="vtail2")


def test_cascodes_come_from_the_schematic():
    sizes = probe.cascodes()
    print(f"output cascodes of the schematic: {sizes}")
    assert sizes == {("nfet", "vcasn"): (4, pytest.approx(96.0)), ("pfet", "vcasp"): (4, pytest.approx(56.0))}
    assert probe.cascodes(HIERARCHICAL) == CASCODES
    assert probe.cascodes(HIERARCHICAL, gates=("vcasn",)) == {("nfet", "vcasn"): (4, 96.0)}
    with pytest.raises(probe.ProbeError, match="no transistor of keastep_ota"):
        probe.cascodes(HIERARCHICAL, port="tail")
    with pytest.raises(probe.ProbeError, match="no subcircuit"):
        probe.cascodes(HIERARCHICAL, cell="keastep_bias")


def test_schematic_top_is_added_until_the_top_is_drawn():
    cells = HIERARCHICAL.split(".subckt keastep vcm")[0]
    simulated = probe.simulated(cells)
    assert simulated["keastep"] == netlist.subcircuits(probe.SCHEMATIC_TOP.read_text())["keastep"]
    assert simulated["keastep_ota"] == netlist.subcircuits(HIERARCHICAL)["keastep_ota"]
    assert probe.simulated(FLAT) == netlist.subcircuits(FLAT)


@pytest.mark.parametrize("broken", [
    HIERARCHICAL.replace("X5 tail inn d2", "X5 tail vss d2"),
    HIERARCHICAL.replace("X7 vss vss vss vss", "X7 vss inn vss vss"),
    HIERARCHICAL.replace("X0 a onb b vdda", "X0 a a b vdda"),
    FLAT.replace("X6 xota_d2 x xota_tail vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=1",
                 "X6 xota_d2 x xota_tail vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=32 l=1"),
], ids=["unit missing", "unit added", "pfet on x", "unit twice as wide"])
def test_probe_refuses_a_pair_that_differs_from_the_schematic(broken):
    with pytest.raises(probe.ProbeError) as error:
        probed(broken)
    print(error.value)


@pytest.mark.parametrize("changed", [
    FLAT.replace("xota_d2 vcasn out vss sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.29 as=3.48 ps=24.29 w=24",
                 "xota_d2 vcasn out vss sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.29 as=3.48 ps=24.29 w=24.2"),
    FLAT.replace("out vcasp xota_s6 vdda sky130_fd_pr__pfet_01v8 ad=2.03 pd=14.29 as=2.03 ps=14.29 w=14",
                 "out vcasp xota_s6 vdda sky130_fd_pr__pfet_01v8 ad=2.03 pd=14.29 as=2.03 ps=14.29 w=13.9"),
], ids=["nfet 0.4 % wide", "pfet 0.4 % narrow"])
def test_probe_takes_cascodes_within_a_percent(changed):
    result = probed(changed)
    print(f"moved {result.outputs}")
    assert result.output_fingers == 8


@pytest.mark.parametrize("broken", [
    FLAT.replace("X14 xota_d2 vcasn out vss", "X14 xota_d2 vcasn xota_d9 vss"),
    FLAT.replace("X17 xota_s6 vcasp out vdda", "X17 xota_s6 vcasp xota_s7 vdda"),
    FLAT.replace(".ends keastep", "X23 out vcasn xota_d2 vss sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.29 as=3.48 ps=24.29 w=24 l=1\n"
                 ".ends keastep"),
    FLAT.replace(".ends keastep", "X23 xota_s6 vcasp out vdda sky130_fd_pr__pfet_01v8 ad=2.03 pd=14.29 as=2.03 ps=14.29 w=14 l=0.5\n"
                 ".ends keastep"),
    FLAT.replace("xota_d2 vcasn out vss sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.29 as=3.48 ps=24.29 w=24",
                 "xota_d2 vcasn out vss sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.29 as=3.48 ps=24.29 w=24.5"),
    FLAT.replace("out vcasp xota_s6 vdda sky130_fd_pr__pfet_01v8 ad=2.03 pd=14.29 as=2.03 ps=14.29 w=14",
                 "out vcasp xota_s6 vdda sky130_fd_pr__pfet_01v8 ad=2.03 pd=14.29 as=2.03 ps=14.29 w=13.6"),
    FLAT.replace("X10 out vcasn xota_d2 vss sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.29 as=3.48 ps=24.29 w=24 l=1",
                 "X10 out vcasn xota_d2 vss sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.29 as=3.48 ps=24.29 w=12 l=1\n"
                 "X23 out vcasn xota_d2 vss sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.29 as=3.48 ps=24.29 w=12 l=1"),
    FLAT.replace("X16 out vcasp xota_s6 vdda sky130_fd_pr__pfet_01v8", "X16 out vcasn xota_s6 vdda sky130_fd_pr__pfet_01v8"),
    FLAT.replace("X14 xota_d2 vcasn out vss", "X14 out vcasn out vss"),
    HIERARCHICAL.replace("Xota vcm x out vtail", "Xota vcm x y vtail"),
    FLAT.replace("vcasn out vss", "vcasn xota_o vss").replace("out vcasn", "xota_o vcasn")
        .replace("vcasp out vdda", "vcasp xota_o vdda").replace("out vcasp", "xota_o vcasp"),
], ids=["nfet unit missing", "pfet unit missing", "nfet unit added", "pfet unit added", "nfet 1.04 % wide",
        "pfet 1.4 % narrow", "nfet in three fingers", "pfet on vcasn", "both ends on out", "ota output elsewhere",
        "no cascode on out"])
def test_probe_refuses_cascodes_that_differ_from_the_schematic(broken):
    with pytest.raises(probe.ProbeError) as error:
        probed(broken)
    print(error.value)


@pytest.mark.parametrize("broken", [
    HIERARCHICAL.replace("Xota vcm x out", "Xota vcm y out").replace("Xreset x out", "Xreset y out")
                .replace("XCf x out", "XCf y out").replace("Cw_x x vss", "Cw_x y vss"),
    HIERARCHICAL.replace(".subckt keastep vcm", ".subckt other vcm").replace(".ends keastep\n", ".ends other\n"),
    HIERARCHICAL.replace(".subckt keastep vcm out", ".subckt keastep vcm"),
    HIERARCHICAL.replace(".subckt keastep vcm out vtail", ".subckt keastep vcm out xo vtail"),
    HIERARCHICAL.replace("Cw_x x vss 10f", "Cw_x x xg 10f"),
    HIERARCHICAL.replace("Cw_x x vss 10f", "Cw_x x vss ten"),
], ids=["no net x", "no top", "out not a port", "xo a port", "net xg taken", "garbled value"])
def test_probe_refuses_what_it_cannot_read(broken):
    with pytest.raises(netlist.NetlistError) as error:
        probed(broken)
    print(error.value)


def test_probe_writes_from_a_netlist_file(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(FLAT.replace("X14 xota_d2 vcasn out vss", "X14 xota_d2 vcasn xota_d9 vss"))
    with pytest.raises(probe.ProbeError, match="nfet cascodes from vcasn to out are 3 fingers and 72 um"):
        probe.write(cells, tmp_path / "run" / "keastep_probed.sp")
    assert not (tmp_path / "run" / "keastep_probed.sp").exists()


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


def test_deck_leaves_the_parameters_that_the_run_sets(tmp_path, monkeypatch):
    source = tmp_path / "bench.sp"
    source.write_text("Bench title\n.param rvcm=1k\n.PARAM rsource = 1k\nR1 a 0 {rvcm}\n.end\n")
    header = tmp_path / "header.spice"
    header.write_text("* corner tt\n.param vdd=1.8\n.param RVCM=5k\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    lines = decks.write(tmp_path / "run", "bench", source).read_text().splitlines()
    print("\n".join(lines))
    assert lines[3:6] == ["* .param rvcm=1k (set by the run)", ".PARAM rsource = 1k", "R1 a 0 {rvcm}"]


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
hold_output_lf_gain_db = {hold_output}
reset_output_lf_gain_db = {reset_output}
pm_hold_deg = 70.9381
pm_reset_deg = 76.2637
fc_hold_mhz = 55.936
fc_reset_mhz = 84.576
pm_hold_output_deg = 77.0004
pm_reset_output_deg = 76.0031
fc_hold_output_mhz = 45.16
fc_reset_output_mhz = 83.632
beta_lf = 0.999962
beta_hold = 0.3938
"""


def use_netlist(tmp_path, monkeypatch, text):
    cells = tmp_path / "cells.spice"
    cells.write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))


def run_loop(tmp_path, monkeypatch, hold=69.2315, hold_output=69.2315, reset_output=69.2318):
    use_netlist(tmp_path, monkeypatch, FLAT)
    outputs = {"loop.sp": LOOP_OUTPUT.format(hold=hold, hold_output=hold_output, reset_output=reset_output),
               "ota_ac.sp": "gain_mid_db = 69.227\n"}
    monkeypatch.setattr(decks, "run", lambda deck: outputs[pathlib.Path(deck).name])
    loop.main()


def test_loop_prints_both_breaks_and_their_probe_checks(tmp_path, monkeypatch, capsys):
    run_loop(tmp_path, monkeypatch)
    printed = capsys.readouterr().out
    print(printed)
    for line in ("probe_gates = 4", "probe_width_um = 64", "probe_output_fingers = 8", "probe_output_vcasn_um = 96",
                 "probe_output_vcasp_um = 56", "pm_hold_deg = 70.9381", "pm_reset_deg = 76.2637",
                 "pm_hold_output_deg = 77.0004", "pm_reset_output_deg = 76.0031", "fc_hold_output_mhz = 45.16",
                 "fc_reset_output_mhz = 83.632", "hold_output_lf_gain_db = 69.2315", "hold_probe_difference_db = 0.0048",
                 "reset_probe_difference_db = 0.0048", "hold_output_probe_difference_db = 0.0048",
                 "reset_output_probe_difference_db = 0.0048"):
        assert f"{line}\n" in printed
    probed_text = (tmp_path / "run" / "keastep_probed.sp").read_text()
    assert probed_text.splitlines()[1].endswith(" x xg xo")
    assert (tmp_path / "run" / "ota_ac" / "ota_ac.sp").is_file()
    deck = (tmp_path / "run" / "loop.sp").read_text()
    assert re.search(r"^Xhold .* hout vdda dvdd 0 hx hxg hxo keastep_probed$", deck, re.M)
    assert re.search(r"^Xholdout .* hoout vdda dvdd 0 hox hox hoxo keastep_probed$", deck, re.M)
    assert re.search(r"^Vhoprobe hoout hoxo dc 0 ac 0$", deck, re.M)
    assert re.search(r"^Ihoprobe 0 hoxo dc 0 ac 0$", deck, re.M)


@pytest.mark.parametrize("gains, message, printed", [
    ({"hold": 67.0315}, "hold loop gain at low frequency is -2.20 dB .* at the input pair", "hold_probe_difference_db = -2.1952"),
    ({"hold_output": 67.0315}, "hold output loop gain at low frequency is -2.20 dB .* at the OTA output",
     "hold_output_probe_difference_db = -2.1952"),
    ({"reset_output": 70.5}, "reset output loop gain at low frequency is \\+1.27 dB .* at the OTA output",
     "reset_output_probe_difference_db = 1.2730"),
], ids=["hold at the gates", "hold at the output", "reset at the output"])
def test_loop_fails_on_a_loop_away_from_a_times_beta(tmp_path, monkeypatch, capsys, gains, message, printed):
    with pytest.raises(MeasurementError, match=message):
        run_loop(tmp_path, monkeypatch, **gains)
    assert f"{printed}\n" in capsys.readouterr().out


def test_loop_fails_without_an_output_figure(tmp_path, monkeypatch):
    use_netlist(tmp_path, monkeypatch, FLAT)
    outputs = {"loop.sp": LOOP_OUTPUT.format(hold=69.2315, hold_output=69.2315, reset_output=69.2318)
               .replace("pm_reset_output_deg = 76.0031\n", ""), "ota_ac.sp": "gain_mid_db = 69.227\n"}
    monkeypatch.setattr(decks, "run", lambda deck: outputs[pathlib.Path(deck).name])
    with pytest.raises(MeasurementError, match="no pm_reset_output_deg"):
        loop.main()


def test_loop_fails_when_a_deck_fails(tmp_path, monkeypatch):
    def failing(deck):
        raise MeasurementError(f"ngspice failed on {pathlib.Path(deck).name}")
    monkeypatch.setattr(decks, "run", failing)
    use_netlist(tmp_path, monkeypatch, FLAT)
    with pytest.raises(MeasurementError, match="ngspice failed"):
        loop.main()


def test_loop_fails_on_a_netlist_without_output_cascodes(tmp_path, monkeypatch):
    use_netlist(tmp_path, monkeypatch, HIERARCHICAL.replace("Xota vcm x out vtail", "Xota vcm x y vtail"))
    monkeypatch.setattr(decks, "run", lambda deck: pytest.fail("a deck ran"))
    with pytest.raises(probe.ProbeError, match="no transistor with its gate on vcasn or vcasp has an end on out"):
        loop.main()


def run_noise(tmp_path, monkeypatch, output):
    use_netlist(tmp_path, monkeypatch, HIERARCHICAL)
    monkeypatch.setattr(decks, "run", lambda deck: output)
    noise.main()


def test_noise_prints_its_terms(tmp_path, monkeypatch, capsys):
    run_noise(tmp_path, monkeypatch, "sampling_uv = 64.374\nhold_uv = 227.99\nreset_uv = 147.11\nnoise_uv = 278.86\n")
    printed = capsys.readouterr().out
    assert printed.splitlines() == ["sampling_uv = 64.374", "hold_uv = 227.99", "reset_uv = 147.11", "noise_uv = 278.86"]
    deck = (tmp_path / "run" / "noise.sp").read_text()
    assert re.search(r"^Xhold .* hout vdda dvdd 0 hx hx hout keastep_probed$", deck, re.M)
    assert re.search(r"^Xreset .* rout vdda dvdd 0 rx rx rout keastep_probed$", deck, re.M)


def test_noise_without_a_term_fails(tmp_path, monkeypatch):
    with pytest.raises(MeasurementError, match="no reset_uv"):
        run_noise(tmp_path, monkeypatch, "sampling_uv = 64.374\nhold_uv = 227.99\nnoise_uv = 278.86\n")
