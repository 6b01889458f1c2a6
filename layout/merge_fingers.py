#!/usr/bin/env python3
"""Merge the parallel MOS fingers of an extracted netlist."""

import argparse
import re
import sys
from pathlib import Path

MOS_MODEL = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$", re.IGNORECASE)
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
PRINTED = [("", 1.0), ("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15)]
JUNCTIONS = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def parse_value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise ValueError(f"{text!r} is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def format_value(value):
    if value == 0:
        return "0"
    for suffix, scale in PRINTED:
        if abs(value) >= scale:
            return f"{value / scale:.6g}{suffix}"
    return f"{value:.6g}"


def read_elements(text):
    """Logical lines of the netlist, each as (the number of its first line, its lines)."""
    elements = []
    for index, line in enumerate(text.splitlines()):
        if line.startswith("+"):
            if not elements:
                raise NetlistError(f"line {index + 1}: a continuation with nothing before it")
            elements[-1][1].append(line)
        else:
            elements.append((index + 1, [line]))
    return elements


def split_words(number, words):
    """Name, nodes, model and parameters of an instance or element line."""
    named = [index for index, word in enumerate(words) if "=" in word]
    start = named[0] if named else len(words)
    parameters = {}
    for word in words[start:]:
        key, _, value = word.partition("=")
        if not key or not value or "=" in value:
            raise NetlistError(f"line {number}: can't read the parameter {word!r}")
        parameters[key.lower()] = value
    return words[:start], parameters


def read_mos(number, head, parameters):
    """A MOS finger as a dictionary, or None for any other instance."""
    if len(head) < 3 or not MOS_MODEL.match(head[-1]):
        return None
    if len(head) != 6:
        raise NetlistError(f"line {number}: {head[0]} has {len(head) - 2} nodes where a MOS has 4")
    for key in ("w", "l", *JUNCTIONS):
        if key not in parameters:
            raise NetlistError(f"line {number}: {head[0]} has no {key}")
    try:
        values = {key: parse_value(parameters[key]) for key in ("w", "l", *JUNCTIONS)}
    except ValueError as error:
        raise NetlistError(f"line {number}: {head[0]}: {error}") from None
    drain, gate, source, bulk = head[1:5]
    return {"name": head[0], "drain": drain, "gate": gate, "source": source, "bulk": bulk,
            "model": head[5], "parameters": parameters, "values": values}


def check_element(number, head, parameters):
    """Stop on a two-terminal element or instance that this script can't read."""
    kind = head[0][0].lower()
    if kind == "x":
        if len(head) < 3:
            raise NetlistError(f"line {number}: can't read the instance {' '.join(head)!r}")
        return
    if kind in "cr":
        if len(head) != 4:
            raise NetlistError(f"line {number}: {head[0]} needs two nodes and a value")
        try:
            parse_value(head[3])
        except ValueError as error:
            raise NetlistError(f"line {number}: {head[0]}: {error}") from None
        return
    if kind == "d":
        if len(head) != 4:
            raise NetlistError(f"line {number}: {head[0]} needs two nodes and a model")
        return
    raise NetlistError(f"line {number}: can't read {' '.join(head)!r}")


def group_key(finger):
    """Fingers with the same key are in parallel and of one size."""
    other = {key: value for key, value in finger["parameters"].items() if key not in ("w", *JUNCTIONS)}
    return (finger["model"].lower(), finger["gate"], finger["bulk"],
            frozenset((finger["drain"], finger["source"])), f"{finger['values']['w']:.9g}",
            tuple(sorted(other.items())))


def merged_line(fingers):
    """One device for a group, oriented as its first finger, with each net's junctions added."""
    first = fingers[0]
    drain, source = first["drain"], first["source"]
    totals = dict.fromkeys(JUNCTIONS, 0.0)
    for finger in fingers:
        values = finger["values"]
        if finger["drain"] == drain:
            totals["ad"] += values["ad"]
            totals["pd"] += values["pd"]
            totals["as"] += values["as"]
            totals["ps"] += values["ps"]
        else:
            totals["ad"] += values["as"]
            totals["pd"] += values["ps"]
            totals["as"] += values["ad"]
            totals["ps"] += values["pd"]
    width = sum(finger["values"]["w"] for finger in fingers)

    words = [first["name"], drain, first["gate"], source, first["bulk"], first["model"]]
    for key, value in first["parameters"].items():
        if key == "w":
            words.append(f"w={format_value(width)}")
        elif key in JUNCTIONS:
            words.append(f"{key}={format_value(totals[key])}")
        else:
            words.append(f"{key}={value}")
    words.append(f"ng={len(fingers)}")
    return " ".join(words)


def merge_fingers(text):
    """The netlist with each group of parallel fingers as one device, and the groups merged."""
    elements = read_elements(text)
    subcircuits = 0
    inside = False
    fingers = []
    others = 0

    # Read every line
    for number, lines in elements:
        body = " ".join(line.lstrip("+") for line in lines).split(";")[0]
        words = body.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("."):
            command = words[0].lower()
            if command == ".subckt":
                if inside or len(words) < 2:
                    raise NetlistError(f"line {number}: can't read {body.strip()!r}")
                inside = True
                subcircuits += 1
            elif command == ".ends":
                if not inside:
                    raise NetlistError(f"line {number}: .ends without .subckt")
                inside = False
            elif command != ".end":
                raise NetlistError(f"line {number}: can't read {body.strip()!r}")
            continue
        if not inside:
            raise NetlistError(f"line {number}: {words[0]} lies outside the subcircuit")
        head, parameters = split_words(number, words)
        finger = read_mos(number, head, parameters)
        if finger is None:
            check_element(number, head, parameters)
            others += 1
        else:
            finger["number"] = number
            fingers.append(finger)
    if inside:
        raise NetlistError("the subcircuit has no .ends")
    if subcircuits != 1:
        raise NetlistError(f"the netlist has {subcircuits} subcircuits where one is expected")

    # Group the fingers
    # A finger that already carries ng or m stays as it is, because Magic writes neither.
    groups = {}
    for finger in fingers:
        if "ng" in finger["parameters"] or "m" in finger["parameters"]:
            key = ("alone", finger["name"])
        else:
            key = group_key(finger)
        groups.setdefault(key, []).append(finger)

    # Write each group in place of its first finger
    replaced = {}
    dropped = set()
    merged = []
    for group in groups.values():
        if len(group) == 1:
            continue
        replaced[group[0]["number"]] = merged_line(group)
        dropped.update(finger["number"] for finger in group[1:])
        merged.append(group)
    output = []
    for number, lines in elements:
        if number in dropped:
            continue
        output.extend([replaced[number]] if number in replaced else lines)
    return "\n".join(output) + "\n", merged, len(fingers), len(groups), others


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args()

    print(f"merge_fingers: reading {arguments.netlist}")
    text, merged, fingers, devices, others = merge_fingers(arguments.netlist.read_text())
    for group in merged:
        first = group[0]
        total = format_value(sum(finger["values"]["w"] for finger in group))
        print(f"merge_fingers: {first['name']} {first['model']} gate {first['gate']}, "
              f"{first['drain']} to {first['source']}: {len(group)} fingers of "
              f"{format_value(first['values']['w'])} as w={total} ng={len(group)}")

    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(text)
    print(f"merge_fingers: {fingers} MOS fingers as {devices} devices, {others} other elements kept, "
          f"wrote {arguments.output}")


if __name__ == "__main__":
    try:
        main()
    except (NetlistError, OSError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        sys.exit(1)
