#!/usr/bin/env python3
"""Start-up measure tests"""
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# Expected figures of each case: value and tolerance, or None where the figure must be absent
EXPECTED = {
    "startup_known": {
        "passive_periods": (32, 0), "m": (0.980, 0.002), "bad_half_periods": (0, 0),
        "passive_half_periods": (64, 0), "first_pulse_us": (65.01, 0.01),
        "duty": (0.400, 0.001), "vpeak": (2.500, 0.005),
    },
    "startup_late_enable": {"passive_periods": (33, 0), "m": (0.980, 0.002)},
    "startup_edge_in_lag": {"passive_periods": (32, 0), "bad_half_periods": (0, 0)},
    "startup_early_edge": {"bad_half_periods": (2, 0), "passive_periods": None, "m": None},
    "startup_extra_edge": {"bad_half_periods": (1, 0), "passive_periods": None, "m": None},
    "startup_duty_off": {"duty": (0.410, 0.001), "passive_periods": None, "m": None},
    "startup_no_pulse": {"passive_periods": None, "m": None},
}

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")


def run_case(name):
    deck = CASES / f"{name}.sp"
    if not deck.is_file():
        return None, f"missing deck {deck}"
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=ROOT, capture_output=True,
                            text=True, timeout=300)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                return None, f"unparsed figure line: {line}"
    return figures, ""


def check(name, expected):
    figures, error = run_case(name)
    if figures is None:
        return [error]
    problems = []
    for figure, want in expected.items():
        if want is None:
            if figure in figures:
                problems.append(f"{figure} printed ({figures[figure]}) but must be absent")
            continue
        value, tolerance = want
        if figure not in figures:
            problems.append(f"{figure} missing")
        elif abs(figures[figure] - value) > tolerance:
            problems.append(f"{figure} = {figures[figure]}, want {value} +- {tolerance}")
    return problems


def main():
    failed = 0
    for name, expected in EXPECTED.items():
        problems = check(name, expected)
        if problems:
            failed += 1
            print(f"FAIL {name}: " + "; ".join(problems), flush=True)
        else:
            print(f"pass {name}", flush=True)
    print(f"start-up measures: {len(EXPECTED) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
