#!/usr/bin/env python3
"""Flow report tests"""
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "flow_report.py"

GOOD = {
    "slow": "flow_slow_known.rpt",
    "fast": "flow_fast_known.rpt",
    "route": "flow_route_known.log",
    "antenna": "flow_antenna_known.rpt",
}

# Each case replaces some inputs of GOOD and gives the figures it must print, or None to fail
CASES_TABLE = {
    "known": ({}, {"slack_slow_ns": 0.863, "slack_fast_ns": 0.107, "violations": 6}),
    "negative setup": ({"slow": "flow_slow_negative.rpt"},
                       {"slack_slow_ns": -1.250, "slack_fast_ns": 0.107, "violations": 6}),
    "hold the worse": ({"fast": "flow_fast_hold_worse.rpt"},
                       {"slack_slow_ns": 0.863, "slack_fast_ns": -0.038, "violations": 6}),
    "setup the worse": ({"fast": "flow_fast_setup_worse.rpt"},
                        {"slack_slow_ns": 0.863, "slack_fast_ns": -0.038, "violations": 6}),
    "corners swapped": ({"slow": "flow_fast_known.rpt", "fast": "flow_slow_known.rpt"}, None),
    "garbled slack": ({"slow": "flow_slow_garbled.rpt"}, None),
    "hold missing": ({"slow": "flow_slow_truncated.rpt"}, None),
    "missing report": ({"fast": "flow_fast_absent.rpt"}, None),
    "route count missing": ({"route": "flow_route_garbled.log"}, None),
    "antenna count missing": ({"antenna": "flow_antenna_garbled.rpt"}, None),
}

FIGURE = re.compile(r"^([a-z_]+) = (\S+)$")


def run(inputs):
    command = [sys.executable, str(SCRIPT)]
    for key, name in inputs.items():
        command += [f"--{key}", str(CASES / name)]
    result = subprocess.run(command, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result.returncode, figures


def check(name, replaced, expected):
    code, figures = run({**GOOD, **replaced})
    if expected is None:
        if code == 0 or figures:
            return f"must fail, but exit {code} with {figures}"
        return ""
    if code != 0:
        return f"exit {code}"
    if set(figures) != set(expected):
        return f"printed {sorted(figures)}"
    wrong = [f"{key} = {figures[key]} (want {value})" for key, value in expected.items()
             if abs(figures[key] - value) > 0.0005]
    return "; ".join(wrong)


def main():
    failed = 0
    for name, (replaced, expected) in CASES_TABLE.items():
        problem = check(name, replaced, expected)
        if problem:
            failed += 1
            print(f"FAIL flow report, {name}: {problem}", flush=True)
        else:
            print(f"pass flow report, {name}", flush=True)
    print(f"flow report: {len(CASES_TABLE) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
