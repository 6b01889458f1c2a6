#!/usr/bin/env python3
"""Flow bench for the trim logic."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

CORNERS = ["slow", "fast"]
STAGES = "ihp-sg13g2/trim_search/base"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
STEP = re.compile(r"^(\d_\d*_?[a-z_]+)\s+(\d+)\s+(\d+)\s+\S+$")


class BenchError(Exception):
    pass


def worst_slack(text, side):
    """The worse of every 'worst slack max|min' line in an OpenSTA log, in ns."""
    lines = re.findall(rf"^worst slack {side}\b(.*)$", text, re.M)
    if not lines:
        raise BenchError(f"no worst {side} slack in the report")
    values = []
    for line in lines:
        found = re.fullmatch(rf"\s+({NUMBER})\s*", line)
        if not found:
            raise BenchError(f"can't read worst {side} slack {line.strip()!r}")
        values.append(float(found[1]))
    return min(values)


def setup_clean(text):
    """Fail unless check_setup found every port and register constrained."""
    found = re.findall(r"^setup_check (\S+)$", text, re.M)
    if found != ["clean"]:
        raise BenchError(f"check_setup gave {found or 'nothing'}")


def route_violations(text):
    """Violations left by the last iteration of the last detailed route in a log."""
    lines = re.findall(r"^.*Number of violations.*$", text, re.M)
    if not lines:
        raise BenchError("the route log gives no violation count")
    found = re.fullmatch(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", lines[-1].strip())
    if not found:
        raise BenchError(f"can't read the violation count {lines[-1].strip()!r}")
    return int(found[1])


def flow_variables(root, work, names):
    """Values of the stock flow's variables for this design, as lists of words."""
    done = subprocess.run([str(root / "flow/run.sh"), str(work), *(f"print-{name}" for name in names)],
                          capture_output=True, text=True)
    if done.returncode:
        raise BenchError(f"the flow gave no variables ({done.returncode}): {done.stderr.strip()[-300:]}")
    values = {}
    for line in done.stdout.splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in names:
            values[name] = value.split()
    for name in names:
        if not values.get(name):
            raise BenchError(f"the flow sets no {name}")
    return values


def run_flow(root, work):
    """Run the stock flow into WORK, printing each step as it ends."""
    log = work / "flow.log"
    print(f"flow: stock flow into {work}", flush=True)
    with open(log, "w") as out:
        process = subprocess.Popen([str(root / "flow/run.sh"), str(work)], stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            out.write(line)
            step = STEP.match(line.strip())
            if step:
                print(f"flow: {step[1]} took {step[2]} s", flush=True)
        process.wait()
    if process.returncode:
        tail = log.read_text().splitlines()[-15:]
        raise BenchError(f"the flow failed ({process.returncode}):\n" + "\n".join(tail))


def time_corner(root, work, corner, libraries, rules):
    """Worst setup and hold slack of the routed layout at one corner."""
    odb = work / "results" / STAGES / "6_final.odb"
    if not odb.exists():
        raise BenchError(f"the flow wrote no {odb}")
    log = work / f"sta_{corner}.log"
    environment = dict(os.environ, STA_LIBERTY=" ".join(libraries), STA_ODB=str(odb), STA_RULES=rules,
                       STA_SPEF=str(work / f"sta_{corner}.spef"), STA_SDC=str(root / "flow/constraint.sdc"))
    print(f"flow: timing the routed layout at the {corner} corner", flush=True)
    with open(log, "w") as out:
        done = subprocess.run(["openroad", "-no_init", "-threads", "1", "-exit", str(root / "flow/sta.tcl")],
                              cwd=work, env=environment, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text()
    errors = [line for line in text.splitlines() if re.match(r"\s*(\[ERROR|Error)", line)]
    if done.returncode or errors:
        raise BenchError(f"OpenSTA failed at the {corner} corner ({done.returncode}): {errors[:3]}")
    setup_clean(text)
    return worst_slack(text, "max"), worst_slack(text, "min")


def main():
    root = Path.cwd()
    work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"

    # start every run from an empty work folder
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # run the flow and check its reports
    run_flow(root, work)
    for report in ["6_report.log", "5_2_route.log"]:
        if not (work / "logs" / STAGES / report).exists():
            raise BenchError(f"the flow wrote no {report}")

    # time each corner on its own Liberty
    names = [f"{corner.upper()}_LIB_FILES" for corner in CORNERS] + ["RCX_RULES"]
    variables = flow_variables(root, work, names)
    slack = {}
    for corner in CORNERS:
        slack[corner] = time_corner(root, work, corner, variables[f"{corner.upper()}_LIB_FILES"],
                                    variables["RCX_RULES"][0])
        print(f"flow: {corner} setup {slack[corner][0]:.4f} ns, hold {slack[corner][1]:.4f} ns", flush=True)

    # read the last detailed route's violations
    violations = route_violations((work / "logs" / STAGES / "5_2_route.log").read_text())

    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slack[corner][0]:.4f}")
        print(f"hold_slack_{corner}_ns = {slack[corner][1]:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
