#!/usr/bin/env python3
"""Trim bench: whole circuit with the trim logic, judged against the SPAD model's own record."""

import os
import re
import statistics
import subprocess
import sys
from pathlib import Path

# Window timing of rtl/trim_search.sv, in reference-clock cycles from the cycle that sets
# the first trial code.
SETTLE_CYCLES = 8
WINDOW_CYCLES = 128
READ_CYCLES = 3
STEP_CYCLES = SETTLE_CYCLES + WINDOW_CYCLES + READ_CYCLES
FIRST_TRIAL = 16
LASER_PULSES = 32
PAIRING_NS = 10.0
MAX_REVERSAL = 100e-12
REVERSAL = re.compile(r"Error: time reversal \(([-+.\deE]+)->([-+.\deE]+)\) in Icarus Shim VPI!")
REVERSAL_LINE = re.compile(r"(?m)^Error: time reversal \([-+.\deE]+->[-+.\deE]+\) in Icarus Shim VPI!$")


class BenchError(Exception):
    pass


def read_vcd(path):
    """Value changes of a VCD file, as {name: [(time_s, value), ...]}."""
    text = Path(path).read_text()
    scale = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", text)
    if not scale:
        raise BenchError(f"{path}: no timescale")
    unit = {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}[scale[2]] * int(scale[1])
    codes = {}
    for code, name in re.findall(r"\$var\s+\S+\s+\d+\s+(\S+)\s+(\S+)(?:\s+\[[^\]]*\])?\s+\$end", text):
        codes[code] = name
    if not codes:
        raise BenchError(f"{path}: no variables")
    body = text[text.index("$enddefinitions"):].split("\n")[1:]
    changes = {name: [] for name in codes.values()}
    time = 0.0
    for line in body:
        line = line.strip()
        if not line or line.startswith("$"):
            continue
        if line.startswith("#"):
            time = int(line[1:]) * unit
        elif line[0] in "01xXzZ" and line[1:] in codes:
            changes[codes[line[1:]]].append((time, line[0].lower()))
        elif line[0] in "bB":
            value, code = line[1:].split()
            changes[codes[code]].append((time, value.lower()))
        else:
            raise BenchError(f"{path}: can't read line {line!r}")
    return changes


def rising(changes):
    """Times at which a one-bit signal goes to 1 from anything else."""
    edges, last = [], None
    for time, value in changes:
        if value == "1" and last != "1":
            edges.append(time)
        last = value
    return edges


def value_at(changes, time):
    value = None
    for when, new in changes:
        if when > time:
            break
        value = new
    return value


def bus_at(signals, name, width, time):
    """Integer value of a bus given as one-bit signals NAME0..NAME(width-1), or None if unknown."""
    total = 0
    for bit in range(width):
        value = value_at(signals[f"{name}{bit}"], time)
        if value not in ("0", "1"):
            return None
        total |= int(value) << bit
    return total


def pair_delays(onsets, events):
    """Delay from each avalanche onset to the first event after it, within the pairing time."""
    delays, index = [], 0
    for position, onset in enumerate(onsets):
        limit = onset + PAIRING_NS * 1e-9
        if position + 1 < len(onsets):
            limit = min(limit, onsets[position + 1])
        while index < len(events) and events[index] <= onset:
            index += 1
        if index < len(events) and events[index] <= limit:
            delays.append(events[index] - onset)
    return delays


def search_windows(clock, code_changes):
    """(open, close, count-ready) times of every search window, from the cycle that sets code 16."""
    start = next((time for time, value in code_changes if value == FIRST_TRIAL), None)
    if start is None:
        raise BenchError(f"the code never took its first trial value {FIRST_TRIAL}")
    first = next((index for index, edge in enumerate(clock) if edge >= start - 1e-9), None)
    if first is None:
        raise BenchError("no clock edge at the first trial code")
    windows = []
    for window in range(6):
        base = first + window * STEP_CYCLES
        ready = base + STEP_CYCLES
        if ready + 1 >= len(clock):
            break
        windows.append((clock[base + SETTLE_CYCLES], clock[base + SETTLE_CYCLES + WINDOW_CYCLES], clock[ready] + 1e-9))
    return windows


def code_trace(signals):
    """The code as [(time, value)] at every change of any code bit."""
    times = sorted({time for bit in range(5) for time, _ in signals[f"d_code{bit}"]})
    trace = []
    for time in times:
        value = bus_at(signals, "d_code", 5, time)
        if value is not None and (not trace or trace[-1][1] != value):
            trace.append((time, value))
    return trace


def judge(signals, laser_start, laser_end):
    """Miscounts over the search windows and the laser train, and the facts behind them."""
    for name in ["d_clk", "d_event", "d_done", "xspad.aval_d", *(f"d_code{bit}" for bit in range(5)),
                 *(f"d_count{bit}" for bit in range(9))]:
        if name not in signals:
            raise BenchError(f"the record has no signal {name}")
    clock = rising(signals["d_clk"])
    events = rising(signals["d_event"])
    onsets = rising(signals["xspad.aval_d"])
    done = rising(signals["d_done"])
    if not done:
        raise BenchError("the search never finished")
    codes = code_trace(signals)
    windows = search_windows(clock, codes)
    delays = pair_delays(onsets, events)
    if not delays:
        raise BenchError("no avalanche was followed by an event")
    delay = statistics.median(delays)

    report = {"path_delay_ns": delay * 1e9, "windows": []}
    misses = 0
    for opened, closed, ready in windows:
        if ready > done[0] + 1e-9 and len(report["windows"]) >= 5:
            break
        logic = bus_at(signals, "d_count", 9, ready)
        if logic is None:
            raise BenchError(f"the count is unknown at {ready * 1e9:.1f} ns")
        spad = sum(1 for onset in onsets if opened < onset + delay <= closed)
        code = value_at(codes, opened)
        misses += abs(logic - spad)
        report["windows"].append({"code": code, "logic": logic, "spad": spad, "open": opened, "close": closed})

    train = [onset for onset in onsets if laser_start <= onset <= laser_end]
    final_count = bus_at(signals, "d_count", 9, float("inf"))
    if final_count is None:
        raise BenchError("the count-mode result is unknown")
    misses += abs(LASER_PULSES - len(train)) + abs(final_count - len(train))
    report.update(laser_avalanches=len(train), laser_count=final_count, miscounts=misses,
                  code=bus_at(signals, "d_code", 5, done[0] + 1e-9))

    # mean saturating period at the trimmed code, from the last window that ran it
    spans = [window for window in report["windows"] if window["code"] == report["code"]]
    if spans:
        inside = [onset for onset in onsets if spans[-1]["open"] <= onset <= spans[-1]["close"]]
        if len(inside) > 1:
            report["period_ns"] = (inside[-1] - inside[0]) / (len(inside) - 1) * 1e9
    return report


def schedule(path, name):
    """A time of the bench's schedule, from its .param lines."""
    found = re.search(rf"\b{name}\s*=\s*([\d.]+)(n|u)\b", Path(path).read_text())
    if not found:
        raise BenchError(f"{path} gives no {name}")
    return float(found[1]) * {"n": 1e-9, "u": 1e-6}[found[2]]


def deck(header, netlist, body, record):
    """The bench deck with the models and cells in front, writing its record to the run folder."""
    text = Path(body).read_text()
    if "> trim.vcd" not in text:
        raise BenchError(f"{body} writes no trim.vcd")
    return f"trim bench\n.include {header}\n.include {netlist}\n" + text.replace("> trim.vcd", f"> {record}")


def main():
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vvp = root / "build/rtl/trim_search.vvp"
    if not vvp.exists():
        raise BenchError(f"{vvp} is missing: run make first")

    # run the whole circuit from the project root, where the logic is opened
    run = folder / "trim_run.sp"
    vcd = folder / "trim.vcd"
    run.write_text(deck(header, netlist, root / "benches/trim.sp", vcd))
    log = folder / "trim_run.log"
    print(f"trim: ngspice on {run}", flush=True)
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", str(run)], cwd=root, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text()

    # Take the co-simulation's time reversals as a note while they stay under one clock
    # tick's worth of skew: the logic then sees every input in its own clock cycle.
    reversals = [float(before) - float(after) for before, after in REVERSAL.findall(text)]
    if reversals:
        print(f"trim: {len(reversals)} co-simulation time reversals, the largest {max(reversals) * 1e12:.1f} ps")
        if max(reversals) > MAX_REVERSAL:
            raise BenchError(f"a co-simulation time reversal of {max(reversals) * 1e12:.1f} ps")
    text = REVERSAL_LINE.sub("", text)
    bad = [line for line in text.split("\n") if re.search(r"^\s*(Error|ERROR)\b|Timestep too small|aborted", line)]
    if done.returncode or bad:
        raise BenchError(f"ngspice failed ({done.returncode}): {bad[:3]}")
    if not vcd.exists():
        raise BenchError(f"ngspice wrote no {vcd}")

    # dead time of the trimmed code
    found = re.search(r"isolated_deadtime_ns = (\S+) (\S+)", text)
    if not found:
        raise BenchError("the isolated dead times were not printed")
    first, second = float(found[1]), float(found[2])

    laser = schedule(root / "benches/trim.sp", "t_laser")
    report = judge(read_vcd(vcd), laser - 5e-9, laser + LASER_PULSES * 50e-9)
    for index, window in enumerate(report["windows"], 1):
        print(f"trim: window {index} code {window['code']} logic {window['logic']} spad {window['spad']}")
    print(f"trim: laser train {report['laser_avalanches']} avalanches, count {report['laser_count']}")
    print(f"code = {report['code']}")
    print(f"miscounts = {report['miscounts']}")
    print(f"deadtime_ns = {first:.4f}")
    print(f"second_deadtime_ns = {second:.4f}")
    print(f"path_delay_ns = {report['path_delay_ns']:.4f}")
    if "period_ns" in report:
        print(f"saturated_period_ns = {report['period_ns']:.4f}")
        print(f"period_excess_ns = {report['period_ns'] - first:.4f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
