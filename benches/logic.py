#!/usr/bin/env python3
"""Logic bench of the trim search, in Icarus."""

import os
import re
import subprocess
import sys
from pathlib import Path

RTL = "rtl/trim_search.sv"
BENCHES = {
    "logic_tb": [RTL, "model/pixel_model.sv", "tests/logic_tb.sv"],
    "logic_reset_tb": [RTL, "tests/logic_reset_tb.sv"],
}
CHECK_START = re.compile(r"(PASS|FAIL)\b")
CHECK = re.compile(r"(PASS|FAIL)  \S(?:.*?\S)? {2,}\S.*")


class BenchError(Exception):
    pass


def compile_bench(name, sources, root, folder):
    """Path of the compiled bench in the run folder."""
    target = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-o", str(target), *(str(root / source) for source in sources)]
    print(f"logic: {' '.join(command)}", flush=True)
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("iverilog is not installed")
    for line in (done.stdout + done.stderr).splitlines():
        print(f"{name}: {line}", flush=True)
    if done.returncode != 0 or not target.exists():
        raise BenchError(f"iverilog failed on {name} with status {done.returncode}")
    return target


def run(name, command, folder):
    """Lines that a bench prints, echoed as they come."""
    print(f"logic: running {name}", flush=True)
    lines = []
    try:
        with subprocess.Popen(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True) as process:
            for line in process.stdout:
                line = line.rstrip("\n")
                print(f"{name}: {line}", flush=True)
                lines.append(line)
            status = process.wait()
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed")
    if status != 0:
        raise BenchError(f"{name} stopped with status {status}")
    return lines


def final_figure(lines, figure):
    """The number on the bench's last line, which must read 'FIGURE = N' and appear once."""
    text = [line.strip() for line in lines if line.strip()]
    if not text:
        raise BenchError("the bench printed nothing")
    found = re.fullmatch(rf"{figure} = (\d+)", text[-1])
    if not found:
        raise BenchError(f"the last line is not '{figure} = N': {text[-1]!r}")
    if sum(1 for line in text if re.match(rf"{figure}\s*=", line)) != 1:
        raise BenchError(f"the bench printed {figure} more than once")
    return int(found[1])


def failures(lines):
    """Failed checks of the self-checking bench, held to its own final count."""
    checks = failed = 0
    for line in lines:
        if not CHECK_START.match(line):
            continue
        if not CHECK.fullmatch(line):
            raise BenchError(f"can't read the check line {line!r}")
        checks += 1
        failed += line.startswith("FAIL")
    if checks == 0:
        raise BenchError("the bench printed no PASS or FAIL lines")
    total = final_figure(lines, "failures")
    if total != failed:
        raise BenchError(f"the bench counts {total} failures but printed {failed} FAIL lines")
    return total


def unknown_outputs(lines):
    """Output bits that the reset test found unknown."""
    unknown = final_figure(lines, "unknown_outputs")
    if unknown > 15:
        raise BenchError(f"{unknown} unknown output bits, where the logic has 15")
    return unknown


def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise BenchError("SIGNOFF_DIR is not set")
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # compile both before running either
    compiled = {name: compile_bench(name, sources, root, folder) for name, sources in BENCHES.items()}

    # run the benches
    # vvp -n makes a $stop end the run instead of waiting for a command on its input.
    bench_failures = failures(run("logic_tb", ["vvp", "-n", str(compiled["logic_tb"])], folder))
    unknown = unknown_outputs(run("logic_reset_tb", ["vvp", "-n", str(compiled["logic_reset_tb"])], folder))
    print(f"failures = {bench_failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
