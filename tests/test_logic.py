#!/usr/bin/env python3
"""Logic bench tests"""
import importlib.util
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "logic_bench.py"

spec = importlib.util.spec_from_file_location("logic_bench", SCRIPT)
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)

# Logs and the figures they must give, or None where reading must fail
LOGS = {
    "logic_known": (logic_bench.sequencer_figures, {"failures": 3}),
    "logic_reset_known": (logic_bench.reset_figures, {"reset_unknowns": 17}),
    "logic_missing": (logic_bench.sequencer_figures, None),
    "logic_garbled": (logic_bench.sequencer_figures, None),
    "logic_twice": (logic_bench.sequencer_figures, None),
    "logic_no_checks": (logic_bench.sequencer_figures, None),
}

# Sequencer sources for the whole bench, and the figures it must print, or None to fail
RUNS = {
    "sequencer": ("rtl/sequencer.sv", {"failures": 0, "reset_unknowns": 0}),
    "compile error": ("tests/cases/logic_broken.sv", None),
    "missing source": ("tests/cases/logic_absent.sv", None),
}

FIGURE = re.compile(r"^([a-z_]+) = (\S+)$")


def check_log(name, reader, expected):
    text = (CASES / f"{name}.log").read_text()
    try:
        figures = reader(text)
    except logic_bench.BenchError as error:
        return "" if expected is None else f"refused: {error}"
    if expected is None:
        return f"must fail, but gave {figures}"
    return "" if figures == expected else f"gave {figures}, want {expected}"


def check_run(source, expected, work):
    result = subprocess.run([sys.executable, str(SCRIPT), "--rtl", source, "--work", work],
                            cwd=ROOT, capture_output=True, text=True)
    figures = {match.group(1): int(match.group(2))
               for match in map(FIGURE.match, result.stdout.splitlines()) if match}
    if expected is None:
        if result.returncode == 0 or figures:
            return f"must fail, but exit {result.returncode} with {figures}"
        return ""
    if result.returncode != 0:
        return f"exit {result.returncode}: {result.stderr.strip()}"
    return "" if figures == expected else f"gave {figures}, want {expected}"


def report(name, problem):
    if problem:
        print(f"FAIL logic bench, {name}: {problem}", flush=True)
    else:
        print(f"pass logic bench, {name}", flush=True)
    return 1 if problem else 0


def main():
    failed = 0
    for name, (reader, expected) in LOGS.items():
        failed += report(f"log {name}", check_log(name, reader, expected))
    for name, (source, expected) in RUNS.items():
        work = f"build/tests/logic/{name.replace(' ', '_')}"
        failed += report(f"run {name}", check_run(source, expected, work))
    total = len(LOGS) + len(RUNS)
    print(f"logic bench: {total - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
