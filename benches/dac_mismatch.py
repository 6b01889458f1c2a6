#!/usr/bin/env python3
"""Spread of the hold-off DAC's code steps over mismatch samples, with and without its resistors."""

import argparse
import math
import re
import statistics
import sys
from pathlib import Path

STEPS = 31
FIGURE = re.compile(r"^step_lsb_(\d+)\s*=\s*(\S+)\s*$")
SAMPLE = re.compile(r"^tt_sample_(\d+)$")


class MismatchError(Exception):
    pass


def read_steps(text, name="log"):
    """{k: step from code k to k + 1 in LSB} from one sample's log, every step exactly once."""
    steps = {}
    for line in text.splitlines():
        found = FIGURE.match(line.strip())
        if not found:
            continue
        index = int(found.group(1))
        try:
            value = float(found.group(2))
        except ValueError:
            raise MismatchError(f"{name}: can't read {line.strip()!r}") from None
        if not math.isfinite(value):
            raise MismatchError(f"{name}: step {index} is not a number")
        if index >= STEPS or index in steps:
            raise MismatchError(f"{name}: step {index} is out of place")
        steps[index] = value
    missing = [index for index in range(STEPS) if index not in steps]
    if missing:
        raise MismatchError(f"{name}: no figure for steps {missing}")
    return steps


def read_run(folder, samples, bench="dac_codes"):
    """The steps of samples 1 to N of one signoff run, in sample order."""
    runs = folder / "spec" / bench
    if not runs.is_dir():
        raise MismatchError(f"{runs} does not exist")
    numbers = sorted(int(found.group(1)) for found in map(SAMPLE.match, (path.name for path in runs.iterdir()))
                     if found)
    if numbers != list(range(1, samples + 1)):
        raise MismatchError(f"{runs} holds samples {numbers[:3]}...{numbers[-3:]} ({len(numbers)}), "
                            f"not 1 to {samples}")
    return [read_steps((runs / f"tt_sample_{number}" / "run.log").read_text(), f"sample {number}")
            for number in numbers]


def sigmas(samples):
    """Sample standard deviation of each step over the samples."""
    if len(samples) < 2:
        raise MismatchError(f"a spread needs two samples or more, not {len(samples)}")
    spreads = [statistics.stdev(sample[index] for sample in samples) for index in range(STEPS)]
    if min(spreads) == 0:
        raise MismatchError(f"step {spreads.index(0)} is the same in every sample, so no mismatch was drawn")
    return spreads


def worst(spreads):
    """Step with the largest spread, and that spread."""
    index = max(range(len(spreads)), key=lambda step: spreads[step])
    return index, spreads[index]


def table(degenerated, shorted):
    lines = [f"{'step (code to code)':<20}  {'sigma with rppd':>16}  {'sigma shorted':>14}  {'ratio':>5}",
             f"{'-' * 20}  {'-' * 16}  {'-' * 14}  {'-' * 5}"]
    for index in range(STEPS):
        label = f"{index} to {index + 1}" + (" (bit 0)" if index == 0 else "")
        lines.append(f"{label:<20}  {degenerated[index]:>12.4f} LSB  {shorted[index]:>10.4f} LSB  "
                     f"{shorted[index] / degenerated[index]:>5.2f}")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("degenerated", type=Path, help="signoff run folder of the DAC as designed")
    parser.add_argument("shorted", type=Path, help="signoff run folder of the DAC with its resistors shorted")
    parser.add_argument("--samples", type=int, required=True)
    arguments = parser.parse_args()

    print(f"dac_mismatch: reading {arguments.samples} samples from {arguments.degenerated} "
          f"and {arguments.shorted}", flush=True)
    degenerated = sigmas(read_run(arguments.degenerated, arguments.samples))
    shorted = sigmas(read_run(arguments.shorted, arguments.samples))

    print("\n".join(table(degenerated, shorted)))
    for name, spreads in (("degenerated", degenerated), ("shorted", shorted)):
        index, spread = worst(spreads)
        print(f"{name}_unit_sigma_lsb = {spreads[0]:.4f}")
        print(f"{name}_worst_sigma_lsb = {spread:.4f} (code {index} to {index + 1})")


if __name__ == "__main__":
    try:
        main()
    except (MismatchError, OSError) as error:
        print(f"dac_mismatch: {error}", file=sys.stderr)
        sys.exit(1)
