"""Voltage range of a block's devices, on netlists and waveforms with known answers."""

import pytest

from keastep import device_range
from keastep.waveform import MeasurementError
from tests import synthetic

NS = 1e-9
BLOCK = """\
.subckt blk a b vdd vss
Xn a b mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xp mid b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xc mid vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends blk
"""
DECK = "bench\nVdd supply 0 1.8\nXdut in out supply 0 blk\n.end\n"
SCHEMATIC = """\
.subckt half a b vdd vss
Xn a b mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xp mid b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends half
.subckt blk a b vdd vss
Xone a b vdd vss half
.ends blk
"""


def run(tmp_path, signals, block=BLOCK, deck=DECK):
    (tmp_path / device_range.NETLIST).write_text(block)
    (tmp_path / device_range.DECK).write_text(deck)
    synthetic.write(tmp_path / "nodes.dat", 10 * NS, signals)
    return device_range.figures(tmp_path, "nodes.dat", "xdut")


def steady(level):
    return lambda time: level


def pulse(base, peak, at):
    """base everywhere but a 1 ns triangle to peak centred on time at."""
    return lambda time: base + (peak - base) * max(0.0, 1.0 - abs(time - at) / NS)


def test_columns_follow_the_deck_and_the_flat_netlist():
    devices, columns = device_range.block_devices(BLOCK, DECK, "xdut")
    print(f"columns: {columns}")
    assert sorted(device.name for device in devices) == ["xc", "xn", "xp"]
    assert columns == {"a": "in", "b": "out", "mid": "xdut.mid", "vss": None, "vdd": "supply"}


def test_columns_of_a_schematic_take_the_path_through_each_instance():
    _, columns = device_range.block_devices(SCHEMATIC, DECK, "xdut")
    print(f"columns: {columns}")
    assert columns["xone_mid"] == "xdut.xone.mid"


def test_quiet_block_reads_its_supply_and_no_forward_bias(tmp_path):
    figures = run(tmp_path, {"in": steady(0.0), "out": steady(1.8), "v(xdut.mid)": steady(0.9), "supply": steady(1.8)})
    print(f"figures: {figures}")
    assert figures["terminal_v"] == pytest.approx(1.8)
    assert figures["terminal_over"] == 0
    assert figures["nmos_forward_v"] == pytest.approx(0.0)
    assert figures["pmos_forward_v"] == pytest.approx(0.0)


# mid dips to -0.5 V: 2.3 V from the gates on b and the PMOS body, 0.5 V of NMOS forward bias
# mid rises to 2.05 V: 2.05 V across the NMOS and the MIM, 0.25 V of PMOS forward bias
@pytest.mark.parametrize("peak, expected", [
    (-0.5, {"terminal_v": 2.3, "terminal_over": 2, "nmos_forward_v": 0.5, "nmos_forward_over": 1,
            "pmos_forward_v": 0.0, "pmos_forward_over": 0}),
    (2.05, {"terminal_v": 2.05, "terminal_over": 2, "nmos_forward_v": 0.0, "nmos_forward_over": 0,
            "pmos_forward_v": 0.25, "pmos_forward_over": 1}),
])
def test_node_past_a_rail_stresses_devices_and_biases_junctions(tmp_path, peak, expected):
    figures = run(tmp_path, {"in": steady(0.0), "out": steady(1.8), "v(xdut.mid)": pulse(0.9, peak, 5 * NS),
                             "supply": steady(1.8)})
    print(f"mid to {peak} V: {figures}")
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=1e-6), name


@pytest.mark.parametrize("first, second", [(1.2, 1.6), (1.6, 1.2)])
def test_worst_of_two_kicks_is_taken_in_either_order(tmp_path, first, second):
    # Two kicks of unequal size on the NMOS drain (a), every other net at ground
    def kicks(time):
        return pulse(0.0, first, 3 * NS)(time) + pulse(0.0, second, 7 * NS)(time)
    rest = {"out": steady(0.0), "v(xdut.mid)": steady(0.0), "supply": steady(0.0)}
    figures = run(tmp_path, {"in": kicks, **rest})
    print(f"figures: {figures}")
    assert figures["terminal_v"] == pytest.approx(max(first, second), abs=1e-6)
    figures = run(tmp_path, {"in": lambda time: -kicks(time) / 4, **rest})
    assert figures["nmos_forward_v"] == pytest.approx(max(first, second) / 4, abs=1e-6)


def test_missing_net_fails(tmp_path):
    with pytest.raises(MeasurementError):
        run(tmp_path, {"in": steady(0.0), "out": steady(1.8), "supply": steady(1.8)})


def test_missing_instance_fails(tmp_path):
    with pytest.raises(MeasurementError):
        run(tmp_path, {"in": steady(0.0), "out": steady(1.8), "v(xdut.mid)": steady(0.9), "supply": steady(1.8)},
            deck="bench\nXother in out supply 0 blk\n.end\n")


def test_wrong_node_count_fails():
    with pytest.raises(MeasurementError):
        device_range.block_devices(BLOCK, "bench\nXdut in out 0 blk\n.end\n", "xdut")


def test_garbled_netlist_fails():
    with pytest.raises(MeasurementError):
        device_range.block_devices(BLOCK.replace(".ends blk", ""), DECK, "xdut")


def test_unknown_device_fails():
    with pytest.raises(MeasurementError):
        device_range.block_devices(BLOCK.replace("sky130_fd_pr__cap_mim_m3_1", "nokit_cap"), DECK, "xdut")


def test_missing_files_fail(tmp_path):
    with pytest.raises(MeasurementError):
        device_range.figures(tmp_path, "nodes.dat", "xdut")


def test_net_list_for_the_deck(tmp_path, monkeypatch, capsys):
    (tmp_path / device_range.NETLIST).write_text(BLOCK)
    (tmp_path / device_range.DECK).write_text(DECK)
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr("sys.argv", ["device_range", "--nets"])
    device_range.main()
    printed = capsys.readouterr().out.split()
    print(f"nets: {printed}")
    assert printed == ["v(in)", "v(out)", "v(supply)", "v(xdut.mid)"]
