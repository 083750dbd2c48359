#!/usr/bin/env python3
"""Run the test-mode logic's self-checking testbench and its reset test in Icarus."""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "tamset_test.sv"
BENCHES = ROOT / "benches" / "logic"

# testbench top and the figures that it must print
RUNS = [
    ("tamset_test_tb", ["tests", "checks", "failures"]),
    ("tamset_reset_tb", ["checks", "unknown_outputs"]),
]


def simulate(top, names, folder):
    image = folder / f"{top}.vvp"
    log = folder / f"{top}.log"
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), "-s", top, str(RTL), str(BENCHES / f"{top}.sv")],
        capture_output=True, text=True)
    if compile_run.returncode != 0:
        sys.stderr.write(compile_run.stdout + compile_run.stderr)
        raise SystemExit(f"{top} does not compile")

    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    log.write_text(compile_run.stderr + run.stdout + run.stderr)
    if run.returncode != 0:
        raise SystemExit(f"{top} ended with status {run.returncode}, see {log}")

    figures = {}
    for line in run.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\d+)", line.strip())
        if match and match.group(1) in names:
            if match.group(1) in figures:
                raise SystemExit(f"{top} printed {match.group(1)} twice, see {log}")
            figures[match.group(1)] = int(match.group(2))
    missing = [name for name in names if name not in figures]
    if missing:
        raise SystemExit(f"{top} printed no {', '.join(missing)}, see {log}")
    if figures["checks"] == 0:
        raise SystemExit(f"{top} made no check, see {log}")
    return figures, log


def main():
    if "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        folder = Path(tempfile.mkdtemp(prefix="tamset_logic_"))
    folder.mkdir(parents=True, exist_ok=True)

    results = {}
    for top, names in RUNS:
        figures, log = simulate(top, names, folder)
        results.update(figures)
        for name in ("failures", "unknown_outputs"):
            if figures.get(name):
                sys.stderr.write(f"{top}: {figures[name]} {name.replace('_', ' ')}, see {log}\n")

    print(f"failures = {results['failures']}")
    print(f"unknown_outputs = {results['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
