#!/usr/bin/env python3
# Sequencer flow figures

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("slow", "fast")
STAGE = Path("sky130hd/sequencer/base")
ROUTE_METRIC = "detailedroute__route__drc_errors"
LINE = re.compile(r"^(setup_slack_ns|hold_slack_ns) = (\S+)$")

# Slack this large means that no path was timed (OpenSTA's infinity).
SLACK_BOUND_NS = 1e3


class FigureError(Exception):
    pass


def parse_timing(text):
    """{'setup_slack_ns': x, 'hold_slack_ns': y} from the output of flow_timing.tcl, each printed exactly once."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name in found:
            raise FigureError(f"{name} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise FigureError(f"{name}: unreadable value {value!r}") from None
        if not math.isfinite(number) or abs(number) >= SLACK_BOUND_NS:
            raise FigureError(f"{name} = {value}: no timed path")
        found[name] = number
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if name not in found:
            raise FigureError(f"{name} not printed")
    return found


def worst(by_corner):
    """Smallest setup and hold slack over the corners, with the corner that gave each."""
    if not by_corner:
        raise FigureError("no corner was timed")
    result = {}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        corner = min(by_corner, key=lambda key: by_corner[key][name])
        result[name] = (by_corner[corner][name], corner)
    return result


def read_route_violations(path):
    """Detailed-route violations left after the last iteration, from the router's metrics."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path}: no such file")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FigureError(f"{path}: unreadable ({error})") from None
    if not isinstance(metrics, dict) or ROUTE_METRIC not in metrics:
        raise FigureError(f"{path}: no {ROUTE_METRIC}")
    count = metrics[ROUTE_METRIC]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FigureError(f"{path}: {ROUTE_METRIC} is {count!r}, not a count")
    return count


def time_corner(work, corner):
    """Run flow_timing.tcl at one corner on the final database and return its slacks."""
    results = work / "results" / STAGE
    if not (results / "6_final.odb").is_file():
        raise FigureError(f"{results / '6_final.odb'}: no such file; run make flow first")
    out = work / "timing"
    out.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, FLOW_CORNER=corner, FLOW_RESULTS=str(results), FLOW_TIMING_DIR=str(out),
               FLOW_SDC=str(ROOT / "flow" / "sequencer.sdc"))
    command = ["openroad", "-no_init", "-exit", "-threads", "1", str(ROOT / "scripts" / "flow_timing.tcl")]
    try:
        run = subprocess.run(command, env=env, capture_output=True, text=True, timeout=600)
    except FileNotFoundError:
        raise FigureError("openroad is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise FigureError(f"openroad timed out at the {corner} corner") from None
    (out / f"{corner}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise FigureError(f"openroad failed at the {corner} corner (exit {run.returncode}); see {out / corner}.log")
    return parse_timing(run.stdout)


def main(argv):
    work = Path(argv[1] if len(argv) > 1 else ROOT / "build" / "flow").resolve()
    try:
        by_corner = {}
        for corner in CORNERS:
            print(f"flow_figures: timing the {corner} corner")
            by_corner[corner] = time_corner(work, corner)
            slacks = by_corner[corner]
            print(f"flow_figures: {corner} setup {slacks['setup_slack_ns']:.3f} ns, hold {slacks['hold_slack_ns']:.3f} ns")
        violations = read_route_violations(work / "logs" / STAGE / "5_2_route.json")
    except FigureError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    for name, (value, corner) in worst(by_corner).items():
        print(f"flow_figures: worst {name.split('_')[0]} slack at the {corner} corner")
        print(f"{name} = {value:.3f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
