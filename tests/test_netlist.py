"""Subcircuits read from netlists, and their flattening."""

import pathlib

import pytest

from keastep import netlist

CASES = pathlib.Path(__file__).resolve().parent / "cases"
HIERARCHICAL = (CASES / "probe" / "hierarchical.sp").read_text()
FLAT = (CASES / "probe" / "flat.sp").read_text()
CELLS = (CASES / "caps" / "cells.spice").read_text()
TOP = (CASES / "caps" / "top.spice").read_text()


def flat(text, top="keastep"):
    return netlist.flatten(netlist.subcircuits(text), top)


def connections(devices):
    return sorted((device.kind, device.nodes, device.model, device.parameters) for device in devices)


def named(devices):
    return {device.name: device for device in devices}


# Subcircuits

def test_subcircuits_keep_ports_and_lines():
    cells = netlist.subcircuits(HIERARCHICAL)
    print(f"cells: {', '.join(cells)}")
    assert list(cells) == ["keastep_ota", "keastep_tgate", "keastep"]
    assert cells["keastep"].ports == ("vcm", "out", "vtail", "vcasn", "vcasp", "on", "onb", "vdda", "vss")
    assert len(cells["keastep_ota"].lines) == 24
    assert cells["keastep_tgate"].lines[-1] == "Cw1 a onb 1.76803e-15"


def test_first_definition_is_kept_and_counted():
    second = ".subckt keastep_tgate a b on onb vdda vss\nC0 a b 1f\n.ends\n"
    cells = netlist.subcircuits(HIERARCHICAL + second)
    assert cells["keastep_tgate"].definitions == 2
    assert len(cells["keastep_tgate"].lines) == 4
    assert netlist.subcircuits(second + HIERARCHICAL)["keastep_tgate"].lines == ("C0 a b 1f",)


def test_merged_adds_only_missing_cells():
    cells = netlist.subcircuits(CELLS)
    combined = netlist.merged(cells, TOP + ".subckt keastep_tgate a b on onb vdda vss\nC0 a b 1f\n.ends\n")
    assert set(combined) == set(cells) | {"keastep"}
    assert combined["keastep_tgate"] is cells["keastep_tgate"]


def test_lines_are_joined_and_comments_dropped():
    text = ".subckt cell a b\nC1 a b ; coupling\n+ 2f\nC2 a b c = 3f\n* R3 a b 1k\n.ends cell\n"
    devices = flat(text, "cell")
    assert [device.line() for device in devices] == ["c1 a b 2f", "c2 a b 3f"]
    assert [device.value for device in devices] == pytest.approx([2e-15, 3e-15], rel=1e-9, abs=0)


# Flattening

def test_flattened_hierarchy_matches_the_flat_extraction():
    hierarchical, extracted = flat(HIERARCHICAL), flat(FLAT)
    print(f"{len(hierarchical)} devices flattened, {len(extracted)} extracted")
    assert len(hierarchical) == 30
    assert connections(hierarchical) == connections(extracted)


def test_flattened_names_follow_the_instances():
    devices = named(flat(HIERARCHICAL))
    assert devices["xota_x1"].nodes == ("xota_tail", "x", "xota_d2", "vss")
    assert devices["cxota_cw0"].nodes == ("xota_d2", "x")
    assert devices["xreset_x0"].nodes == ("x", "onb", "out", "vdda")
    assert devices["cw_x"].line() == "cw_x x vss 10f"
    assert devices["xcf"].kind == "mim"


def test_inner_nets_stay_inside_their_instance():
    devices = flat(CELLS + TOP)
    pairs = {tuple(sorted(device.nodes)) for device in devices if device.kind == "c"}
    assert ("out", "xota_x") in pairs
    assert ("xreplica_xgate_on", "xreplica_a") not in pairs
    assert ("phi1e_n", "x") in pairs
    assert named(devices)["cxreplica_xgate_cw1"].nodes == ("p", "phi1e_n")


def test_devices_read_their_sizes():
    devices = named(flat(".subckt cell d g s b\n"
                         "X1 d g s b sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 m=2\n"
                         "M2 d g s b sky130_fd_pr__pfet_01v8 w=12 l=0.5\n"
                         "X3 d s sky130_fd_pr__cap_mim_m3_1 w=10 l=20\n"
                         "R4 d s r=2k\n"
                         ".ends\n", "cell"))
    assert (devices["x1"].kind, devices["x1"].width, devices["x1"].fingers) == ("nfet", 128, 8)
    assert (devices["m2"].kind, devices["m2"].width, devices["m2"].fingers) == ("pfet", 12, 1)
    assert devices["x1"].parameter("l") == 1
    assert devices["x3"].parameter("l") == 20
    assert (devices["r4"].kind, devices["r4"].value) == ("r", 2000)
    assert devices["x1"].line() == "x1 d g s b sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 m=2"
    with pytest.raises(netlist.NetlistError):
        devices["m2"].parameter("nf")


def test_missing_top_fails():
    with pytest.raises(netlist.NetlistError, match="no subcircuit keastep"):
        flat(CELLS)


@pytest.mark.parametrize("broken", [
    HIERARCHICAL.replace(".ends keastep\n", ""),
    HIERARCHICAL.replace(".ends keastep_tgate", ".ends keastep_ota"),
    HIERARCHICAL.replace(".subckt keastep_tgate", ".ends\n.subckt keastep_tgate"),
    HIERARCHICAL.replace(".ends keastep_tgate", ""),
    HIERARCHICAL.replace("Cw_x x vss 10f", "D1 x vss diode"),
    HIERARCHICAL.replace("vdda vss keastep_tgate\nXCf", "vdda vss other_tgate\nXCf"),
    HIERARCHICAL.replace("XCf x out sky130_fd_pr__cap_mim_m3_1", "XCf x out sky130_fd_pr__res_xhigh_po"),
    HIERARCHICAL.replace("Xreset x out on onb vdda vss keastep_tgate", "Xreset x out on onb vdda vss keastep_tgate m=2"),
    HIERARCHICAL.replace("Xreset x out on onb vdda vss keastep_tgate", "Mreset x out on onb vdda vss keastep_tgate"),
    HIERARCHICAL.replace("Xreset x out on onb vdda vss", "Xreset x out on onb vdda"),
    HIERARCHICAL.replace(".subckt keastep_tgate a b on onb vdda vss", ".subckt keastep_tgate a b on onb vdda vss w=1"),
    HIERARCHICAL.replace("Xreset x out on onb vdda vss keastep_tgate\n", "Xreset x out on onb vdda vss keastep_tgate\n")
                .replace("X1 b on a vss", "Xloop a b on onb vdda vss keastep_tgate\nX1 b on a vss"),
    HIERARCHICAL.replace("w=20 l=0.5", "w={2*10} l=0.5"),
    HIERARCHICAL.replace("X1 tail inn d2 vss", "X1 tail inn d2"),
    HIERARCHICAL.replace("XCf x out sky130_fd_pr__cap_mim_m3_1", "XCf x out vss sky130_fd_pr__cap_mim_m3_1"),
    HIERARCHICAL.replace("XCf x out sky130_fd_pr__cap_mim_m3_1 w=22.08", "XCf x out w=22.08 sky130_fd_pr__cap_mim_m3_1"),
    HIERARCHICAL.replace("Cw_x x vss 10f", "Cw_x x vss ten"),
    HIERARCHICAL.replace("Cw_x x vss 10f", "Cw_x x c=10f vss"),
    HIERARCHICAL.replace("Cw_x x vss 10f", "Cw_x x vss"),
    HIERARCHICAL.replace("Cw_x x vss 10f", "Cw_x x vss 10f m=2"),
    HIERARCHICAL.replace("Cw_x x vss 10f", "Cw_x x vss -10f"),
    HIERARCHICAL.replace("Cw_x x vss 10f", ".param scale=2"),
    HIERARCHICAL.replace("* keastep_tgate, extracted by Magic", "Cstray x vss 1f"),
    "+ 1f\n" + HIERARCHICAL,
    HIERARCHICAL.replace("Cw_x x vss 10f", "Cw_x x xota_d2 10f"),
    HIERARCHICAL.replace("Cw_x x vss 10f", "Xota_x1 x vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1"),
], ids=["no ends", "ends names another cell", "ends outside", "subckt inside subckt", "diode", "unknown cell",
        "other kit device", "parameters on a cell", "cell as a transistor", "ports short", "cell with parameters",
        "recursion", "expression", "transistor with three nodes", "mim with three nodes", "parameter before model",
        "garbled value", "node after a parameter", "no value", "multiplier on a capacitor", "negative value",
        "parameter line", "element outside a subcircuit", "continuation first", "net named like an inner net",
        "device named like an inner device"])
def test_unreadable_netlist_fails(broken):
    with pytest.raises(netlist.NetlistError) as error:
        flat(broken)
    print(error.value)
