#!/usr/bin/env python3
"""Model bench: block simulations, the timing model in Icarus, and transistor dead times."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

CODES = range(32)
CHECKED_CODES = (0, 16, 31)
TRIM_TARGET_NS = 40.0
TRIM_TEMP = 27.0
TRIM_VDD = 3.3
TRIM_VDDL = 1.2
TIMER_PHOTONS = 5
DEADTIME_AVALANCHES = 3
PARAMETERS = ["i_lsb_ua", "n_base", "t_fixed_ns", "charge_fc", "k_ns",
              "trigger_ns", "quench_ns", "path_ns", "width_ns"]
MODEL_ARGUMENTS = ["t_fixed_ns", "k_ns", "n_base", "trigger_ns", "quench_ns", "path_ns", "width_ns"]
FAILURE = re.compile(r"^\s*(Error|ERROR)\b|failed!|[Tt]imestep too small|aborted|FATAL")


class BenchError(Exception):
    pass


def fit_line(xs, ys):
    """Slope and intercept of the least-squares line through the points."""
    xs, ys = list(xs), list(ys)
    if len(xs) != len(ys) or len(xs) < 2:
        raise BenchError(f"a line needs two points or more, not {len(xs)} and {len(ys)}")
    mean_x = sum(xs) / len(xs)
    mean_y = sum(ys) / len(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise BenchError("the points of a line all lie at one abscissa")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return slope, mean_y - slope * mean_x


def fit_dac(currents):
    """i_lsb (uA) and n_base of I(code) = i_lsb * (n_base + code), from {code: uA} at every code."""
    missing = [code for code in CODES if code not in currents]
    if missing:
        raise BenchError(f"no DAC current at codes {missing}")
    slope, intercept = fit_line(CODES, [currents[code] for code in CODES])
    if slope <= 0:
        raise BenchError(f"the DAC current falls with the code ({slope:.4g} uA a code)")
    return slope, intercept / slope


def fit_timer(currents_ua, deadtimes_ns):
    """t_fixed (ns) and charge Q (fC) of dead time = t_fixed + Q / I, fitted on 1 / I."""
    if any(current <= 0 for current in currents_ua):
        raise BenchError(f"hold-off currents must be positive: {currents_ua}")
    charge, t_fixed = fit_line([1 / current for current in currents_ua], deadtimes_ns)
    if charge <= 0:
        raise BenchError(f"the dead time does not fall with the current (Q = {charge:.4g} fC)")
    return t_fixed, charge


def worst_error_pct(model, transistor):
    """Largest |model - transistor| / transistor in percent, over the codes of both."""
    if not model or set(model) != set(transistor):
        raise BenchError(f"model codes {sorted(model)} and transistor codes {sorted(transistor)} differ")
    return max(abs(model[code] - transistor[code]) / transistor[code] * 100 for code in model)


def drift_pct(deadtime_ns, target_ns=TRIM_TARGET_NS):
    return abs(deadtime_ns - target_ns) / target_ns * 100


def records(text, tag):
    """Lines 'TAG: key value key value ...' as dictionaries of numbers, in order."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != f"{tag}:":
            continue
        pairs = words[1:]
        if not pairs or len(pairs) % 2:
            raise BenchError(f"can't read the line {line!r}")
        entry = {}
        for key, value in zip(pairs[0::2], pairs[1::2]):
            try:
                entry[key] = float(value)
            except ValueError:
                raise BenchError(f"can't read {key} in the line {line!r}") from None
            if not math.isfinite(entry[key]):
                raise BenchError(f"{key} is not a number in the line {line!r}")
        found.append(entry)
    return found


def one_record(text, tag, keys):
    found = records(text, tag)
    if len(found) != 1:
        raise BenchError(f"expected one '{tag}' line, found {len(found)}")
    return fields(found[0], tag, keys)


def fields(entry, tag, keys):
    missing = [key for key in keys if key not in entry]
    if missing:
        raise BenchError(f"a '{tag}' line lacks {missing}")
    return entry


def check_log(text, name):
    bad = [line.strip() for line in text.splitlines() if FAILURE.search(line)]
    if bad:
        raise BenchError(f"{name} failed: {bad[:3]}")


def dac_line(text):
    """i_lsb (uA), n_base and the worst settling (LSB) from the DAC deck."""
    currents, moved = {}, {}
    for entry in records(text, "dac"):
        fields(entry, "dac", ["code", "current_ua", "before_ua"])
        code = int(entry["code"])
        if code != entry["code"] or code not in CODES or code in currents:
            raise BenchError(f"DAC code {entry['code']} is out of place")
        currents[code] = entry["current_ua"]
        moved[code] = abs(entry["current_ua"] - entry["before_ua"])
    i_lsb, n_base = fit_dac(currents)
    return i_lsb, n_base, max(moved.values()) / i_lsb


def timer_figures(text):
    """Fitted timer and the pixel's fixed delays from the timer deck."""
    photons = records(text, "photon")
    if len(photons) != TIMER_PHOTONS:
        raise BenchError(f"expected {TIMER_PHOTONS} isolated avalanches, found {len(photons)}")
    keys = ["index", "current_ua", "deadtime_ns", "quench_ns", "path_ns", "width_ns"]
    for entry in photons:
        fields(entry, "photon", keys)
    counts = one_record(text, "avalanches", ["isolated", "total"])
    if counts["isolated"] != TIMER_PHOTONS - 1 or counts["total"] < TIMER_PHOTONS + 2:
        raise BenchError(f"the SPAD recorded {counts['isolated']:g} isolated and {counts['total']:g} "
                         f"avalanches in all")
    period = one_record(text, "saturated", ["period_ns"])["period_ns"]
    t_fixed, charge = fit_timer([entry["current_ua"] for entry in photons],
                                [entry["deadtime_ns"] for entry in photons])

    def mean(key):
        return sum(entry[key] for entry in photons) / len(photons)

    # The saturating light runs at the last current, whose first avalanche is the isolated one.
    return {"t_fixed_ns": t_fixed, "charge_fc": charge, "trigger_ns": period - photons[-1]["deadtime_ns"],
            "quench_ns": mean("quench_ns"), "path_ns": mean("path_ns"), "width_ns": mean("width_ns"),
            "saturated_period_ns": period, "timer_currents": [entry["current_ua"] for entry in photons],
            "timer_deadtimes": [entry["deadtime_ns"] for entry in photons]}


def model_parameters(dac_text, timer_text):
    i_lsb, n_base, settle_lsb = dac_line(dac_text)
    timer = timer_figures(timer_text)
    parameters = {"i_lsb_ua": i_lsb, "n_base": n_base, "k_ns": timer["charge_fc"] / i_lsb,
                  "dac_settle_lsb": settle_lsb}
    parameters.update(timer)
    if min(parameters[name] for name in ["trigger_ns", "quench_ns", "path_ns", "width_ns"]) <= 0:
        raise BenchError(f"a delay of the pixel is not positive: {parameters}")
    return parameters


def transistor_deadtimes(text):
    entry = one_record(text, "transistor", [f"code{code}_ns" for code in CHECKED_CODES])
    count = one_record(text, "avalanches", ["count"])["count"]
    if count != DEADTIME_AVALANCHES:
        raise BenchError(f"the SPAD recorded {count:g} avalanches for {DEADTIME_AVALANCHES} photons")
    return {code: entry[f"code{code}_ns"] for code in CHECKED_CODES}


def model_curve(text):
    """{code: ns} from the model top's curve run, at every code."""
    curve = {}
    for entry in records(text, "curve"):
        fields(entry, "curve", ["code", "deadtime_ns"])
        code = int(entry["code"])
        if code != entry["code"] or code not in CODES or code in curve:
            raise BenchError(f"model code {entry['code']} is out of place")
        curve[code] = entry["deadtime_ns"]
    missing = [code for code in CODES if code not in curve]
    if missing:
        raise BenchError(f"the model gave no dead time at codes {missing}")
    return curve


def search_code(text):
    code = one_record(text, "search", ["code", "count", "cycles"])["code"]
    if code != int(code) or int(code) not in CODES:
        raise BenchError(f"the search picked code {code:g}")
    return int(code)


def trim_header(text):
    """The corner's header at the production trim's temperature and supplies."""
    changes = [(r"^\.temp[ \t]+\S+[ \t]*$", f".temp {TRIM_TEMP:g}"),
               (r"^\.param[ \t]+vdd[ \t]*=[ \t]*\S+[ \t]*$", f".param vdd={TRIM_VDD:g}"),
               (r"^\.param[ \t]+vddl[ \t]*=[ \t]*\S+[ \t]*$", f".param vddl={TRIM_VDDL:g}")]
    for pattern, line in changes:
        text, number = re.subn(pattern, line, text, flags=re.MULTILINE)
        if number != 1:
            raise BenchError(f"the header has {number} lines like {line.split()[0]} {line.split()[1][:4]}")
    return text


def at_trim_conditions(temp, vdd, vddl):
    return math.isclose(temp, TRIM_TEMP) and math.isclose(vdd, TRIM_VDD) and math.isclose(vddl, TRIM_VDDL)


def write_parameters(path, parameters):
    path.write_text("".join(f"{name} = {parameters[name]:.6g}\n" for name in PARAMETERS))


def write_curve(path, curve):
    path.write_text("code,deadtime_ns\n" + "".join(f"{code},{curve[code]:.4f}\n" for code in CODES))


class Bench:
    def __init__(self, root, folder, netlist):
        self.root, self.folder, self.netlist = root, folder, netlist

    def ngspice(self, body, name, header):
        """Run one deck body with the header and cells in front, and return its log."""
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        text = (self.root / "benches" / body).read_text()
        deck.write_text(f"model bench {name}\n.include {header}\n.include {self.netlist}\n{text}")
        print(f"model: ngspice {name}", flush=True)
        with open(log, "w") as out:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder,
                                  stdout=out, stderr=subprocess.STDOUT)
        text = log.read_text()
        if done.returncode:
            raise BenchError(f"ngspice exited with {done.returncode} on {deck.name}, see {log.name}")
        check_log(text, deck.name)
        return text

    def compile_model(self):
        vvp = self.folder / "model_top.vvp"
        sources = [self.root / "model/pixel_model.sv", self.root / "rtl/trim_search.sv",
                   self.root / "benches/model_top.sv"]
        print("model: iverilog of the model, the trim search and the model top", flush=True)
        done = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *map(str, sources)],
                              capture_output=True, text=True)
        if done.returncode or not vvp.exists():
            raise BenchError(f"iverilog failed: {done.stdout}{done.stderr}")
        self.vvp = vvp

    def icarus(self, parameters, name, *options):
        arguments = [f"+{key}={parameters[key]:.9g}" for key in MODEL_ARGUMENTS]
        print(f"model: vvp {name}", flush=True)
        done = subprocess.run(["vvp", "-n", str(self.vvp), *arguments, *options], cwd=self.folder,
                              capture_output=True, text=True)
        text = done.stdout + done.stderr
        (self.folder / f"{name}.log").write_text(text)
        if done.returncode:
            raise BenchError(f"vvp {name} exited with {done.returncode}: {text[-300:]}")
        check_log(text, name)
        return text

    def blocks(self, header, suffix):
        dac = self.ngspice("model_dac.sp", f"model_dac{suffix}", header)
        timer = self.ngspice("model_timer.sp", f"model_timer{suffix}", header)
        return model_parameters(dac, timer)


def show(parameters, prefix=""):
    for name in PARAMETERS:
        print(f"{prefix}{name} = {parameters[name]:.6g}")


def main():
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    corner = os.environ["SIGNOFF_CORNER"]
    temp, vdd, vddl = (float(os.environ[name]) for name in ["SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_VDDL"])
    bench = Bench(root, folder, netlist)
    bench.compile_model()

    # fit the blocks at this corner
    parameters = bench.blocks(header, "")
    write_parameters(folder / "model_parameters.txt", parameters)
    print(f"model: parameters at {corner} in model_parameters.txt", flush=True)
    show(parameters)
    print(f"saturated_period_ns = {parameters['saturated_period_ns']:.4f}")
    print(f"dac_settle_lsb = {parameters['dac_settle_lsb']:.4f}")

    # run the model over the codes
    curve = model_curve(bench.icarus(parameters, "model_curve"))
    write_curve(folder / "model_curve.csv", curve)
    model = {code: curve[code] for code in CHECKED_CODES}

    # time the transistors through the DAC and shifters
    transistor = transistor_deadtimes(bench.ngspice("model_deadtime.sp", "model_deadtime", header))
    for code in CHECKED_CODES:
        print(f"model_code{code}_ns = {model[code]:.4f}")
        print(f"transistor_code{code}_ns = {transistor[code]:.4f}")
    print(f"error_pct = {worst_error_pct(model, transistor):.4f}", flush=True)

    # trim the model at 27 C and 3.3 V, with this corner's process
    if at_trim_conditions(temp, vdd, vddl):
        trim_parameters = parameters
    else:
        trim = folder / "header_trim.spice"
        trim.write_text(trim_header(header.read_text()))
        trim_parameters = bench.blocks(trim, "_trim")
        write_parameters(folder / "model_parameters_trim.txt", trim_parameters)
        print("model: parameters at 27 C, 3.3 V and 1.2 V in model_parameters_trim.txt", flush=True)
        show(trim_parameters, "trim_")
    code = search_code(bench.icarus(trim_parameters, "model_search", "+search"))
    print(f"trim_code = {code}")
    print(f"trimmed_deadtime_ns = {curve[code]:.4f}")
    print(f"drift_pct = {drift_pct(curve[code]):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
