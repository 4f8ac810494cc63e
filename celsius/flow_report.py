# ==========================================================================
# flow_report.py: figures of the logic's OpenROAD flow
# ==========================================================================
"""Figures of the logic's OpenROAD flow (bench flow).

From the stock flow's detailed-route metrics and violation report, and from
one OpenSTA session per Liberty corner (flow/sta.tcl) with the constraints it
applied (written back by write_sdc):

    route_violations         detailedroute__route__drc_errors of the route
                             metrics, equal to the entries of the route's
                             violation report
    derate_pct               100 * min(1 - early, late - 1) over every
                             set_timing_derate of both corners
    setup_slack_slow_ns ...  "worst slack max" and "worst slack min" of the
                             slow and fast sessions
    unconstrained_endpoints  the larger of the two sessions' counts, from
                             check_setup -unconstrained_endpoints

Command line:
    python3 -m celsius.flow_report --route-json 5_2_route.json \
        --route-drc 5_route_drc.rpt --slow STA_LOG SDC --fast STA_LOG SDC
prints the figure lines; exits 2 with a message on a missing or garbled
input, or on any other warning of check_setup.
"""

from __future__ import annotations

import argparse
import json
import re
import sys

END_MARK = "check_setup done"

SLACK = re.compile(r"^worst slack (max|min) (\S+)$")
UNCONSTRAINED = re.compile(r"^Warning: There (?:is|are) (\d+) unconstrained endpoints?\.$")
DERATE = re.compile(r"^set_timing_derate\b(.*?)\s(\S+)$")


class FlowError(Exception):
    """A missing or garbled flow output."""


def read_text(path: str) -> str:
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def route_violations(metrics_path: str, report_path: str) -> int:
    """Violations left by the detailed router; metrics and report must agree."""
    try:
        metrics = json.loads(read_text(metrics_path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{metrics_path}: not JSON ({error.msg})") from None
    key = "detailedroute__route__drc_errors"
    if not isinstance(metrics, dict) or not isinstance(metrics.get(key), int):
        raise FlowError(f"{metrics_path}: no integer {key}")
    listed = sum(1 for line in read_text(report_path).splitlines()
                 if line.strip().startswith("violation type"))
    if listed != metrics[key]:
        raise FlowError(f"{report_path} lists {listed} violations, the metrics {metrics[key]}")
    return metrics[key]


def read_sta_log(path: str) -> dict[str, float]:
    """Worst setup and hold slack and unconstrained endpoints of one session."""
    lines = [line.rstrip() for line in read_text(path).splitlines()]
    if END_MARK not in lines:
        raise FlowError(f"{path}: the session did not reach its end ({END_MARK!r})")
    slack = {}
    for line in lines:
        match = SLACK.match(line)
        if match:
            if match.group(1) in slack:
                raise FlowError(f"{path}: worst slack {match.group(1)} twice")
            try:
                slack[match.group(1)] = float(match.group(2))
            except ValueError:
                raise FlowError(f"{path}: garbled line {line!r}") from None
    for kind in ("max", "min"):
        if kind not in slack:
            raise FlowError(f"{path}: no worst slack {kind}")
    # check_setup's warnings follow the slacks; only the unconstrained count may appear.
    after = lines[max(i for i, line in enumerate(lines) if SLACK.match(line)) + 1:lines.index(END_MARK)]
    unconstrained = 0
    for line in after:
        match = UNCONSTRAINED.match(line)
        if match:
            unconstrained = int(match.group(1))
        elif line.startswith(("Warning", "Error")):
            raise FlowError(f"{path}: check_setup: {line}")
    return {"setup": slack["max"], "hold": slack["min"], "unconstrained": unconstrained}


def derate_pct(paths: list[str]) -> float:
    """The smallest early or late derate, in percent, over the applied SDCs."""
    worst = None
    for path in paths:
        early = late = None
        for line in read_text(path).splitlines():
            match = DERATE.match(line.strip())
            if not match:
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                raise FlowError(f"{path}: garbled line {line!r}") from None
            options = match.group(1).split()
            if "-early" in options:
                early = max(value, early) if early is not None else value
            elif "-late" in options:
                late = min(value, late) if late is not None else value
            else:
                raise FlowError(f"{path}: derate neither early nor late: {line!r}")
        if early is None or late is None:
            raise FlowError(f"{path}: no early and late set_timing_derate")
        pct = 100.0 * min(1.0 - early, late - 1.0)
        worst = pct if worst is None else min(worst, pct)
    if worst is None:
        raise FlowError("no applied constraints given")
    return worst


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m celsius.flow_report")
    parser.add_argument("--route-json", required=True)
    parser.add_argument("--route-drc", required=True)
    parser.add_argument("--slow", nargs=2, required=True, metavar=("STA_LOG", "SDC"))
    parser.add_argument("--fast", nargs=2, required=True, metavar=("STA_LOG", "SDC"))
    args = parser.parse_args(argv)
    try:
        violations = route_violations(args.route_json, args.route_drc)
        slow = read_sta_log(args.slow[0])
        fast = read_sta_log(args.fast[0])
        derate = derate_pct([args.slow[1], args.fast[1]])
    except FlowError as error:
        print(f"celsius.flow_report: error: {error}", file=sys.stderr)
        return 2
    print(f"route_violations = {violations}")
    print(f"derate_pct = {derate:.6g}")
    print(f"setup_slack_slow_ns = {slow['setup']:.4f}")
    print(f"hold_slack_slow_ns = {slow['hold']:.4f}")
    print(f"setup_slack_fast_ns = {fast['setup']:.4f}")
    print(f"hold_slack_fast_ns = {fast['hold']:.4f}")
    print(f"unconstrained_endpoints = {max(slow['unconstrained'], fast['unconstrained'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
