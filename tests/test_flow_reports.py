# Flow report reading

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "flow" / "bench.py"

specification = importlib.util.spec_from_file_location("flow_bench", SCRIPT)
bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(bench)


def case(name):
    return CASES / f"flow_{name}"


# detailed router report
def test_two_violations_counted():
    assert bench.drc_violations(case("drc_two.rpt"), case("route_two.log")) == 2


def test_clean_route_counts_zero():
    assert bench.drc_violations(case("drc_clean.rpt"), case("route_clean.log")) == 0


def test_empty_report_against_router_count_fails():
    with pytest.raises(bench.ReportError, match="router counted 2"):
        bench.drc_violations(case("drc_clean.rpt"), case("route_two.log"))


def test_router_log_without_count_fails():
    with pytest.raises(bench.ReportError, match="no violation count"):
        bench.drc_violations(case("drc_clean.rpt"), case("route_stopped.log"))


def test_missing_drc_report_fails(tmp_path):
    with pytest.raises(bench.ReportError, match="cannot read"):
        bench.drc_violations(tmp_path / "5_route_drc.rpt", case("route_clean.log"))


def test_missing_router_log_fails(tmp_path):
    with pytest.raises(bench.ReportError, match="cannot read"):
        bench.drc_violations(case("drc_clean.rpt"), tmp_path / "5_2_route.log")


@pytest.mark.parametrize("name, message", [
    ("drc_garbled.rpt", "not a violation entry"), ("drc_cut.rpt", "cut short"),
])
def test_garbled_drc_report_fails(name, message):
    with pytest.raises(bench.ReportError, match=message):
        bench.drc_violations(case(name), case("route_two.log"))


# corner timing report
def test_slow_corner_known_slack():
    # The worst setup path is the second of three, and the worst hold path the first.
    assert bench.corner_slack(case("timing_slow.rpt")) == (12.4876, 0.9305)


def test_fast_corner_known_slack():
    # The worst hold path comes second here.
    assert bench.corner_slack(case("timing_fast.rpt")) == (14.7586, 0.2596)


def test_violated_slack_stays_negative():
    assert bench.corner_slack(case("timing_violated.rpt")) == (-0.42, -0.05)


@pytest.mark.parametrize("name, message", [
    ("timing_garbled.rpt", "unread slack"),
    ("timing_no_hold.rpt", "no hold path"),
    ("timing_unannotated.rpt", "without parasitics"),
    ("timing_picoseconds.rpt", "not 1ns"),
])
def test_unusable_timing_report_fails(name, message):
    with pytest.raises(bench.ReportError, match=message):
        bench.corner_slack(case(name))


def test_missing_timing_report_fails(tmp_path):
    with pytest.raises(bench.ReportError, match="cannot read"):
        bench.corner_slack(tmp_path / "timing_slow.rpt")


# worst of the corners
@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_takes_each_figure_from_its_own_corner(order):
    slacks = {"slow": (12.4876, 0.9305), "fast": (14.7586, 0.2596)}
    assert bench.worst({corner: slacks[corner] for corner in order}) == (12.4876, 0.2596)


def test_worst_of_no_corner_fails():
    with pytest.raises(bench.ReportError):
        bench.worst({})


# whole bench without its tools
def test_bench_without_flow_fails_with_no_figure(tmp_path):
    environment = dict(os.environ, FLOW_HOME=str(tmp_path / "nowhere"))
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "run")],
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout
