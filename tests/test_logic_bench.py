"""Tests of the logic bench's reading of its testbenches."""

import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import logic  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def lines(name):
    return (CASES / name).read_text().split("\n")


class Failures(unittest.TestCase):
    def test_passing_output_gives_zero(self):
        print("logic bench: passing output")
        self.assertEqual(logic.failures(lines("logic_pass.log")), 0)

    def test_failing_output_gives_its_count(self):
        print("logic bench: two failed checks")
        self.assertEqual(logic.failures(lines("logic_two_fails.log")), 2)

    def test_missing_final_line_fails(self):
        print("logic bench: run stopped before its final line")
        with self.assertRaises(logic.BenchError):
            logic.failures(lines("logic_no_final.log"))

    def test_garbled_final_line_fails(self):
        print("logic bench: final line without a number")
        with self.assertRaises(logic.BenchError):
            logic.failures(lines("logic_garbled_final.log"))

    def test_final_count_below_the_fail_lines_fails(self):
        print("logic bench: one FAIL line, final count 0")
        with self.assertRaises(logic.BenchError):
            logic.failures(lines("logic_count_disagrees.log"))

    def test_final_count_above_the_fail_lines_fails(self):
        print("logic bench: no FAIL line, final count 1")
        text = lines("logic_pass.log")
        text[text.index("failures = 0")] = "failures = 1"
        with self.assertRaises(logic.BenchError):
            logic.failures(text)

    def test_garbled_check_line_fails(self):
        print("logic bench: FAIL line with single spaces")
        with self.assertRaises(logic.BenchError):
            logic.failures(lines("logic_garbled_check.log"))

    def test_lines_after_the_final_count_fail(self):
        print("logic bench: output after the final count")
        with self.assertRaises(logic.BenchError):
            logic.failures(lines("logic_pass.log") + ["PASS  late check  detail"])

    def test_no_checks_fails(self):
        print("logic bench: final count with no checks")
        with self.assertRaises(logic.BenchError):
            logic.failures(["failures = 0"])


class UnknownOutputs(unittest.TestCase):
    def test_known_outputs_give_zero(self):
        print("reset test: every output known")
        self.assertEqual(logic.unknown_outputs(lines("logic_reset_known.log")), 0)

    def test_unknown_bits_give_their_number(self):
        print("reset test: four unknown count bits")
        self.assertEqual(logic.unknown_outputs(lines("logic_reset_unknown.log")), 4)

    def test_stopped_run_fails(self):
        print("reset test: run stopped at its limit")
        with self.assertRaises(logic.BenchError):
            logic.unknown_outputs(lines("logic_reset_stopped.log"))

    def test_more_bits_than_the_outputs_fails(self):
        print("reset test: 16 unknown bits of 15")
        with self.assertRaises(logic.BenchError):
            logic.unknown_outputs(["unknown_outputs = 16"])


class Runs(unittest.TestCase):
    def test_crash_fails_after_a_good_last_line(self):
        print("logic bench: a run that exits with status 3")
        command = [sys.executable, "-c", "print('failures = 0'); raise SystemExit(3)"]
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(logic.BenchError):
                logic.run("crash", command, Path(folder))

    def test_run_returns_its_lines(self):
        print("logic bench: a run that ends normally")
        command = [sys.executable, "-c", "print('PASS  one  detail'); print('failures = 0')"]
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(logic.run("clean", command, Path(folder)), ["PASS  one  detail", "failures = 0"])

    def test_compile_error_fails(self):
        print("logic bench: a source that does not compile")
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(logic.BenchError):
                logic.compile_bench("broken", ["tests/cases/logic_broken.sv"], ROOT, Path(folder))


if __name__ == "__main__":
    unittest.main()
