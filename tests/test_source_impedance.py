"""Held error read from a source-impedance sweep of the function bench."""

import pathlib

import pytest

from keastep.source_impedance import held_error, main, sweep, table
from keastep.waveform import MeasurementError

RUN = pathlib.Path(__file__).resolve().parent / "cases" / "source_impedance" / "run"
FUNCTION = RUN / "spec" / "function"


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


@pytest.mark.parametrize("folder", ["ss_hot_rsource_1k", "ss_hot_rsource_3k", "tt_rsource_2k"], ids=["failed_run", "not_a_number", "missing_run"])
def test_unusable_run_fails(folder):
    with pytest.raises(MeasurementError):
        held_error(FUNCTION / folder)


def test_sweep_fails_on_a_missing_source():
    with pytest.raises(MeasurementError, match="tt_rsource_2k"):
        sweep(RUN, ["tt"], ["1k", "2k"])


def test_garbled_resistance_fails():
    with pytest.raises(MeasurementError):
        main([str(RUN), "--corners", "tt", "--sources", "1k,fast"])
