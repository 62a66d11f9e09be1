# flow figure tests

import json
import os
import re
import stat
from pathlib import Path

import pytest

import flow_figures
from flow_figures import FigureError

OPENROAD_OUTPUT = """OpenROAD 26Q2
[INFO ORD-0030] Using 1 thread(s).
[INFO RCX-0443] 132 nets finished
setup_slack_ns = 0.7877
hold_slack_ns = 0.6862
"""

# Stand-in for openroad that prints the slacks of the corner named in FLOW_CORNER.
STUB = """#!/usr/bin/env bash
case "$FLOW_CORNER" in
    slow) echo "setup_slack_ns = 0.7877"; echo "hold_slack_ns = 0.6862" ;;
    fast) echo "setup_slack_ns = 1.6789"; echo "hold_slack_ns = 0.1514" ;;
    *) echo "unknown corner" >&2; exit 1 ;;
esac
"""


def test_parse_timing_reads_both_slacks():
    print("parsing the output of one corner")
    assert flow_figures.parse_timing(OPENROAD_OUTPUT) == {"setup_slack_ns": 0.7877, "hold_slack_ns": 0.6862}


def test_parse_timing_keeps_a_negative_slack():
    text = OPENROAD_OUTPUT.replace("= 0.7877", "= -0.3125")
    assert flow_figures.parse_timing(text)["setup_slack_ns"] == -0.3125


@pytest.mark.parametrize("text", [
    OPENROAD_OUTPUT.replace("hold_slack_ns = 0.6862\n", ""),
    OPENROAD_OUTPUT.replace("0.6862", "0.68.62"),
    OPENROAD_OUTPUT.replace("0.7877", "nan"),
    OPENROAD_OUTPUT.replace("0.7877", "1000000000000000019884624838656.0000"),
    OPENROAD_OUTPUT + "setup_slack_ns = 0.9000\n",
    "",
])
def test_parse_timing_refuses_garbled_output(text):
    print("parsing garbled output")
    with pytest.raises(FigureError):
        flow_figures.parse_timing(text)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_takes_the_smaller_slack_in_either_order(order):
    slacks = {"slow": {"setup_slack_ns": -0.25, "hold_slack_ns": 0.5},
              "fast": {"setup_slack_ns": 1.5, "hold_slack_ns": 0.125}}
    by_corner = {corner: slacks[corner] for corner in order}
    result = flow_figures.worst(by_corner)
    assert result["setup_slack_ns"] == (-0.25, "slow")
    assert result["hold_slack_ns"] == (0.125, "fast")


def test_worst_of_nothing_fails():
    with pytest.raises(FigureError):
        flow_figures.worst({})


def write_metrics(path, metrics):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(metrics) if isinstance(metrics, dict) else metrics)
    return path


def test_route_violations_read_from_the_metrics(tmp_path):
    metrics = {"detailedroute__route__drc_errors__iter:0": 43, "detailedroute__route__drc_errors": 3}
    assert flow_figures.read_route_violations(write_metrics(tmp_path / "5_2_route.json", metrics)) == 3


@pytest.mark.parametrize("metrics", [
    {"detailedroute__route__drc_errors__iter:0": 43},
    {"detailedroute__route__drc_errors": "0"},
    {"detailedroute__route__drc_errors": -1},
    {"detailedroute__route__drc_errors": 1.5},
    '{"detailedroute__route__drc_errors": 0',
    "[]",
])
def test_route_violations_refuse_a_garbled_report(tmp_path, metrics):
    with pytest.raises(FigureError):
        flow_figures.read_route_violations(write_metrics(tmp_path / "5_2_route.json", metrics))


def test_route_violations_refuse_a_missing_report(tmp_path):
    with pytest.raises(FigureError):
        flow_figures.read_route_violations(tmp_path / "5_2_route.json")


def finished_flow(tmp_path, stub=STUB):
    """A work folder with a final database and the router's metrics, and a stand-in openroad on PATH."""
    work = tmp_path / "flow"
    results = work / "results" / flow_figures.STAGE
    results.mkdir(parents=True)
    (results / "6_final.odb").write_bytes(b"odb")
    write_metrics(work / "logs" / flow_figures.STAGE / "5_2_route.json", {"detailedroute__route__drc_errors": 2})
    tools = tmp_path / "bin"
    tools.mkdir()
    openroad = tools / "openroad"
    openroad.write_text(stub)
    openroad.chmod(openroad.stat().st_mode | stat.S_IXUSR)
    return work, f"{tools}{os.pathsep}{os.environ['PATH']}"


def test_main_prints_the_worst_of_both_corners(tmp_path, monkeypatch, capsys):
    print("running the figures on a stand-in flow")
    work, path = finished_flow(tmp_path)
    monkeypatch.setenv("PATH", path)
    assert flow_figures.main(["flow_figures.py", str(work)]) == 0
    figures = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    assert figures == ["setup_slack_ns = 0.788", "hold_slack_ns = 0.151", "route_violations = 2"]


def test_main_fails_when_openroad_fails(tmp_path, monkeypatch):
    work, path = finished_flow(tmp_path, stub=STUB.replace("fast)", "fast) exit 1;"))
    monkeypatch.setenv("PATH", path)
    assert flow_figures.main(["flow_figures.py", str(work)]) == 1


def test_main_fails_without_a_final_database(tmp_path, monkeypatch):
    work, path = finished_flow(tmp_path)
    (work / "results" / flow_figures.STAGE / "6_final.odb").unlink()
    monkeypatch.setenv("PATH", path)
    assert flow_figures.main(["flow_figures.py", str(work)]) == 1


def test_main_fails_without_the_route_report(tmp_path, monkeypatch):
    work, path = finished_flow(tmp_path)
    (work / "logs" / flow_figures.STAGE / "5_2_route.json").unlink()
    monkeypatch.setenv("PATH", path)
    assert flow_figures.main(["flow_figures.py", str(work)]) == 1


def test_timing_script_loads_the_flow_corners():
    print("comparing the corner Liberty of the flow and of the timing script")
    root = Path(__file__).resolve().parents[1]
    config = (root / "flow" / "config.mk").read_text()
    timing = (root / "scripts" / "flow_timing.tcl").read_text()
    for corner in flow_figures.CORNERS:
        flow_lib = re.search(rf"^export {corner.upper()}_LIB_FILES = \S*/(\S+\.lib)$", config, re.M)
        timing_lib = re.search(rf"^\s*{corner} {{\s*set liberty \S*/(\S+\.lib)$", timing, re.M)
        assert flow_lib and timing_lib
        assert flow_lib[1] == timing_lib[1]
