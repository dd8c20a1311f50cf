#!/usr/bin/env python3
# Flow figures from the routing and timing reports

import argparse
import math
import re
import sys
from pathlib import Path


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def one_number(text, pattern, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"expected one {what}, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise ReportError(f"{what} is not a number: {found[0]!r}") from None
    if not math.isfinite(value):
        raise ReportError(f"{what} is {found[0]}, so nothing was timed")
    return value


def route_violations(drc_report, route_log):
    # Take the router's final count and the report's entries, which must agree
    counts = re.findall(r"Number of violations = (\d+)\.", route_log)
    if not counts:
        raise ReportError("the route log gives no violation count")
    logged = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.MULTILINE))
    if logged != listed:
        raise ReportError(f"the route log counts {logged} violations and the report lists {listed}")
    return logged


def corner_figures(text, library_mark):
    # Check that the log timed the corner it claims
    libraries = re.findall(r"^library: (\S+)$", text, re.MULTILINE)
    if len(libraries) != 1 or library_mark not in Path(libraries[0]).name:
        raise ReportError(f"the log did not load exactly one {library_mark} library")

    setup = one_number(text, r"^worst slack max (\S+)$", "setup slack")
    hold = one_number(text, r"^worst slack min (\S+)$", "hold slack")
    nets = one_number(text, r"Found (\S+) net violations\.", "antenna net count")
    pins = one_number(text, r"Found (\S+) pin violations\.", "antenna pin count")
    return setup, hold, int(nets) + int(pins)


def figures(drc_report, route_log, slow_log, fast_log):
    setup_slow, hold_slow, antenna_slow = corner_figures(slow_log, "__ss_")
    setup_fast, hold_fast, antenna_fast = corner_figures(fast_log, "__ff_")
    violations = route_violations(drc_report, route_log) + max(antenna_slow, antenna_fast)
    return {
        "violations": violations,
        "setup_slack_slow_ns": setup_slow,
        "hold_slack_slow_ns": hold_slow,
        "setup_slack_fast_ns": setup_fast,
        "hold_slack_fast_ns": hold_fast,
    }


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--drc", required=True, help="detailed router's DRC report")
    parser.add_argument("--route-log", required=True, help="detailed router's log")
    parser.add_argument("--slow", required=True, help="timing log at the slow corner")
    parser.add_argument("--fast", required=True, help="timing log at the fast corner")
    args = parser.parse_args(argv)

    try:
        values = figures(read(args.drc), read(args.route_log), read(args.slow), read(args.fast))
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"violations = {values['violations']}")
    for name in ("setup_slack_slow_ns", "hold_slack_slow_ns",
                 "setup_slack_fast_ns", "hold_slack_fast_ns"):
        print(f"{name} = {values[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
