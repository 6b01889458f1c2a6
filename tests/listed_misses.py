#!/usr/bin/env python3
"""Run a self-checking bench and hold its FAIL lines to the listed misses."""

import re
import subprocess
import sys
from pathlib import Path


def listed(path):
    names = []
    for line in Path(path).read_text().split("\n"):
        line = line.split("#", 1)[0].strip()
        if line:
            names.append(line)
    return names


def judge(output, misses):
    """Unexpected failures, listed misses that failed, and listed misses that passed."""
    results = {}
    for status, name in re.findall(r"^(PASS|FAIL)  (.+?)\s{2,}", output, re.M):
        results[name.strip()] = status
    final = re.search(r"^failures = (\d+)$", output, re.M)
    if not results or not final:
        raise ValueError("the bench printed no PASS/FAIL lines or no final failure count")
    failed = {name for name, status in results.items() if status == "FAIL"}
    if int(final[1]) != len(failed):
        raise ValueError(f"the bench counts {final[1]} failures but printed {len(failed)} FAIL lines")
    unexpected = sorted(failed - set(misses))
    missed = sorted(failed & set(misses))
    now_pass = sorted(name for name in misses if results.get(name) == "PASS")
    absent = sorted(name for name in misses if name not in results)
    return unexpected, missed, now_pass, absent


def main():
    misses_file, command = sys.argv[1], sys.argv[2:]
    print(f"listed misses: running {' '.join(command)}", flush=True)
    done = subprocess.run(command, capture_output=True, text=True)
    output = done.stdout + done.stderr
    sys.stdout.write(output)
    try:
        unexpected, missed, now_pass, absent = judge(output, listed(misses_file))
    except ValueError as error:
        print(f"listed misses: {error}")
        return 1
    for name in missed:
        print(f"listed miss: {name}")
    for name in unexpected:
        print(f"unexpected failure: {name}")
    for name in now_pass:
        print(f"listed miss now passes, take it off {misses_file}: {name}")
    for name in absent:
        print(f"listed miss never ran: {name}")
    return 1 if unexpected or now_pass or absent else 0


if __name__ == "__main__":
    sys.exit(main())
