#!/usr/bin/env python3
"""Sequencer logic bench"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/sequencer.sv", "model/rectifier.sv"]
SEQUENCER_BENCH = "benches/logic/sequencer_tb.sv"
RESET_BENCH = "benches/logic/reset_tb.sv"
RUN_SECONDS = 300


class BenchError(Exception):
    pass


def read_count(log, name):
    """Return the one non-negative count printed as 'name = N' in a simulation log."""
    pattern = re.compile(rf"^{re.escape(name)}\s*=\s*(.*?)\s*$")
    values = [match.group(1) for match in map(pattern.match, log.splitlines()) if match]
    if not values:
        raise BenchError(f"no '{name} = N' line in the log")
    if len(values) > 1:
        raise BenchError(f"'{name}' is printed {len(values)} times")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"'{name} = {values[0]}' is not a count")
    return int(values[0])


def sequencer_figures(log):
    checks = read_count(log, "checks")
    if checks == 0:
        raise BenchError("the sequencer testbench ran no check")
    return {"failures": read_count(log, "failures")}


def reset_figures(log):
    return {"reset_unknowns": read_count(log, "reset_unknowns")}


def simulate(bench, sources, work):
    """Compile one testbench with the sources and return its log."""
    for path in [bench, *sources]:
        if not (ROOT / path).is_file():
            raise BenchError(f"missing file {path}")
    name = Path(bench).stem
    image = work / f"{name}.vvp"
    compile_command = ["iverilog", "-g2012", "-o", str(image), *sources, bench]
    print(f"logic: compiling {name}", flush=True)
    result = subprocess.run(compile_command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on {name}:\n{result.stdout}{result.stderr}")

    print(f"logic: running {name}", flush=True)
    try:
        result = subprocess.run(["vvp", "-n", str(image)], cwd=ROOT, capture_output=True,
                                text=True, timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name} did not finish within {RUN_SECONDS} s")
    log = result.stdout + result.stderr
    (work / f"{name}.log").write_text(log)
    for line in log.splitlines():
        if "FAIL" in line or line.startswith(("reset test:", "sequencer testbench:")):
            print(f"  {line}", flush=True)
    if result.returncode != 0:
        raise BenchError(f"vvp exited with {result.returncode} on {name}")
    return log


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", default=SOURCES[0], help="sequencer source")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", "build/logic"))
    args = parser.parse_args()
    work = (ROOT / args.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    sources = [args.rtl, *SOURCES[1:]]

    try:
        figures = sequencer_figures(simulate(SEQUENCER_BENCH, sources, work))
        figures.update(reset_figures(simulate(RESET_BENCH, sources, work)))
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
