#!/usr/bin/env python3
"""Hold-off DAC with every rppd shorted, for the mismatch study."""

import argparse
import sys
from pathlib import Path


class NetlistError(Exception):
    pass


def instance_nodes(words):
    """Node count of an instance line: the words between its name and its model."""
    named = [index for index, word in enumerate(words) if "=" in word]
    end = named[0] if named else len(words)
    if end < 3:
        raise NetlistError(f"can't read the instance {' '.join(words)!r}")
    return end - 2


def short_resistors(text, keep="vdd"):
    """The netlist with each rppd's far end joined to its end on the kept net.

    The resistors stay in place, shorted, so that every sample draws the same
    random numbers in the same order as the degenerated DAC.
    """
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise NetlistError("the netlist has continuation lines, which this script does not read")
    merged = {}
    for line in lines:
        words = line.split(";")[0].split()
        if not words or not words[0].lower().startswith("x"):
            continue
        count = instance_nodes(words)
        if words[count + 1].lower() != "rppd":
            continue
        first, second = words[1], words[2]
        if keep not in (first, second):
            raise NetlistError(f"{words[0]} has no end on {keep}")
        far = second if first == keep else first
        if far in merged or far == keep:
            raise NetlistError(f"{words[0]} shorts {far}, which is already shorted")
        merged[far] = keep
    if not merged:
        raise NetlistError("the netlist has no rppd to short")

    shorted = []
    for line in lines:
        body, semicolon, comment = line.partition(";")
        words = body.split()
        if words and words[0].lower().startswith("x"):
            count = instance_nodes(words)
            nodes = [merged.get(node, node) for node in words[1:count + 1]]
            line = " ".join([words[0], *nodes, *words[count + 1:]])
            if semicolon:
                line += "  ;" + comment
        shorted.append(line)
    return "\n".join(shorted) + "\n", sorted(merged)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args()
    text, nets = short_resistors(arguments.netlist.read_text())
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(text)
    print(f"short_dac_resistors: {len(nets)} resistors shorted to vdd ({', '.join(nets)}) in {arguments.output}")


if __name__ == "__main__":
    try:
        main()
    except (NetlistError, OSError) as error:
        print(f"short_dac_resistors: {error}", file=sys.stderr)
        sys.exit(1)
