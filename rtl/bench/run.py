#!/usr/bin/env python3
"""Accumulator bench and reset test in Icarus Verilog.

Usage: python3 rtl/bench/run.py, from the project root.

Prints failures = N from the self-checking bench and reset_unknowns = N from the
reset test.  A failed compile or simulation or a missing figure exits with status 1;
each testbench ends itself with a failure at its own simulated time limit.  Everything it writes is under build/logic/.
"""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
BUILD = ROOT / "build" / "logic"
DESIGN = "rtl/tl_accumulator.sv"
INCLUDES = "tests/cases"

BENCHES = (
    ("tl_accumulator_tb", ["rtl/bench/tl_comparator_model.sv", "rtl/bench/tl_accumulator_tb.sv"], "failures"),
    ("tl_accumulator_reset_tb", ["rtl/bench/tl_accumulator_reset_tb.sv"], "reset_unknowns"),
)


def run(command, log):
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        log.write_text(f"{' '.join(command)}\n{error}\n")
        return None
    log.write_text(f"{' '.join(command)}\n{result.stdout}{result.stderr}")
    return result


def bench(top, sources, figure):
    """Compiles and runs one testbench, and returns its figure or None."""
    image = BUILD / f"{top}.vvp"
    compiled = run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", INCLUDES, "-s", top,
                    "-o", str(image), DESIGN] + sources, BUILD / f"{top}.compile.log")
    if compiled is None or compiled.returncode != 0 or not image.exists():
        print(f"logic: {top} did not compile (build/logic/{top}.compile.log)", file=sys.stderr)
        return None

    simulated = run(["vvp", "-n", str(image)], BUILD / f"{top}.log")
    if simulated is None or simulated.returncode != 0:
        print(f"logic: {top} did not run to its end (build/logic/{top}.log)", file=sys.stderr)
        return None

    lines = simulated.stdout.splitlines()
    figures = [line for line in lines if re.fullmatch(rf"{figure} = \d+", line.strip())]
    for line in lines:
        if line not in figures:
            print(f"{top}: {line}")
    if len(figures) != 1:
        print(f"logic: {top} printed {len(figures)} lines of {figure} (build/logic/{top}.log)", file=sys.stderr)
        return None
    return figures[0].strip()


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    for image in BUILD.glob("*.vvp"):
        image.unlink()
    results = [bench(*entry) for entry in BENCHES]
    for result in results:
        if result is not None:
            print(result)
    return 0 if all(result is not None for result in results) else 1


if __name__ == "__main__":
    sys.exit(main())
