#!/usr/bin/env python3
"""Measure tests"""
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# Expected figures of each case: value and tolerance, or None where the figure must be absent
EXPECTED = {
    "measure_known": {
        "pf": (0.900, 0.002), "pout_mw": (120.05, 0.5), "pce_pct": (88.93, 0.3),
        "m": (0.980, 0.002), "iq_ua": (60.0, 0.5), "pwm_cycles": (20, 0),
        "duty": (0.400, 0.001), "vpeak": (2.500, 0.005), "vd": (0.300, 0.001),
        "drift_pct": (0.0, 0.01), "drift_limit_pct": (0.25, 0.0001), "v2_max_v": (2.5, 0.01),
        "vrect_min_v": (-1.25, 0.005), "il_min_ma": (100.0, 0.5),
    },
    "measure_pulse_at_window_start": {"pwm_cycles": (20, 0), "duty": (0.400, 0.001)},
    "measure_reverse_power": {"pf": (-0.900, 0.002), "pce_pct": (-88.93, 0.3)},
    "measure_drifting": {"drift_pct": (0.985, 0.05), "pf": None, "pout_mw": None, "m": None},
    "measure_slow_tail": {
        "drift_pct": (-0.1765, 0.005), "drift_limit_pct": (0.1426, 0.0005),
        "pf": None, "pout_mw": None, "m": None,
    },
    "measure_tail_short_tau": {
        "drift_pct": (-0.1765, 0.005), "drift_limit_pct": (0.25, 0.0001),
        "pf": (0.900, 0.002), "m": (0.9923, 0.002),
    },
    "measure_v2_offset_minus": {"v2_max_v": (2.6, 0.01)},
    "measure_v2_offset_plus": {"v2_max_v": (2.6, 0.01)},
    "measure_duty_off": {"duty": (0.410, 0.001), "pf": None, "pce_pct": None, "m": None},
    "measure_missing_sense": {"pf": None, "duty": None, "pout_mw": None},
    "measure_point_budget": {"pf": None, "pout_mw": None, "m": None, "pwm_cycles": None},
    "whole_run_vrect_low": {
        "vrect_min_v": (-0.25, 0.005), "vrect_min_us": (20.0, 0.01),
        "il_min_ma": (-60.0, 0.5), "il_min_us": (10.0, 0.01), "v2_max_v": (2.5, 0.01),
    },
    "whole_run_ac_n_low": {
        "vrect_min_v": (-0.20, 0.005), "vrect_min_us": (12.5, 0.01),
        "il_min_ma": (-60.0, 0.5), "il_min_us": (30.0, 0.01),
    },
    "whole_run_ac_p_low": {"vrect_min_v": (-0.20, 0.005), "vrect_min_us": (13.5, 0.01)},
    "whole_run_no_vss": {"vrect_min_v": None, "vrect_min_us": None, "il_min_ma": (-60.0, 0.5)},
    "whole_run_no_ac_n": {"vrect_min_v": None, "vrect_min_us": None, "il_min_ma": (-60.0, 0.5)},
    "whole_run_no_inductor": {"il_min_ma": None, "il_min_us": None, "vrect_min_v": (-0.25, 0.005)},
    "lag_known": {
        "lag_p_deg": (3.6, 0.05), "lag_n_deg": (5.4, 0.05), "lag_deg": (5.4, 0.05),
        "vlow_min_mv": (-117.6, 1.0), "vlow_max_mv": (-78.5, 1.0),
    },
    "lag_swapped": {
        "lag_p_deg": (5.4, 0.05), "lag_n_deg": (3.6, 0.05), "lag_deg": (5.4, 0.05),
        "vlow_min_mv": (-117.6, 1.0), "vlow_max_mv": (-78.5, 1.0),
    },
    "lag_early": {"lag_p_deg": (3.6, 0.05), "lag_deg": (5.4, 0.05), "vlow_max_mv": (78.5, 1.0)},
    "lag_missing_edge": {"lag_deg": None, "lag_p_deg": None},
    "lag_duty_off": {"duty": (0.410, 0.001), "lag_deg": None, "lag_p_deg": None, "lag_n_deg": None},
    "lag_vpeak_off": {"vpeak": (2.53, 0.001), "lag_deg": None, "lag_p_deg": None, "lag_n_deg": None},
    "ovp_known": {
        "trip_v": (5.15, 0.003), "release_v": (5.05, 0.003), "hysteresis_v": (0.1, 0.005),
        "enable_follows": (1, 0), "iq_ua": (3.0, 0.01), "ivout_ua": (2.0, 0.01),
    },
    "ovp_wrong_ramp": {"trip_v": None, "release_v": None, "hysteresis_v": None},
    "ovp_no_trip": {"trip_v": None, "release_v": None, "hysteresis_v": None},
    "ovp_enable_early": {"enable_follows": (0, 0), "trip_v": (5.15, 0.003)},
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
    "growing_known": {"growing_periods": (8, 0), "growing_bad_periods": (0, 0)},
    "growing_extra_edge": {"growing_periods": (8, 0), "growing_bad_periods": (1, 0)},
    "growing_early_edge": {"growing_periods": (8, 0), "growing_bad_periods": (2, 0)},
    "growing_missing": {"growing_periods": None, "growing_bad_periods": None},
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
            problems.append(f"{figure} = {figures[figure]}, expected {value} +- {tolerance}")
    return problems


def main():
    passed = failed = 0
    for name, expected in EXPECTED.items():
        problems = check(name, expected)
        if problems:
            failed += 1
            print(f"FAIL {name}: " + "; ".join(problems), flush=True)
        else:
            passed += 1
            print(f"pass {name}", flush=True)
    print(f"{passed} passed, {failed} failed")

    # Run the other test scripts, one a measurement or parser
    for script in sorted((ROOT / "tests").glob("test_*.py")):
        print(f"run {script.name}", flush=True)
        result = subprocess.run([sys.executable, str(script)], cwd=ROOT)
        if result.returncode != 0:
            print(f"FAIL {script.name}: exit {result.returncode}", flush=True)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
