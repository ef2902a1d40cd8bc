"""Flow report parser"""

import shutil

import pytest

from keastep import flow

CASES = flow.ROOT / "tests" / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def work_folder(root, corners="corners_met.rpt", sdc="final.sdc", metrics="metrics.json",
                route=("route_clean_drc.rpt", "route_clean.log"), leave_out=()):
    """A finished run assembled from the cases, with the named files left out."""
    reports = root / "reports" / flow.STAGE
    logs = root / "logs" / flow.STAGE
    results = root / "results" / flow.STAGE
    for folder in (reports, logs, results):
        folder.mkdir(parents=True)
    files = {
        reports / "6_finish_corners.rpt": corners,
        reports / "5_route_drc.rpt": route[0],
        logs / "5_2_route.log": route[1],
        logs / "6_report.json": metrics,
        results / "6_final.sdc": sdc,
    }
    for target, name in files.items():
        if target.name not in leave_out:
            shutil.copy(CASES / name, target)
    if "6_final.gds" not in leave_out:
        (results / "6_final.gds").write_bytes(b"\x00\x06\x00\x02\x02\x58")
    return root


# Corner report

def test_corner_report_of_a_run():
    print("flow: corner report of a finished run")
    slacks = flow.corner_slacks(case("corners_met.rpt"))
    assert slacks == {
        ("slow", "max"): pytest.approx(0.384),
        ("slow", "min"): pytest.approx(1.011),
        ("fast", "max"): pytest.approx(1.811),
        ("fast", "min"): pytest.approx(0.268),
    }


def test_violated_path_counts_negative():
    print("flow: a violated setup path at the slow corner")
    slacks = flow.corner_slacks(case("corners_violated.rpt"))
    assert slacks[("slow", "max")] == pytest.approx(-0.116)


@pytest.mark.parametrize("name, says", [
    ("corners_no_fast.rpt", "lacks max of fast, min of fast"),
    ("corners_truncated.rpt", "no readable slack"),
    ("corners_no_paths.rpt", "holds no path"),
])
def test_incomplete_corner_report_fails(name, says):
    print(f"flow: {name} must fail")
    with pytest.raises(flow.FlowError, match=says):
        flow.corner_slacks(case(name))


def test_empty_corner_report_fails():
    with pytest.raises(flow.FlowError, match="lacks"):
        flow.corner_slacks("")


# Routing report

def test_clean_route():
    print("flow: clean route")
    assert flow.route_violations(case("route_clean_drc.rpt"), case("route_clean.log")) == 0


def test_route_with_violations():
    print("flow: route left with five violations")
    assert flow.route_violations(case("route_five_drc.rpt"), case("route_five.log")) == 5


@pytest.mark.parametrize("report, log, says", [
    ("route_four_of_five_drc.rpt", "route_five.log", "lists 4 violations, its log counts 5"),
    ("route_cut_drc.rpt", "route_five.log", "not whole violations"),
    ("route_five_drc.rpt", "route_unfinished.log", "never completed"),
    ("route_clean_drc.rpt", "route_five.log", "lists 0 violations, its log counts 5"),
])
def test_inconsistent_route_fails(report, log, says):
    print(f"flow: {report} with {log} must fail")
    with pytest.raises(flow.FlowError, match=says):
        flow.route_violations(case(report), case(log))


# Constraints

def test_derates_of_the_run():
    flow.check_derates(case("final.sdc"))


def test_low_derate_fails():
    with pytest.raises(flow.FlowError, match="less than 5%"):
        flow.check_derates(case("final_derate_low.sdc"))


# Whole run folder

def test_figures_of_a_run(tmp_path):
    print("flow: figures of a finished run folder")
    figures = flow.measure(work_folder(tmp_path))
    assert figures == {
        "setup_slack_ns": pytest.approx(0.384),
        "hold_slack_ns": pytest.approx(0.268),
        "route_violations": 0,
    }


@pytest.mark.parametrize("missing", [
    "6_finish_corners.rpt", "5_route_drc.rpt", "5_2_route.log", "6_report.json", "6_final.sdc", "6_final.gds",
])
def test_missing_file_fails(tmp_path, missing):
    print(f"flow: run folder without {missing} must fail")
    with pytest.raises(flow.FlowError):
        flow.measure(work_folder(tmp_path, leave_out=(missing,)))


def test_metrics_of_another_run_fail(tmp_path):
    print("flow: metrics that disagree with the corner report must fail")
    with pytest.raises(flow.FlowError, match="finish__timing__hold__ws"):
        flow.measure(work_folder(tmp_path, metrics="metrics_other_run.json"))


def test_printed_figures(tmp_path, capsys):
    print("flow: only the three figures go to stdout")
    capsys.readouterr()
    assert flow.main(["--read", str(work_folder(tmp_path / "run"))]) == 0
    output = capsys.readouterr()
    assert output.out.splitlines() == ["setup_slack_ns = 0.384", "hold_slack_ns = 0.268", "route_violations = 0"]
    assert "slow corner" in output.err


def test_failed_flow_prints_no_figure(tmp_path, capsys, monkeypatch):
    print("flow: a flow that fails gives no figure")
    script = tmp_path / "run.sh"
    script.write_text("#!/bin/sh\necho 'error: routing failed' >&2\nexit 2\n")
    script.chmod(0o755)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    capsys.readouterr()
    assert flow.main([], script=script) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "exit code 2" in output.err


def test_run_without_folder_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert flow.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
