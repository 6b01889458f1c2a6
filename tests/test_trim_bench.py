"""Tests of the trim bench's own measurements, on made-up records with known answers."""

import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import trim  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 40e-9
DELAY = 1.5e-9


def bits(name, width, changes):
    """One-bit signals NAME0.. from [(time, integer)] bus changes."""
    signals = {f"{name}{bit}": [] for bit in range(width)}
    for time, value in changes:
        for bit in range(width):
            signals[f"{name}{bit}"].append((time, str((value >> bit) & 1)))
    return signals


def edges(times):
    """A one-bit signal with a short pulse at each time."""
    changes = [(0.0, "0")]
    for time in times:
        changes += [(time, "1"), (time + 1e-9, "0")]
    return changes


def record(window_events, laser_avalanches, laser_count, drop_event=None, extra_event=None):
    """A whole-bench record: six search windows, then the laser train in count mode.

    window_events[k] is the number of avalanches placed inside window k. Each avalanche
    gives an event DELAY later, except drop_event (an index into all avalanches); extra_event
    adds one event with no avalanche at that time.
    """
    first = 100                                    # clock cycle that sets code 16
    clock = [index * PERIOD for index in range(first + 6 * trim.STEP_CYCLES + 40)]
    start = clock[first]
    codes = [(0.0, 0), (start, 16)]
    counts = [(0.0, 0)]
    onsets = []
    for window, number in enumerate(window_events):
        base = first + window * trim.STEP_CYCLES
        opened = clock[base + trim.SETTLE_CYCLES]
        for index in range(number):
            onsets.append(opened + 5e-9 + index * (trim.WINDOW_CYCLES * PERIOD - 20e-9) / max(number, 1))
        ready = clock[base + trim.STEP_CYCLES]
        counts.append((ready - 1e-10, number))
        codes.append((ready, 16 + window + 1))
    done = clock[first + 6 * trim.STEP_CYCLES] + 1e-10
    laser_start = done + 1e-6
    laser = [laser_start + index * 50e-9 for index in range(laser_avalanches)]
    onsets += laser
    counts.append((laser_start + 2e-6, laser_count))
    events = [onset + DELAY for position, onset in enumerate(onsets) if position != drop_event]
    if extra_event is not None:
        events = sorted(events + [extra_event])
    signals = {"d_clk": edges(clock), "d_event": edges(events), "xspad.aval_d": edges(onsets),
               "d_done": [(0.0, "0"), (done, "1")]}
    signals.update(bits("d_code", 5, codes))
    signals.update(bits("d_count", 9, counts))
    return signals, laser_start, laser_start + 32 * 50e-9


class Judge(unittest.TestCase):
    def test_agreeing_record_has_no_miscount(self):
        print("trim bench: agreeing record")
        signals, start, end = record([120, 130, 127, 128, 126, 129], 32, 32)
        report = trim.judge(signals, start, end)
        self.assertEqual(report["miscounts"], 0)
        self.assertEqual([window["logic"] for window in report["windows"]], [120, 130, 127, 128, 126, 129])
        self.assertAlmostEqual(report["path_delay_ns"], 1.5, places=6)

    def test_logic_count_off_by_one_is_one_miscount(self):
        print("trim bench: logic count one high")
        signals, start, end = record([120, 130, 127, 128, 126, 129], 32, 32)
        signals.update(bits("d_count", 9, [(0.0, 0)] + [(time, value + (1 if value == 130 else 0))
                                                        for time, value in _counts(signals)]))
        self.assertEqual(trim.judge(signals, start, end)["miscounts"], 1)

    def test_lost_event_counts_against_the_spad_record(self):
        print("trim bench: event lost in a window")
        signals, start, end = record([120, 130, 127, 128, 126, 129], 32, 32, drop_event=5)
        signals.update(bits("d_count", 9, [(time, value - 1 if value == 120 else value) for time, value in _counts(signals)]))
        self.assertEqual(trim.judge(signals, start, end)["miscounts"], 1)

    def test_missed_laser_pulses_count_even_when_both_counts_agree(self):
        print("trim bench: half the laser pulses missed, counts agree")
        signals, start, end = record([120, 130, 127, 128, 126, 129], 16, 16)
        self.assertEqual(trim.judge(signals, start, end)["miscounts"], 16)

    def test_laser_differences_add_as_absolute_values(self):
        print("trim bench: laser count below and above the record")
        low, start, end = record([120, 130, 127, 128, 126, 129], 32, 30)
        high, _, _ = record([120, 130, 127, 128, 126, 129], 32, 34)
        self.assertEqual(trim.judge(low, start, end)["miscounts"], 2)
        self.assertEqual(trim.judge(high, start, end)["miscounts"], 2)

    def test_unfinished_search_fails(self):
        print("trim bench: search never finished")
        signals, start, end = record([120, 130, 127, 128, 126, 129], 32, 32)
        signals["d_done"] = [(0.0, "0")]
        with self.assertRaises(trim.BenchError):
            trim.judge(signals, start, end)

    def test_missing_signal_fails(self):
        print("trim bench: record without the avalanche signal")
        signals, start, end = record([120, 130, 127, 128, 126, 129], 32, 32)
        del signals["xspad.aval_d"]
        with self.assertRaises(trim.BenchError):
            trim.judge(signals, start, end)


def _counts(signals):
    """The count bus as [(time, value)] at its change times."""
    times = sorted({time for bit in range(9) for time, _ in signals[f"d_count{bit}"]})
    return [(time, trim.bus_at(signals, "d_count", 9, time)) for time in times]


class ReadVcd(unittest.TestCase):
    def test_known_record(self):
        print("trim bench: reading a short VCD")
        changes = trim.read_vcd(CASES / "trim_short.vcd")
        self.assertEqual(trim.rising(changes["d_event"]), [2e-9, 6e-9])
        self.assertEqual(changes["xspad.aval_d"][-1], (7e-9, "0"))

    def test_garbled_record_fails(self):
        print("trim bench: reading a garbled VCD")
        with self.assertRaises(trim.BenchError):
            trim.read_vcd(CASES / "trim_garbled.vcd")

    def test_record_without_timescale_fails(self):
        print("trim bench: reading a VCD without timescale")
        with self.assertRaises(trim.BenchError):
            trim.read_vcd(CASES / "trim_no_timescale.vcd")


if __name__ == "__main__":
    unittest.main()
