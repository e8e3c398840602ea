# ----------------------------------------------------------------------------
# test_ctrl_benches.py    verdict and report readers of the controller benches
# ----------------------------------------------------------------------------

import importlib.util
import json
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, os.path.join(ROOT, path))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load("ctrl_bench", "benches/ctrl_bench.py")
flow = load("ctrl_flow", "flow/flow.py")


# ----------------------------------------------------------------------------
# March bench verdict
# ----------------------------------------------------------------------------

MARCH_LOG = """\
CASE ok   good, solid, pass
CASE miss stuck-at-0 w0 b0, solid, fail at w0: fail=0, expected 1
CASE ok   system port
VERDICT cases=3 failures=1
"""


def test_march_counts_the_listed_miss():
    figures, missed = bench.march_figures(MARCH_LOG)
    assert figures == {"failures": 1, "cases": 3}
    assert missed == ["stuck-at-0 w0 b0, solid, fail at w0: fail=0, expected 1"]


def test_march_without_verdict_fails():
    with pytest.raises(bench.BenchError, match="verdict"):
        bench.march_figures(MARCH_LOG.replace("VERDICT", "VERDCT"))


def test_march_verdict_that_hides_a_miss_fails():
    with pytest.raises(bench.BenchError, match="lists"):
        bench.march_figures(MARCH_LOG.replace("failures=1", "failures=0"))


def test_march_with_no_case_fails():
    with pytest.raises(bench.BenchError, match="no case"):
        bench.march_figures("VERDICT cases=0 failures=0\n")


# ----------------------------------------------------------------------------
# Reset test verdict
# ----------------------------------------------------------------------------

def test_reset_counts_unknown_bits():
    log = ("UNKNOWN mem_d[0] is x at 2000 ps, reset asserted\n"
           "UNKNOWN done is z at 2000 ps, reset asserted\n"
           "VERDICT samples=29 unknown=2\n")
    figures, listed = bench.reset_figures(log)
    assert figures == {"unknown_outputs": 2, "samples": 29}
    assert len(listed) == 2


def test_reset_garbled_verdict_fails():
    with pytest.raises(bench.BenchError, match="verdict"):
        bench.reset_figures("VERDICT samples=29 unknown=\n")


def test_reset_count_apart_from_list_fails():
    with pytest.raises(bench.BenchError, match="lists"):
        bench.reset_figures("VERDICT samples=29 unknown=1\n")


def test_bench_without_icarus_fails_and_prints_no_figure(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches/ctrl_bench.py"), "march"],
                            capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert "missing tool" in result.stderr


# ----------------------------------------------------------------------------
# Flow reports
# ----------------------------------------------------------------------------

def slack_report(slow_setup, fast_setup, slow_hold, fast_hold):
    return (f"slow  setup {slow_setup}\nslow  hold  {slow_hold}\n"
            f"fast  setup {fast_setup}\nfast  hold  {fast_hold}\n")


@pytest.mark.parametrize("slow, fast", [(4.2, 6.5), (6.5, 4.2)])
def test_flow_keeps_each_corner(slow, fast):
    slacks = flow.corner_slacks(slack_report(slow, fast, 0.30, 0.12))
    assert slacks["slow", "setup"] == slow
    assert slacks["fast", "setup"] == fast
    assert slacks["fast", "hold"] == 0.12


def test_flow_reads_negative_slack():
    slacks = flow.corner_slacks(slack_report(-0.25, 3.0, 0.1, -0.031))
    assert slacks["slow", "setup"] == -0.25
    assert slacks["fast", "hold"] == -0.031


def test_flow_missing_corner_fails():
    text = "slow  setup 4.2\nslow  hold  0.3\nfast  setup 6.5\n"
    with pytest.raises(flow.FlowError, match="fast hold"):
        flow.corner_slacks(text)


def test_flow_unparsed_line_fails():
    text = slack_report(4.2, 6.5, 0.3, 0.1).replace("0.1", "INF")
    with pytest.raises(flow.FlowError, match="unparsed"):
        flow.corner_slacks(text)


def test_route_violations_read():
    text = json.dumps({"detailedroute__route__drc_errors": 3,
                       "detailedroute__route__drc_errors__iter:0": 69})
    assert flow.route_violations(text) == 3


@pytest.mark.parametrize("text", ["{}", "{\"detailedroute__route__drc_errors\": \"0\"}", "not json"])
def test_route_violations_missing_or_garbled_fails(text):
    with pytest.raises(flow.FlowError):
        flow.route_violations(text)
