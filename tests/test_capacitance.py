"""Summing-node capacitances read from netlists, and their simulated ratio."""

import pathlib
import shutil

import pytest

from keastep import capacitance, decks
from keastep.waveform import MeasurementError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "caps"
FLAT = (CASES / "flat.spice").read_text()
CELLS = (CASES / "cells.spice").read_text()
TOP = (CASES / "top.spice").read_text()


def test_flat_netlist_gives_mims_and_couplings():
    print("reading a flat extraction of keastep")
    read = capacitance.read(FLAT)
    assert read.top_in_netlist
    assert [mim.name for mim in read.mim("x", "p")] == ["x2", "x3"]
    assert [mim.name for mim in read.mim("out", "x")] == ["x4"]
    assert [mim.name for mim in read.mim("p2", "x")] == ["x6"]
    assert [mim.name for mim in read.mim("vcm", "vss")] == ["x5"]
    assert read.mim("p", "x")[1].nodes == ("p", "x")
    assert read.mim("x", "out")[0].parameters == ("l=22.08", "w=22.08")
    assert read.coupling("x", "out") == pytest.approx(11.7807e-15, rel=1e-6, abs=0)
    assert read.coupling("out", "x") == pytest.approx(11.7807e-15, rel=1e-6, abs=0)
    assert read.coupling("x", "p") == pytest.approx(1.15e-15, rel=1e-6, abs=0)
    assert read.coupling("out", "xota_d5") == pytest.approx(0.21e-15, rel=1e-6, abs=0)
    assert read.coupling("x", "p2") == pytest.approx(1.35e-15, rel=1e-6, abs=0)


def test_hierarchy_is_followed_through_ports_only():
    print("reading the schematic top over extracted cells, two levels deep")
    read = capacitance.read(CELLS, TOP)
    assert not read.top_in_netlist
    # Reset gate a-b, OTA inn-out and the top's own capacitor; the OTA's inner x and out stay inside
    assert read.coupling("x", "out") == pytest.approx(12.1e-15, rel=1e-6, abs=0)
    # Replica gate and its own capacitor, turned round
    assert read.coupling("x", "p") == pytest.approx(11.5e-15, rel=1e-6, abs=0)
    assert read.coupling("p", "vin") == pytest.approx(11.4e-15, rel=1e-6, abs=0)
    assert read.coupling("x", "x") == pytest.approx(3e-15, rel=1e-6, abs=0)
    assert read.coupling("xota_x", "out") == pytest.approx(50e-15, rel=1e-6, abs=0)
    assert read.coupling("xreplica_xgate_on", "xreplica_a") == 0.0
    assert read.coupling("xota_x", "x") == pytest.approx(40e-15, rel=1e-6, abs=0)
    assert read.coupling("phi1e_n", "p") == pytest.approx(0.7e-15, rel=1e-6, abs=0)


def test_netlist_copy_of_keastep_wins_over_schematic():
    drawn = TOP.replace("w=22.08 l=22.08", "w=21.9 l=21.9")
    read = capacitance.read(CELLS + drawn, TOP)
    assert read.top_in_netlist
    assert read.mim("x", "out")[0].parameters == ("w=21.9", "l=21.9")


@pytest.mark.parametrize("broken", [
    TOP.replace("XCs x p", "XCs x vss"),
    TOP.replace("XCf x out", "XCf x vss"),
    TOP.replace("XCs2 x p2", "XCs2 x vss"),
    TOP.replace("XCs x p sky130_fd_pr__cap_mim_m3_1", "XCs x p vss vss sky130_fd_pr__nfet_01v8"),
], ids=["no_cs", "no_cf", "no_cs2", "cs_a_transistor"])
def test_missing_cs_or_cf_fails(broken):
    with pytest.raises(MeasurementError, match="no MIM"):
        capacitance.read(CELLS, broken)


@pytest.mark.parametrize("broken", [
    FLAT.replace("C2 x p 0.2f", "R2 x p 100"),
    FLAT + FLAT,
    FLAT.replace("C2 x p 0.2f", "C2 x p small"),
    FLAT.replace("X2 x p sky130_fd_pr__cap_mim_m3_1", "X2 x p vss sky130_fd_pr__cap_mim_m3_1"),
    FLAT.replace(".ends keastep", ""),
], ids=["resistor", "defined_twice", "garbled_value", "mim_three_nodes", "no_ends"])
def test_unreadable_flat_netlist_fails(broken):
    with pytest.raises(MeasurementError) as error:
        capacitance.read(broken)
    print(error.value)


def test_unreadable_hierarchy_fails():
    cells = CELLS.replace("Xgate a b on onb vdda vss keastep_tgate", "Xgate a b on onb vdda vss keastep_replica")
    with pytest.raises(MeasurementError, match="inside itself"):
        capacitance.read(cells, TOP)


def test_netlist_without_keastep_fails():
    with pytest.raises(MeasurementError, match="no subcircuit keastep"):
        capacitance.read(CELLS)


def test_deck_gives_back_known_capacitors(tmp_path):
    print("simulating the capacitor deck on a 2 fF/um2 stand-in for the kit's MIM")
    read = capacitance.read(FLAT)
    mims = read.summing_mims()
    deck = tmp_path / "capacitors.sp"
    deck.write_text(f"Keastep capacitor test\n.include {CASES / 'mim_model.spice'}\n" + capacitance.capacitance_deck(mims))
    output = decks.run(deck)
    values = capacitance.simulated_values(output, mims)
    assert values == pytest.approx([2e-15 * 15.7 ** 2, 2e-15 * 15.7 ** 2, 2e-15 * 22.21 ** 2, 2e-15 * 22.08 ** 2], rel=1e-6, abs=0)
    figures = capacitance.summing_node(read, output)
    assert figures["cs"] == pytest.approx(985.96e-15, rel=1e-6, abs=0)
    assert figures["cs2"] == pytest.approx(986.5682e-15, rel=1e-6, abs=0)
    assert figures["cf"] == pytest.approx(975.0528e-15, rel=1e-6, abs=0)
    assert figures["cxp"] == pytest.approx(1.15e-15, rel=1e-6, abs=0)
    assert figures["cxp2"] == pytest.approx(1.35e-15, rel=1e-6, abs=0)
    assert figures["cxo"] == pytest.approx(11.7807e-15, rel=1e-6, abs=0)


def test_bench_prints_ratio_of_known_capacitors(tmp_path):
    print("running the bench's measurement on the schematic top over extracted cells")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS + TOP)
    figures = capacitance.measure(tmp_path, CASES / "mim_model.spice", netlist)
    assert figures["cs_ff"] == pytest.approx(986.5682, rel=1e-6)
    assert figures["cs2_ff"] == pytest.approx(981.245, rel=1e-6)
    assert figures["cf_ff"] == pytest.approx(975.0528, rel=1e-6)
    assert figures["cxp_ff"] == pytest.approx(11.5)
    assert figures["cxp2_ff"] == pytest.approx(11.0)
    assert figures["cxo_ff"] == pytest.approx(12.1)
    assert figures["ratio"] == pytest.approx(1.01105746, rel=1e-8)
    assert figures["ratio_error_pct"] == pytest.approx(1.105746, rel=1e-6)
    # (986.5682 + 11.5 + 981.245 + 11)/(975.0528 + 12.1)
    assert figures["ratio_gain2"] == pytest.approx(2.01621593, rel=1e-7)
    assert figures["ratio_gain2_error_pct"] == pytest.approx(0.810796, rel=1e-5)


@pytest.mark.parametrize("cs2, cxp2, error", [
    (1000e-15, 11e-15, 0.0),
    (1000e-15, 0.0, 0.5445),
    (1011e-15, 0.0, 0.0),
])
def test_gain2_ratio_takes_the_second_plate(cs2, cxp2, error):
    figures = {"cs": 1000e-15, "cxp": 11e-15, "cs2": cs2, "cxp2": cxp2, "cf": 1000e-15, "cxo": 11e-15}
    assert abs(capacitance.gain2_ratio(figures) / 2 - 1) * 100 == pytest.approx(error, abs=1e-3)


@pytest.mark.parametrize("cs, cxp, cf, cxo, error", [
    (1000e-15, 0.0, 988.35e-15, 11.43e-15, 0.022),
    (988.35e-15, 0.0, 988.35e-15, 11.43e-15, 1.143),
    (988.35e-15, 11.43e-15, 988.35e-15, 11.43e-15, 0.0),
])
def test_gain_ratio_takes_both_couplings(cs, cxp, cf, cxo, error):
    ratio = capacitance.gain_ratio({"cs": cs, "cxp": cxp, "cf": cf, "cxo": cxo})
    assert abs(ratio - 1) * 100 == pytest.approx(error, abs=1e-3)


@pytest.mark.parametrize("output", ["mim0 = 1.0e-12\n", "mim0 = 1.0e-12\nmim1 = nan\n", "mim0 = 1.0e-12\nmim0 = 1.0e-12\nmim1 = 1e-12\n"],
                         ids=["missing", "not_finite", "repeated"])
def test_deck_output_must_hold_each_value_once(output):
    mims = capacitance.read(CELLS, TOP).summing_mims()
    with pytest.raises(MeasurementError):
        capacitance.simulated_values(output, mims)


def test_report_prints_each_capacitance_corner(capsys):
    capacitance.report(CASES / "run")
    lines = capsys.readouterr().out.splitlines()
    assert [line.split()[:2] for line in lines[1:]] == [["tt", "typical"], ["ss_cold", "high"], ["ff_hot", "low"]]
    assert lines[2].split()[-3] == "+0.1381"
    assert lines[3].split()[-3] == "-0.1309"
    assert lines[2].split()[-1] == "+0.2383"
    assert lines[3].split()[-1] == "-0.0310"


def test_report_fails_on_a_missing_corner(tmp_path):
    shutil.copytree(CASES / "run", tmp_path / "run")
    shutil.rmtree(tmp_path / "run" / "spec" / "caps" / "ff_hot")
    with pytest.raises(MeasurementError, match="ff_hot"):
        capacitance.report(tmp_path / "run")


def test_report_fails_on_a_failed_run(tmp_path):
    shutil.copytree(CASES / "run", tmp_path / "run")
    log = tmp_path / "run" / "spec" / "caps" / "tt" / "command.log"
    log.write_text("error: no MIM capacitor between x and p in keastep\n")
    with pytest.raises(MeasurementError, match="tt"):
        capacitance.report(tmp_path / "run")


def test_model_counts_the_replica_coupling_in_cs():
    figures = {"cs": 1000e-15, "cxp": 11e-15, "cs2": 1002e-15, "cxp2": 10e-15, "cf": 990e-15, "cxo": 12e-15}
    assert capacitance.model_capacitances(figures) == {"cs": 1011e-15, "cs2": 1012e-15, "cf": 990e-15, "cxo": 12e-15}
