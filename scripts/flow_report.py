#!/usr/bin/env python3
"""Sequencer flow figures"""
import argparse
import re
import sys
from pathlib import Path


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text(errors="replace")


def one_number(text, pattern, what):
    """Return the one number that pattern's group captures in text."""
    values = re.findall(pattern, text, flags=re.MULTILINE)
    if len(values) != 1:
        raise ReportError(f"{what}: found {len(values)} values, expected exactly one")
    # Refuse INF and NaN as well, because OpenSTA prints INF where no path is constrained.
    if not re.fullmatch(r"-?\d+(\.\d+)?", values[0]):
        raise ReportError(f"{what}: '{values[0]}' is not a finite number")
    return float(values[0])


def worst_slack(text, corner):
    """Return the worse of the setup and hold slack in one OpenSTA report, in ns."""
    if not re.search(rf"^corner {corner}$", text, flags=re.MULTILINE):
        raise ReportError(f"the {corner} report does not name its corner")
    setup = one_number(text, r"^worst slack max (\S+)\s*$", f"{corner} setup slack")
    hold = one_number(text, r"^worst slack min (\S+)\s*$", f"{corner} hold slack")
    return min(setup, hold)


def route_violations(text):
    """Return the violations that the detailed router left at its last iteration."""
    values = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", text)
    if not values:
        raise ReportError("the route log gives no count of violations")
    return int(values[-1])


def antenna_violations(text):
    return int(one_number(text, r"\[INFO ANT-0002\] Found (\S+) net violations",
                          "antenna net violations"))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--slow", required=True)
    parser.add_argument("--fast", required=True)
    parser.add_argument("--route", required=True)
    parser.add_argument("--antenna", required=True)
    args = parser.parse_args()
    try:
        slow = worst_slack(read(args.slow), "slow")
        fast = worst_slack(read(args.fast), "fast")
        violations = route_violations(read(args.route)) + antenna_violations(read(args.antenna))
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"slack_slow_ns = {slow:.3f}")
    print(f"slack_fast_ns = {fast:.3f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
