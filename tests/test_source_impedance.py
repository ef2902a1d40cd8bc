"""Figures read from source-impedance sweeps of the function bench, on vin and on vcm."""

import pathlib

import pytest

from keastep.source_impedance import figure, main, run_folder, sweep, table
from keastep.waveform import MeasurementError

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "source_impedance"
RUN = CASES / "run"
FUNCTION = RUN / "spec" / "function"
VCM = CASES / "vcm"
GAIN = CASES / "gain"


# Input source

def test_sweep_reads_each_run():
    errors = sweep(RUN, ["tt", "ss_cold"], ["1k", "3k"])
    assert errors == {("tt", "1k"): 0.33229, ("tt", "3k"): 2.1296, ("ss_cold", "1k"): 0.071214, ("ss_cold", "3k"): 3.5808}


@pytest.mark.parametrize("corners", [["tt", "ss_cold", "ff_hot"], ["ff_hot", "ss_cold", "tt"]], ids=["forward", "reversed"])
def test_worst_row_takes_the_largest_of_each_source(corners):
    # ff_hot is worst through 1 kOhm, ss_cold through 3 kOhm
    print(f"tabulating corners {corners}")
    lines = table(sweep(RUN, corners, ["1k", "3k"]), corners, ["1k", "3k"]).splitlines()
    assert lines[-1].split() == ["worst", "0.859", "3.581"]
    assert [line.split()[0] for line in lines[1:-1]] == corners


def test_main_prints_the_table(capsys):
    main([str(RUN), "--corners", "tt,ff_hot", "--sources", "1k,3k"])
    lines = capsys.readouterr().out.splitlines()
    assert lines[2].split() == ["tt", "0.332", "2.130"]
    assert lines[3].split() == ["ff_hot", "0.859", "2.081"]
    assert lines[-1] == "largest error_mv = 2.13 at tt, rsource = 3k"


@pytest.mark.parametrize("folder", ["ss_hot_rsource_1k", "ss_hot_rsource_3k", "tt_rsource_2k"], ids=["failed_run", "not_a_number", "missing_run"])
def test_unusable_run_fails(folder):
    with pytest.raises(MeasurementError):
        figure(FUNCTION / folder)


def test_sweep_fails_on_a_missing_source():
    with pytest.raises(MeasurementError, match="tt_rsource_2k"):
        sweep(RUN, ["tt"], ["1k", "2k"])


def test_garbled_resistance_fails():
    with pytest.raises(MeasurementError):
        main([str(RUN), "--corners", "tt", "--sources", "1k,fast"])


# Common-mode source

@pytest.mark.parametrize("corners", [["tt", "ss_cold"], ["ss_cold", "tt"]], ids=["forward", "reversed"])
def test_vcm_sweep_reads_error_and_charge(corners):
    errors = sweep(VCM, corners, ["1k", "3k"], "rvcm")
    charges = sweep(VCM, corners, ["1k", "3k"], "rvcm", "vcm_charge_pc")
    print(errors, charges)
    assert errors[("ss_cold", "3k")] == 5.8012
    assert charges == {("tt", "1k"): 0.3238, ("tt", "3k"): 0.31005, ("ss_cold", "1k"): 0.36421, ("ss_cold", "3k"): 0.34112}
    assert table(charges, corners, ["1k", "3k"], "pC").splitlines()[-1].split() == ["worst", "0.364", "0.341"]


@pytest.mark.parametrize("corners", ["tt,ss_cold", "ss_cold,tt"], ids=["forward", "reversed"])
def test_vcm_main_prints_both_tables_and_their_largest(capsys, corners):
    main([str(VCM), "--corners", corners, "--sources", "1k,3k", "--parameter", "rvcm", "--figures", "error_mv,vcm_charge_pc"])
    printed = capsys.readouterr().out
    print(printed)
    lines = printed.splitlines()
    assert lines[1].split() == ["Corner", "1k", "(mV)", "3k", "(mV)"]
    assert "largest error_mv = 5.801 at ss_cold, rvcm = 3k" in lines
    assert "largest vcm_charge_pc = 0.3642 at ss_cold, rvcm = 1k" in lines
    assert any(line.split()[:2] == ["Corner", "1k"] and "(pC)" in line for line in lines)


def test_vcm_run_without_a_charge_fails():
    # ff_hot printed its held error but no charge
    assert sweep(VCM, ["ff_hot"], ["1k"], "rvcm") == {("ff_hot", "1k"): 0.51}
    with pytest.raises(MeasurementError, match="no vcm_charge_pc"):
        sweep(VCM, ["ff_hot"], ["1k"], "rvcm", "vcm_charge_pc")


def test_vcm_sweep_does_not_read_the_input_sweep():
    with pytest.raises(MeasurementError, match="tt_rvcm_1k"):
        sweep(RUN, ["tt"], ["1k"], "rvcm")


def test_unknown_figure_fails():
    with pytest.raises(MeasurementError, match="not a figure"):
        main([str(VCM), "--corners", "tt", "--sources", "1k", "--parameter", "rvcm", "--figures", "vcm_charge"])


# Runs that set other parameters as well

def test_run_found_beside_another_parameter():
    assert run_folder(GAIN, "tt", "rvcm", "2000").name == "tt_gain2_1.0_rvcm_2k"
    assert sweep(GAIN, ["tt"], ["2k"], "rvcm", "vcm_charge_pc") == {("tt", "2k"): 0.62}


def test_two_matching_runs_fail():
    with pytest.raises(MeasurementError, match="2 runs of ss_cold"):
        run_folder(GAIN, "ss_cold", "rvcm", "2k")


def test_corner_is_not_taken_for_a_longer_one():
    with pytest.raises(MeasurementError, match="0 runs of ss with rsource"):
        run_folder(RUN, "ss", "rsource", "1k")


# Burst runs at two vin starts

BURST = CASES / "burst"


@pytest.mark.parametrize("corners", [["tt", "ss_cold"], ["ss_cold", "tt"]], ids=["forward", "reversed"])
def test_burst_sweep_takes_the_worse_vin_start(corners):
    # tt is worst at vin = 1.025 V and ss_cold at 0.775 V
    errors = sweep(BURST, corners, ["2k"], "rvcm", "error_mv", "burst", ("vin",))
    assert errors == {("tt", "2k"): 2.4, ("ss_cold", "2k"): 3.1}


def test_burst_runs_of_two_gains_fail():
    # ff_hot holds a gain-1 and a gain-2 run at 0.775 V, which are not two vin starts
    with pytest.raises(MeasurementError, match="2 runs of ff_hot"):
        sweep(BURST, ["ff_hot"], ["2k"], "rvcm", "error_mv", "burst", ("vin",))


def test_burst_runs_without_over_fail():
    with pytest.raises(MeasurementError, match="2 runs of tt"):
        sweep(BURST, ["tt"], ["2k"], "rvcm", "error_mv", "burst")
