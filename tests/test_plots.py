"""Readers of the datasheet plots"""

import importlib.util
import math
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "plots"

# Load doc/plots.py, which is a script and not a package
spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

TOP = """* top
.subckt keastep vin vcm out vdda vss
Xota vcm x out vtail vcasn vcasp vdda vss keastep_ota
Xota_spare vcm x out vtail vcasn vcasp vdda vss keastep_ota
Xbias iref bias_en bias_enb vtail vcasn vcasp vdda vss keastep_bias
.ends keastep
"""

PROBED = """* flat
.subckt keastep_probed vin vcm out vdda vss x xg xo
X17 xota_d1 vcm xota_tail vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=1
X28 xota_tail vcm xota_d1 vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=1
X39 xota_d2 xg xota_tail vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=1
X2 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=66.12 ps=463.54 w=16 l=1
X3 xota_spare_d1 vcm xota_spare_tail vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=1
X4 xota_tail vss xota_d1 vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=1
X5 xota_spare_tail vss xota_spare_d1 vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=1
.ends
"""

SCHEMATIC = """* ota
.subckt keastep_ota inp inn out vtail vcasn vcasp vdda vss
XM1 d1 inp tail vss sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4
+ ad=9.28 as=13.92 pd=65.16 ps=97.74
XM2 d2 inn tail vss sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4
+ ad=9.28 as=13.92 pd=65.16 ps=97.74
.ends keastep_ota
"""


def test_values_give_a_row_at_a_corner():
    rows = plots.read_values(CASES / "values.csv")
    print(f"read {len(rows)} rows")
    assert plots.row_value(rows, "hold_accuracy", "ff_hot", "values.csv") == pytest.approx(0.859265)
    assert plots.netlist(rows, "values.csv") == "Extracted layout"


def test_values_without_a_column_fail():
    with pytest.raises(plots.PlotError, match="no column 'netlist'"):
        plots.read_values(CASES / "values_no_netlist.csv")


def test_values_without_the_row_fail():
    rows = plots.read_values(CASES / "values.csv")
    with pytest.raises(plots.PlotError, match="0 values of row hold_accuracy_tt"):
        plots.row_value(rows, "hold_accuracy_tt", "tt", "values.csv")


def test_run_must_cover_the_captioned_corners(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text((CASES / "values.csv").read_text())
    assert len(plots.load_run(tmp_path, plots.CORNERS)) == 4
    with pytest.raises(plots.PlotError, match="the run covers"):
        plots.load_run(tmp_path, ("tt", "ss_cold"))


def test_missing_values_name_the_file(tmp_path):
    with pytest.raises(plots.PlotError, match=str(tmp_path / "spec" / "values.csv")):
        plots.load_run(tmp_path, ("tt",))


def test_post_log_gives_every_held_sample():
    figures = plots.read_figures(CASES / "function_post.log")
    samples = plots.held_samples(figures, "function_post.log")
    print(f"{len(samples)} samples")
    assert len(samples) == 8
    assert samples[0] == (pytest.approx(0.65), pytest.approx(0.332292))
    assert samples[7] == (pytest.approx(0.9), pytest.approx(0.0443745))


def test_held_sample_without_its_error_fails():
    figures = plots.read_figures(CASES / "function_post.log")
    del figures["sample3_error_mv"]
    with pytest.raises(plots.PlotError, match="no figure sample3_error_mv"):
        plots.held_samples(figures, "function_post.log")


def test_wrdata_gives_the_scale_and_columns():
    data = plots.read_wrdata(CASES / "loop.dat", ("hold_db", "reset_phase"))
    assert list(data) == ["frequency", "hold_db", "reset_phase"]
    assert len(data["frequency"]) == 6
    assert data["hold_db"][0] == pytest.approx(69.231536289)


def test_wrdata_without_a_column_fails():
    with pytest.raises(plots.PlotError, match="no column 'v\\(out\\)'"):
        plots.read_wrdata(CASES / "loop.dat", ("hold_db", "v(out)"))


def test_wrdata_with_a_short_row_fails(tmp_path):
    lines = (CASES / "loop.dat").read_text().splitlines()
    lines[3] = " ".join(lines[3].split()[:3])
    (tmp_path / "loop.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(plots.PlotError, match="loop.dat:4: 3 fields"):
        plots.read_wrdata(tmp_path / "loop.dat", ("hold_db",))


def test_missing_run_folder_is_named(tmp_path):
    with pytest.raises(plots.PlotError, match="no such run folder"):
        plots.run_folder(tmp_path, "wake", "tt_vin_0.65")


def test_device_noise_keeps_device_totals():
    total, devices = plots.device_noise(CASES / "hold_devices.txt")
    print(f"{len(devices)} devices, {total * 1e6:.1f} uV")
    assert sorted(devices) == ["rhvcm", "xhold.xota.x17.msky130_fd_pr__nfet_01v8",
                               "xhold.xota.x39.msky130_fd_pr__nfet_01v8"]


def test_device_noise_that_misses_the_total_fails():
    with pytest.raises(plots.PlotError, match="the devices add up to 93.3 uV, the total is 228.0 uV"):
        plots.device_noise(CASES / "hold_devices_short.txt")


def test_units_add_up_under_their_schematic_device():
    devices = {"xhold.x17.msky130_fd_pr__nfet_01v8": 3e-6, "xhold.x28.msky130_fd_pr__nfet_01v8": 4e-6,
               "xhold.x39.msky130_fd_pr__nfet_01v8": 1e-6, "xhold.x2.msky130_fd_pr__nfet_01v8": 2e-6,
               "xhold.x3.msky130_fd_pr__nfet_01v8": 7e-6, "xhold.x4.msky130_fd_pr__nfet_01v8": 5e-6,
               "xhold.x5.msky130_fd_pr__nfet_01v8": 8e-6, "rhvcm": 6e-6}
    schematics = plots.subcircuit_devices(SCHEMATIC)
    ports = plots.subcircuit_ports(SCHEMATIC)
    grouped = plots.group_devices(devices, TOP, PROBED, schematics, ports)
    # x39's gate sits on the probe node, which stands for x; x2 lies in no
    # block; x4 and x5 match no device, and xota_spare_tail belongs to
    # xota_spare, not to xota
    assert grouped == {"ota M1": pytest.approx(5e-6), "ota M2": pytest.approx(1e-6),
                       "keastep other": pytest.approx(2e-6), "ota_spare M1": pytest.approx(7e-6),
                       "ota other": pytest.approx(5e-6), "ota_spare other": pytest.approx(8e-6),
                       "bench rhvcm": pytest.approx(6e-6)}


def test_probed_netlist_without_the_flat_cell_fails():
    with pytest.raises(plots.PlotError, match="keastep_probed"):
        plots.group_devices({"rhvcm": 6e-6}, TOP, SCHEMATIC, plots.subcircuit_devices(SCHEMATIC), plots.subcircuit_ports(SCHEMATIC))


def test_line_residual_of_a_bent_line():
    points = [(x / 10, 2 * x / 10 + (0.01 if x == 5 else 0.0)) for x in range(11)]
    assert plots.line_residual(points) == pytest.approx(0.01 * 10 / 11, rel=1e-6)


def test_main_fails_on_a_missing_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(plots, "RUNS", tmp_path)
    assert plots.main() == 1
    assert str(tmp_path / "wake" / "spec" / "values.csv") in capsys.readouterr().err
