"""Sequencer bench runner"""

import os

import pytest

from keastep import logic

CASES = logic.ROOT / "tests" / "cases" / "logic"
SEQUENCER, RESET = logic.BENCHES


def case(name):
    return (CASES / name).read_text()


# Count lines

@pytest.mark.parametrize("bench, name, value", [
    (SEQUENCER, "sequencer_clean.log", 0),
    (SEQUENCER, "sequencer_strobe_early.log", 346),
    (RESET, "reset_clean.log", 0),
    (RESET, "reset_track_late_kept.log", 1),
])
def test_count_of_a_run(bench, name, value):
    print(f"logic: {bench.figure} of {name}")
    assert logic.judge(bench, 0, case(name)) == value


@pytest.mark.parametrize("name, says", [
    ("sequencer_cut.log", "printed no 'failures =' line"),
    ("sequencer_count_cut.log", "cannot read 'failures = '"),
    ("sequencer_count_twice.log", "printed 'failures =' 2 times"),
])
def test_bad_count_fails(name, says):
    print(f"logic: {name} must fail")
    with pytest.raises(logic.LogicError, match=says):
        logic.judge(SEQUENCER, 0, case(name))


def test_count_of_another_bench_fails():
    print("logic: the reset test's count is no sequencer count")
    with pytest.raises(logic.LogicError, match="no 'failures =' line"):
        logic.judge(SEQUENCER, 0, case("reset_clean.log"))


# Crashed runs

def test_crashed_run_fails():
    print("logic: a run stopped by the model's $fatal must fail")
    with pytest.raises(logic.LogicError, match="exit code 1"):
        logic.judge(SEQUENCER, 1, case("sequencer_no_parameters.log"))


def test_fatal_with_clean_exit_fails():
    print("logic: a FATAL line fails a run even with exit code 0")
    with pytest.raises(logic.LogicError, match="FATAL"):
        logic.judge(SEQUENCER, 0, case("sequencer_no_parameters.log") + case("sequencer_clean.log"))


def test_nonzero_exit_with_count_fails():
    with pytest.raises(logic.LogicError, match="exit code 2"):
        logic.judge(SEQUENCER, 2, case("sequencer_clean.log"))


# Recorded BIAS_CYCLES

def test_recorded_bias_cycles(tmp_path):
    recorded = tmp_path / "bias_cycles"
    recorded.write_text("8\n")
    assert logic.bias_cycles(recorded) == 8


@pytest.mark.parametrize("text", [None, "", "eight\n", "0\n", "-8\n", "8 9\n"])
def test_bad_bias_cycles_fail(tmp_path, text):
    print(f"logic: recorded BIAS_CYCLES {text!r} must fail")
    recorded = tmp_path / "bias_cycles"
    if text is not None:
        recorded.write_text(text)
    with pytest.raises(logic.LogicError):
        logic.bias_cycles(recorded)


# Whole script, with stand-ins for iverilog and vvp

@pytest.fixture
def tools(tmp_path, monkeypatch):
    recorded = tmp_path / "bias_cycles"
    recorded.write_text("8\n")
    monkeypatch.setattr(logic, "RECORDED", recorded)
    monkeypatch.setenv("PATH", f"{CASES / 'tools'}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("FAKE_SEQUENCER_LOG", str(CASES / "sequencer_clean.log"))
    monkeypatch.setenv("FAKE_RESET_LOG", str(CASES / "reset_clean.log"))
    return monkeypatch


def test_printed_figures(tools, capsys):
    print("logic: only the two counts go to stdout")
    capsys.readouterr()
    assert logic.main([]) == 0
    output = capsys.readouterr()
    assert output.out.splitlines() == ["failures = 0", "unknown_outputs = 0"]
    assert "compiling keastep_seq_tb" in output.err


def test_failures_are_a_figure(tools, capsys):
    print("logic: a bench that counts failures still gives its figure")
    tools.setenv("FAKE_SEQUENCER_LOG", str(CASES / "sequencer_strobe_early.log"))
    capsys.readouterr()
    assert logic.main([]) == 0
    output = capsys.readouterr()
    assert output.out.splitlines() == ["failures = 346", "unknown_outputs = 0"]
    assert "FAIL 222.551 ns" in output.err


@pytest.mark.parametrize("variable, value, says", [
    ("FAKE_IVERILOG_EXIT", "1", "iverilog failed"),
    ("FAKE_VVP_EXIT", "1", "exit code 1"),
    ("FAKE_SEQUENCER_LOG", str(CASES / "sequencer_cut.log"), "no 'failures =' line"),
    ("FAKE_RESET_LOG", str(CASES / "sequencer_clean.log"), "no 'unknown_outputs =' line"),
])
def test_broken_run_prints_no_figure(tools, capsys, variable, value, says):
    print(f"logic: {variable}={os.path.basename(value)} must fail with no figure")
    tools.setenv(variable, value)
    capsys.readouterr()
    assert logic.main([]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert says in output.err


def test_missing_bias_cycles_fails(tools, tmp_path, capsys):
    tools.setattr(logic, "RECORDED", tmp_path / "nothing")
    assert logic.main([]) == 1
    assert "run make rtl first" in capsys.readouterr().err


def test_run_without_folder_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
