import shutil
from pathlib import Path

import pytest

import flow_figures

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def build(tmp_path, slow="flow_sta_slow.rpt", fast="flow_sta_fast.rpt", log="flow_route_clean.log",
          drc="flow_route_drc_clean.rpt"):
    """A build folder laid out as the flow leaves it; None leaves a file out."""
    places = {
        slow: tmp_path / "sta_slow.rpt",
        fast: tmp_path / "sta_fast.rpt",
        log: tmp_path / "logs" / flow_figures.RUN / "5_2_route.log",
        drc: tmp_path / "reports" / flow_figures.RUN / "5_route_drc.rpt",
    }
    for name, place in places.items():
        if name is not None:
            place.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(CASES / name, place)
    return tmp_path


# TIMING REPORTS

def test_negative_slack_reads_negative():
    assert flow_figures.sta_figures(case("flow_sta_slow.rpt"), "slow") == {"setup_slack_ns": -0.125,
                                                                          "hold_slack_ns": 0.412}


def test_setup_and_hold_keep_their_lines():
    assert flow_figures.sta_figures(case("flow_sta_fast.rpt"), "fast") == {"setup_slack_ns": 0.931,
                                                                          "hold_slack_ns": 0.087}


@pytest.mark.parametrize("slow, setup, hold", [
    ("flow_sta_slow.rpt", -0.125, 0.087),            # setup worst at slow, hold worst at fast
    ("flow_sta_slow_hold_worst.rpt", 0.931, 0.030),  # setup worst at fast, hold worst at slow
])
def test_worse_corner_is_picked(slow, setup, hold):
    reports = {"slow": case(slow), "fast": case("flow_sta_fast.rpt")}
    result = flow_figures.figures(reports, case("flow_route_clean.log"), "")
    assert result["setup_slack_ns"] == pytest.approx(setup, abs=1e-9)
    assert result["hold_slack_ns"] == pytest.approx(hold, abs=1e-9)


@pytest.mark.parametrize("name", ["flow_sta_garbled.rpt", "flow_sta_no_hold.rpt", "flow_sta_unconstrained.rpt"])
def test_bad_timing_report_fails(name):
    corner = "slow" if name == "flow_sta_garbled.rpt" else "fast"
    with pytest.raises(flow_figures.FigureError):
        flow_figures.sta_figures(case(name), corner)


def test_report_of_the_other_corner_fails():
    with pytest.raises(flow_figures.FigureError):
        flow_figures.sta_figures(case("flow_sta_fast.rpt"), "slow")


def test_report_with_an_error_fails():
    text = "Error: cannot read file gt_cal.spef.\n" + case("flow_sta_fast.rpt")
    with pytest.raises(flow_figures.FigureError):
        flow_figures.sta_figures(text, "fast")


def test_missing_corner_fails():
    with pytest.raises(flow_figures.FigureError):
        flow_figures.figures({"slow": case("flow_sta_slow.rpt")}, case("flow_route_clean.log"), "")


# ROUTER

def test_clean_route_reads_zero():
    assert flow_figures.route_violations(case("flow_route_clean.log"), case("flow_route_drc_clean.rpt")) == 0


def test_violations_left_are_counted():
    assert flow_figures.route_violations(case("flow_route_left.log"), case("flow_route_drc_two.rpt")) == 2


@pytest.mark.parametrize("log, drc", [
    ("flow_route_unfinished.log", "flow_route_drc_clean.rpt"),
    ("flow_route_garbled.log", "flow_route_drc_clean.rpt"),
    ("flow_route_clean.log", "flow_route_drc_two.rpt"),    # the log and the report disagree
    ("flow_route_left.log", "flow_route_drc_clean.rpt"),
])
def test_bad_router_output_fails(log, drc):
    with pytest.raises(flow_figures.FigureError):
        flow_figures.route_violations(case(log), case(drc))


# COMMAND

def test_bench_prints_three_figures(tmp_path, capsys):
    assert flow_figures.main([str(build(tmp_path))]) == 0
    assert capsys.readouterr().out.splitlines() == ["setup_slack_ns = -0.1250", "hold_slack_ns = 0.0870",
                                                    "route_violations = 0"]


@pytest.mark.parametrize("leave_out", ["slow", "fast", "log", "drc"])
def test_missing_file_fails(tmp_path, capsys, leave_out):
    assert flow_figures.main([str(build(tmp_path, **{leave_out: None}))]) == 1
    assert capsys.readouterr().out == ""


def test_garbled_report_fails(tmp_path, capsys):
    assert flow_figures.main([str(build(tmp_path, slow="flow_sta_garbled.rpt"))]) == 1
    assert capsys.readouterr().out == ""
