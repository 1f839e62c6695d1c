import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

from titra import InputError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


def test_clean_route_counts_nothing():
    # the first pass found one violation, and only the last pass counts
    log = case("flow_route_clean.log")
    assert flow.drc_violations("", log) == 0
    assert flow.antenna_violations(log) == 0


def test_route_with_violations():
    log = case("flow_route_violations.log")
    assert flow.drc_violations(case("flow_drc_violations.rpt"), log) == 3
    # four nets before the diodes, two after the last routing pass
    assert flow.antenna_violations(log) == 2


@pytest.mark.parametrize("report, log, message", [
    ("flow_drc_garbled.rpt", "flow_route_violations.log", "routing DRC report: 'bbox = ( 18.63, 9.3'"),
    ("flow_drc_violations.rpt", "flow_route_clean.log", "lists 3 violations but the detailed route log ends with 0"),
    (None, "flow_route_violations.log", "lists 0 violations but the detailed route log ends with 3"),
    (None, "flow_route_no_count.log", "the detailed route log has no violation count (DRT-0199)"),
])
def test_bad_drc_inputs_fail(report, log, message):
    with pytest.raises(InputError) as error:
        flow.drc_violations(case(report) if report else "", case(log))
    assert message in str(error.value)


@pytest.mark.parametrize("log, message", [
    ("flow_route_no_antenna.log", "the detailed route log has no antenna check (ANT-0002)"),
    ("flow_route_garbled.log", "garbled ANT-0002 line in the detailed route log: '[INFO ANT-0002] Found 3 net"),
    ("flow_route_unchecked_pass.log", "no antenna check after its last routing pass"),
])
def test_bad_antenna_logs_fail(log, message):
    with pytest.raises(InputError) as error:
        flow.antenna_violations(case(log))
    assert message in str(error.value)


def test_setup_worse_than_hold():
    figures = flow.corner_figures(case("flow_timing_setup_worse.log"))
    assert figures == {"setup_slack_ns": -0.312, "hold_slack_ns": 0.25, "unrouted_nets": 2}
    assert flow.worst_slack(figures) == pytest.approx(-0.312)


def test_hold_worse_than_setup():
    figures = flow.corner_figures(case("flow_timing_hold_worse.log"))
    assert flow.worst_slack(figures) == pytest.approx(-0.045)
    assert figures["unrouted_nets"] == 0


@pytest.mark.parametrize("log, message", [
    ("flow_timing_missing.log", "the timing log has no hold_slack_ns, unrouted_nets"),
    ("flow_timing_garbled.log", "hold_slack_ns is not a number in the timing log: '4.67o9'"),
    ("flow_timing_unconstrained.log", "are the ports constrained?"),
])
def test_bad_timing_logs_fail(log, message):
    with pytest.raises(InputError) as error:
        flow.corner_figures(case(log))
    assert message in str(error.value)


def test_repeated_figure_fails():
    text = case("flow_timing_hold_worse.log") + "figure hold_slack_ns 0.5000\n"
    with pytest.raises(InputError, match="the timing log gives hold_slack_ns twice"):
        flow.corner_figures(text)


def test_flow_variables():
    names = ["SLOW_LIB_FILES", "FAST_LIB_FILES", "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"]
    values = flow.make_variables(case("flow_variables.log"), names)
    assert values["FAST_LIB_FILES"] == "/kit/lib/fast.lib"
    assert values["LOG_DIR"] == "/run/logs/sky130hd/titra_test_decoder/base"
    with pytest.raises(InputError, match="printed no value for FAST_LIB_FILES, LOG_DIR"):
        flow.make_variables(case("flow_variables_missing.log"), names)


def run_bench(folder, **changes):
    folder.mkdir(exist_ok=True)
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    env.update(changes)
    return subprocess.run([sys.executable, "benches/flow.py"], cwd=ROOT, env=env, capture_output=True, text=True)


@pytest.mark.parametrize("changes, message", [
    ({"SIGNOFF_DIR": ""}, "SIGNOFF_DIR is not set"),
    ({"FLOW_HOME": ""}, "FLOW_HOME is not set"),
    ({"PATH": "/nowhere"}, "make is not on PATH"),
    ({"FLOW_HOME": "/nowhere"}, "the flow failed with code 2, see flow.log"),
])
def test_bench_fails_without_its_flow(tmp_path, changes, message):
    result = run_bench(tmp_path / "run", PDK_ROOT=os.environ.get("PDK_ROOT", "/kit"), **changes)
    assert result.returncode != 0 and result.stdout == ""
    assert message in result.stderr
