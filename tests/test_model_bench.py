"""Tests of the model bench's fits, comparisons and readers, on made-up outputs with known answers."""

import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model  # noqa: E402

I_LSB = 0.1
N_BASE = 13.0
T_FIXED = 4.5
CHARGE = 80.0
TIMER_CURRENTS = [1.3, 1.8, 3.2, 4.4, 2.4]


def dac_log(current=None, skip=None, settle=0.0):
    """DAC deck output on an exact line, evens first as the deck runs them."""
    current = current or (lambda code: I_LSB * (N_BASE + code))
    lines = ["dac                                          0"]
    for code in [*range(0, 32, 2), *range(1, 32, 2)]:
        if code != skip:
            lines.append(f"dac: code {code} current_ua {current(code):.6g} before_ua {current(code) - settle:.6g}")
    return "\n".join(lines) + "\n"


def timer_log(period_excess=0.4, photons=TIMER_CURRENTS, total=8):
    lines = ["photon                                       0"]
    for index, current in enumerate(photons):
        deadtime = T_FIXED + CHARGE / current
        lines.append(f"photon: index {index} current_ua {current:g} deadtime_ns {deadtime:.6g} quench_ns 0.7 "
                     f"path_ns 1.35 width_ns 5.3")
    lines.append(f"saturated: period_ns {T_FIXED + CHARGE / photons[-1] + period_excess:.6g}")
    lines.append(f"avalanches: isolated {len(photons) - 1} total {total}")
    return "\n".join(lines) + "\n"


class Fits(unittest.TestCase):
    def test_known_line(self):
        print("model bench: line through y = 0.1 * (13 + x)")
        slope, intercept = model.fit_line([0, 1, 2, 31], [1.3, 1.4, 1.5, 4.4])
        self.assertAlmostEqual(slope, 0.1, places=9)
        self.assertAlmostEqual(intercept, 1.3, places=9)

    def test_falling_line_keeps_its_sign(self):
        print("model bench: falling line")
        slope, intercept = model.fit_line([1, 2, 3], [5, 3, 1])
        self.assertAlmostEqual(slope, -2, places=9)
        self.assertAlmostEqual(intercept, 7, places=9)

    def test_dac_line_gives_lsb_and_base(self):
        print("model bench: DAC line at every code")
        i_lsb, n_base, settle = model.dac_line(dac_log())
        self.assertAlmostEqual(i_lsb, I_LSB, places=5)
        self.assertAlmostEqual(n_base, N_BASE, places=3)
        self.assertLess(settle, 1e-3)

    def test_timer_fit_on_inverse_current(self):
        print("model bench: dead time = 4.5 ns + 80 fC / I")
        t_fixed, charge = model.fit_timer(TIMER_CURRENTS, [T_FIXED + CHARGE / i for i in TIMER_CURRENTS])
        self.assertAlmostEqual(t_fixed, T_FIXED, places=6)
        self.assertAlmostEqual(charge, CHARGE, places=6)

    def test_parameters_from_both_decks(self):
        print("model bench: parameters from the DAC and timer outputs")
        parameters = model.model_parameters(dac_log(), timer_log())
        self.assertAlmostEqual(parameters["k_ns"], CHARGE / I_LSB, delta=0.1)
        self.assertAlmostEqual(parameters["t_fixed_ns"], T_FIXED, delta=1e-3)
        self.assertAlmostEqual(parameters["trigger_ns"], 0.4, delta=1e-3)
        self.assertAlmostEqual(parameters["width_ns"], 5.3, places=6)
        deadtime = parameters["t_fixed_ns"] + parameters["k_ns"] / (parameters["n_base"] + 10)
        self.assertAlmostEqual(deadtime, T_FIXED + CHARGE / (I_LSB * (N_BASE + 10)), delta=2e-3)

    def test_period_shorter_than_dead_time_fails(self):
        print("model bench: saturating period below the isolated dead time")
        with self.assertRaises(model.BenchError):
            model.model_parameters(dac_log(), timer_log(period_excess=-0.2))


class Comparison(unittest.TestCase):
    def test_worst_in_both_orders(self):
        print("model bench: worst error with the larger error first and last")
        transistor = {0: 66.0, 16: 33.0, 31: 22.0}
        first = {0: 66.0 * 0.96, 16: 33.0 * 1.01, 31: 22.0 * 1.03}
        last = {0: 66.0 * 1.03, 16: 33.0 * 0.99, 31: 22.0 * 0.96}
        self.assertAlmostEqual(model.worst_error_pct(first, transistor), 4.0, places=9)
        self.assertAlmostEqual(model.worst_error_pct(last, transistor), 4.0, places=9)
        self.assertAlmostEqual(model.worst_error_pct(transistor, first), 4 / 0.96, places=9)

    def test_error_is_relative_to_the_transistor(self):
        print("model bench: error against the transistor figure")
        self.assertAlmostEqual(model.worst_error_pct({0: 63.0}, {0: 60.0}), 5.0, places=9)

    def test_codes_must_agree(self):
        print("model bench: model and transistor at different codes")
        with self.assertRaises(model.BenchError):
            model.worst_error_pct({0: 66.0, 16: 33.0}, {0: 66.0, 31: 22.0})

    def test_drift_both_signs(self):
        print("model bench: drift above and below 40 ns")
        self.assertAlmostEqual(model.drift_pct(38.0), 5.0, places=9)
        self.assertAlmostEqual(model.drift_pct(42.0), 5.0, places=9)
        self.assertAlmostEqual(model.drift_pct(44.0), 10.0, places=9)


class BadOutputs(unittest.TestCase):
    def test_missing_dac_code_fails(self):
        print("model bench: DAC output without code 17")
        with self.assertRaises(model.BenchError):
            model.dac_line(dac_log(skip=17))

    def test_repeated_dac_code_fails(self):
        print("model bench: DAC output with code 3 twice")
        with self.assertRaises(model.BenchError):
            model.dac_line(dac_log() + "dac: code 3 current_ua 1.6 before_ua 1.6\n")

    def test_unsettled_dac_gives_its_settling(self):
        print("model bench: DAC current still moving by 0.01 uA, a tenth of an LSB")
        i_lsb, n_base, settle = model.dac_line(dac_log(settle=0.01))
        self.assertAlmostEqual(settle, 0.01 / i_lsb, places=4)

    def test_garbled_value_fails(self):
        print("model bench: garbled DAC current")
        with self.assertRaises(model.BenchError):
            model.dac_line(dac_log().replace("current_ua 1.5 ", "current_ua 1.5e "))

    def test_empty_value_fails(self):
        print("model bench: a measure that printed nothing")
        with self.assertRaises(model.BenchError):
            model.transistor_deadtimes("transistor: code0_ns 66.9 code16_ns code31_ns 22.7\n"
                                       "avalanches: count 3\n")

    def test_missing_photon_fails(self):
        print("model bench: timer output with four photons")
        with self.assertRaises(model.BenchError):
            model.model_parameters(dac_log(), timer_log(photons=TIMER_CURRENTS[:4]))

    def test_missing_period_fails(self):
        print("model bench: timer output without its saturating period")
        text = "".join(line + "\n" for line in timer_log().splitlines() if not line.startswith("saturated:"))
        with self.assertRaises(model.BenchError):
            model.model_parameters(dac_log(), text)

    def test_extra_avalanche_fails(self):
        print("model bench: transistor run with a fourth avalanche")
        with self.assertRaises(model.BenchError):
            model.transistor_deadtimes("transistor: code0_ns 66.9 code16_ns 32.7 code31_ns 22.7\n"
                                       "avalanches: count 4\n")

    def test_transistor_dead_times(self):
        print("model bench: transistor dead times read back")
        text = "transistor: code0_ns 66.9 code16_ns 32.7 code31_ns 22.7\navalanches: count 3\n"
        self.assertEqual(model.transistor_deadtimes(text), {0: 66.9, 16: 32.7, 31: 22.7})

    def test_failed_measure_fails(self):
        print("model bench: ngspice log with a failed measure")
        with self.assertRaises(model.BenchError):
            model.check_log("Error: measure  armed16  when(WHEN) : out of interval\n"
                            " meas tran armed16 when excess=2.25 rise=1 from=1.18e-06 failed!\n", "deck")
        model.check_log("No. of Data Rows : 6130\n", "deck")

    def test_model_curve_needs_every_code(self):
        print("model bench: model curve without code 31")
        text = "".join(f"curve: code {code} deadtime_ns {4 + 800 / (13 + code):.6f}\n" for code in range(31))
        with self.assertRaises(model.BenchError):
            model.model_curve(text)
        curve = model.model_curve(text + "curve: code 31 deadtime_ns 22.18\n")
        self.assertAlmostEqual(curve[0], 4 + 800 / 13, places=5)

    def test_search_code(self):
        print("model bench: search result read back")
        self.assertEqual(model.search_code("search: code 10 count 128 cycles 833\n"), 10)
        with self.assertRaises(model.BenchError):
            model.search_code("search: code 33 count 128 cycles 833\n")
        with self.assertRaises(model.BenchError):
            model.search_code("model_top: the search did not finish in 2000 cycles\n")


class Header(unittest.TestCase):
    HEADER = "* ss_hot\n.lib models.lib mos_ss\n.temp 85\n.param vdd=3.0\n.param vddl=1.08\n"

    def test_trim_conditions_replace_the_corner(self):
        print("model bench: header at 27 C, 3.3 V and 1.2 V")
        text = model.trim_header(self.HEADER)
        self.assertIn(".temp 27\n", text)
        self.assertIn(".param vdd=3.3\n", text)
        self.assertIn(".param vddl=1.2\n", text)
        self.assertIn(".lib models.lib mos_ss\n", text)
        self.assertNotIn("85", text)

    def test_header_without_temperature_fails(self):
        print("model bench: header without .temp")
        with self.assertRaises(model.BenchError):
            model.trim_header(self.HEADER.replace(".temp 85\n", ""))

    def test_typical_corner_needs_no_second_run(self):
        print("model bench: which corners rerun the blocks")
        self.assertTrue(model.at_trim_conditions(27, 3.3, 1.2))
        self.assertFalse(model.at_trim_conditions(85, 3.0, 1.08))
        self.assertFalse(model.at_trim_conditions(27, 3.3, 1.08))


if __name__ == "__main__":
    unittest.main()
