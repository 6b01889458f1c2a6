"""Tests of the DAC mismatch study's scripts, on made-up logs and netlists with known answers."""

import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import dac_mismatch  # noqa: E402
import short_dac_resistors  # noqa: E402


def sample_log(steps, garble=None, skip=None):
    lines = ["Note: Simulation executed from .control section", "lsb_ua = 0.1"]
    for index, value in enumerate(steps):
        if index == skip:
            continue
        text = "1.0x" if index == garble else f"{value:.6g}"
        lines.append(f"step_lsb_{index} = {text}")
    return "\n".join(lines) + "\n"


def write_run(folder, logs):
    for number, text in enumerate(logs, start=1):
        sample = folder / "spec" / "dac_codes" / f"tt_sample_{number}"
        sample.mkdir(parents=True)
        (sample / "run.log").write_text(text)


class Spread(unittest.TestCase):
    def test_known_sigma(self):
        print("dac_mismatch: step 0 at 0.9 and 1.1 gives a sigma of 0.1414 LSB")
        samples = [dac_mismatch.read_steps(sample_log([0.9] + [1.0 + 0.01 * k for k in range(1, 31)])),
                   dac_mismatch.read_steps(sample_log([1.1] + [1.0 - 0.01 * k for k in range(1, 31)]))]
        spreads = dac_mismatch.sigmas(samples)
        self.assertAlmostEqual(spreads[0], 0.2 / 2 ** 0.5, places=6)
        self.assertAlmostEqual(spreads[30], 0.6 / 2 ** 0.5, places=6)

    def test_worst_in_both_orders(self):
        print("dac_mismatch: worst step first and last")
        self.assertEqual(dac_mismatch.worst([0.3, 0.1, 0.2]), (0, 0.3))
        self.assertEqual(dac_mismatch.worst([0.2, 0.1, 0.3]), (2, 0.3))

    def test_no_spread_fails(self):
        print("dac_mismatch: samples without mismatch")
        samples = [dac_mismatch.read_steps(sample_log([1.0] * 31))] * 3
        with self.assertRaises(dac_mismatch.MismatchError):
            dac_mismatch.sigmas(samples)

    def test_one_sample_fails(self):
        print("dac_mismatch: one sample")
        with self.assertRaises(dac_mismatch.MismatchError):
            dac_mismatch.sigmas([dac_mismatch.read_steps(sample_log([1.0] * 31))])


class Logs(unittest.TestCase):
    def test_missing_step_fails(self):
        print("dac_mismatch: a log without step 15")
        with self.assertRaises(dac_mismatch.MismatchError):
            dac_mismatch.read_steps(sample_log([1.0] * 31, skip=15))

    def test_garbled_step_fails(self):
        print("dac_mismatch: a garbled figure")
        with self.assertRaises(dac_mismatch.MismatchError):
            dac_mismatch.read_steps(sample_log([1.0] * 31, garble=3))

    def test_nan_step_fails(self):
        print("dac_mismatch: a step that is not a number")
        with self.assertRaises(dac_mismatch.MismatchError):
            dac_mismatch.read_steps(sample_log([1.0] * 30 + [float("nan")]))

    def test_repeated_step_fails(self):
        print("dac_mismatch: a step printed twice")
        with self.assertRaises(dac_mismatch.MismatchError):
            dac_mismatch.read_steps(sample_log([1.0] * 31) + "step_lsb_4 = 1.0\n")

    def test_run_reads_every_sample(self):
        print("dac_mismatch: a run of three samples")
        with tempfile.TemporaryDirectory() as folder:
            write_run(Path(folder), [sample_log([1.0 + 0.01 * n] * 31) for n in range(3)])
            samples = dac_mismatch.read_run(Path(folder), 3)
        self.assertEqual([sample[0] for sample in samples], [1.0, 1.01, 1.02])

    def test_run_short_of_samples_fails(self):
        print("dac_mismatch: a run of two samples where three were asked for")
        with tempfile.TemporaryDirectory() as folder:
            write_run(Path(folder), [sample_log([1.0] * 31)] * 2)
            with self.assertRaises(dac_mismatch.MismatchError):
                dac_mismatch.read_run(Path(folder), 3)

    def test_missing_run_fails(self):
        print("dac_mismatch: no run folder")
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(dac_mismatch.MismatchError):
                dac_mismatch.read_run(Path(folder) / "absent", 80)


NETLIST = """* small degenerated mirror
.subckt pair in out vdd vss
xrin vdd sin vdd rppd w=0.5u l=30u b=3
xmin in in sin vdd sg13_hv_pmos w=1u l={unitl} ng=2
xrout sout vdd vdd rppd w=0.5u l=60u b=7  ; reversed ends
xmout out in sout vdd sg13_hv_pmos w={2 * unitw} l={unitl} ng=2
xcap vss sin vss vss sg13_hv_nmos w=1u l=1u
.ends pair
"""


class Shorting(unittest.TestCase):
    def test_sources_join_vdd(self):
        print("short_dac_resistors: two resistors, one written with its ends reversed")
        text, nets = short_dac_resistors.short_resistors(NETLIST)
        self.assertEqual(nets, ["sin", "sout"])
        lines = text.splitlines()
        self.assertIn("xrin vdd vdd vdd rppd w=0.5u l=30u b=3", lines)
        self.assertIn("xmin in in vdd vdd sg13_hv_pmos w=1u l={unitl} ng=2", lines)
        self.assertIn("xmout out in vdd vdd sg13_hv_pmos w={2 * unitw} l={unitl} ng=2", lines)
        self.assertIn("xcap vss vdd vss vss sg13_hv_nmos w=1u l=1u", lines)
        self.assertTrue(any(line.startswith("xrout vdd vdd vdd rppd") and "; reversed ends" in line
                            for line in lines))
        self.assertFalse({"sin", "sout"} & set(text.split()))

    def test_no_resistor_fails(self):
        print("short_dac_resistors: a netlist without rppd")
        with self.assertRaises(short_dac_resistors.NetlistError):
            short_dac_resistors.short_resistors(NETLIST.replace("rppd", "rhigh"))

    def test_resistor_off_vdd_fails(self):
        print("short_dac_resistors: a resistor with no end on vdd")
        with self.assertRaises(short_dac_resistors.NetlistError):
            short_dac_resistors.short_resistors(NETLIST.replace("xrin vdd sin", "xrin in sin"))

    def test_continuation_fails(self):
        print("short_dac_resistors: a continued line")
        with self.assertRaises(short_dac_resistors.NetlistError):
            short_dac_resistors.short_resistors(NETLIST.replace(" b=3", "\n+ b=3"))


if __name__ == "__main__":
    unittest.main()
