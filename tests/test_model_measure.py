#!/usr/bin/env python3
"""model/measure.py on signals with known answers (tests/cases/model)."""
import math
import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases", "model")
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import measure  # noqa: E402
from measure import NoFigure  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


def grid(start, end, step):
    count = int(round((end - start) / step))
    return [start + k * step for k in range(count + 1)]


class Reading(unittest.TestCase):
    def text(self, name):
        with open(case(name)) as f:
            return f.read()

    def test_printed_figures(self):
        found = measure.figures(self.text("figures.log"), ["op_vout_light", "wakeup_end_s"])
        self.assertEqual(found, {"op_vout_light": 1.19581, "wakeup_end_s": 3e-5})

    def test_missing_figure_fails(self):
        with self.assertRaisesRegex(NoFigure, "op_vout_mid"):
            measure.figures(self.text("figures.log"), ["op_vout_light", "op_vout_mid"])

    def test_garbled_figure_fails(self):
        with self.assertRaisesRegex(NoFigure, "op_vout_heavy"):
            measure.figures(self.text("figures_garbled.log"), ["op_vout_heavy"])

    def test_figure_printed_twice_fails(self):
        with self.assertRaisesRegex(NoFigure, "twice"):
            measure.figures("a = 1\na = 2\n", ["a"])

    def test_table(self):
        time, vout, ph1 = measure.table(case("table.txt"), ("time", "vout", "ph1"))
        self.assertEqual(time, [0.0, 1e-6, 2e-6])
        self.assertEqual(vout[1], 0.4)
        self.assertEqual(ph1, [1.8, 0.0, 1.8])

    def test_csv(self):
        columns = ("time_s", "vout_v", "pgood", "en", "clock_running")
        time, vout, pgood, en, running = measure.table(case("model.csv"), columns, ",")
        self.assertEqual(pgood, [0.0, 0.0, 1.0])
        self.assertEqual(en, [0.0, 1.0, 1.0])

    def test_bad_tables_fail(self):
        columns = ("time", "vout", "ph1")
        for name in ("table_garbled.txt", "table_short_row.txt", "table_backwards.txt", "no_such_file.txt"):
            with self.subTest(name=name), self.assertRaises(NoFigure):
                measure.table(case(name), columns)
        with self.assertRaisesRegex(NoFigure, "columns"):
            measure.table(case("table.txt"), ("time", "ph1", "vout"))

    def test_run_cut_short_fails(self):
        measure.reaches([0, 1e-6, 2e-6], 2e-6)
        with self.assertRaisesRegex(NoFigure, "before"):
            measure.reaches([0, 1e-6, 1.9e-6], 2e-6)


class Waveforms(unittest.TestCase):
    def test_falling_crossings_only(self):
        time = grid(0, 4e-6, 0.1e-6)
        clock = [1.8 if (t // 1e-6) % 2 == 0 else 0.0 for t in time]
        falls = measure.crossings(time, clock, 0.9, rising=False)
        rises = measure.crossings(time, clock, 0.9, rising=True)
        self.assertEqual(len(falls), 2)
        self.assertAlmostEqual(falls[0], 0.95e-6, delta=1e-12)
        self.assertAlmostEqual(rises[0], 1.95e-6, delta=1e-12)

    def test_average_of_a_ramp(self):
        time = grid(0, 1e-6, 0.1e-6)
        self.assertAlmostEqual(measure.average(time, [t * 1e6 for t in time], 0.25e-6, 0.75e-6), 0.5)


class BlockFigures(unittest.TestCase):
    def test_staircase_ratio_and_end_point(self):
        for ratio, end in ((2 / 3, 1.2), (1 / 3, 1.2), (0.736, 0.5)):
            values = [end + (0.0 - end) * ratio ** k for k in range(10)]
            found_ratio, found_end = measure.staircase(values)
            self.assertAlmostEqual(found_ratio, ratio, places=9)
            self.assertAlmostEqual(found_end, end, places=9)

    def test_falling_staircase(self):
        values = [0.5 + 0.1 * 0.736 ** k for k in range(10)]
        ratio, end = measure.staircase(values)
        self.assertAlmostEqual(ratio, 0.736, places=9)
        self.assertAlmostEqual(end, 0.5, places=9)

    def test_staircase_sampled_at_the_end_of_phase_1(self):
        # phase 1 falls at k + 0.45 us, VOUT steps at k + 0.5 us, phase 1 rises at k + 0.95 us: the
        # samples are VOUT before each transfer, so the first is VOUT before any
        time = grid(0, 8e-6, 0.01e-6)
        vout = [1.2 * (1 - (2 / 3) ** (int((t - 0.5e-6) // 1e-6) + 1)) if t >= 0.5e-6 else 0.0 for t in time]
        ph1 = [0.0 if 0.45e-6 <= t % 1e-6 < 0.95e-6 else 1.8 for t in time]
        samples = measure.clocked_samples(time, vout, ph1, 0.9)
        self.assertAlmostEqual(samples[0], 0.0, places=6)
        self.assertAlmostEqual(samples[1], 0.4, places=6)
        ratio, end = measure.staircase(samples)
        self.assertAlmostEqual(ratio, 2 / 3, places=6)
        self.assertAlmostEqual(end, 1.2, places=6)

    def test_bad_staircases_fail(self):
        with self.assertRaisesRegex(NoFigure, "at least"):
            measure.staircase([0.0, 0.4, 0.6667, 0.8])
        with self.assertRaisesRegex(NoFigure, "converge"):
            measure.staircase([1.5 ** k for k in range(8)])
        with self.assertRaisesRegex(NoFigure, "move"):
            measure.staircase([0.6] * 8)
        with self.assertRaisesRegex(NoFigure, "fit"):
            measure.staircase([0.0, 0.4, 0.9, 0.8, 1.1, 0.95, 1.2, 1.0])

    def test_crossover_of_a_single_pole(self):
        # 40 dB at DC, pole at 1 kHz: unity gain at sqrt(100^2 - 1) kHz
        frequency = [10 ** (3 + k / 20) for k in range(101)]
        gain_db = [20 * math.log10(100 / math.sqrt(1 + (f / 1e3) ** 2)) for f in frequency]
        self.assertAlmostEqual(measure.crossover(frequency, gain_db) / 99.995e3, 1, delta=0.002)

    def test_no_crossover_fails(self):
        frequency = [10 ** (3 + k / 20) for k in range(41)]
        with self.assertRaises(NoFigure):
            measure.crossover(frequency, [-3.0 - k for k in range(41)])
        with self.assertRaises(NoFigure):
            measure.crossover(frequency, [40.0] * 41)

    def test_bias_start_takes_the_slower_current_in_either_order(self):
        time = grid(0, 11e-6, 0.01e-6)
        bias_en = [1.8 if t >= 1e-6 else 0.0 for t in time]

        def current(tau):
            return [1e-6 * (1 - math.exp(-(t - 1e-6) / tau)) if t >= 1e-6 else 0.0 for t in time]

        fast, slow = current(0.2e-6), current(0.4e-6)
        expected = 0.4e-6 * math.log(10) + 0.005e-6
        for pair in ((fast, slow), (slow, fast)):
            self.assertAlmostEqual(measure.bias_start(time, bias_en, pair, 1.8), expected, delta=0.01e-6)

    def test_bias_that_never_starts_fails(self):
        time = grid(0, 11e-6, 0.01e-6)
        bias_en = [1.8 if t >= 1e-6 else 0.0 for t in time]
        with self.assertRaisesRegex(NoFigure, "did not start"):
            measure.bias_start(time, bias_en, ([1e-9] * len(time),), 1.8)
        with self.assertRaisesRegex(NoFigure, "never rises"):
            measure.bias_start(time, [0.0] * len(time), ([1e-6] * len(time),), 1.8)

    def test_tap_ratio(self):
        time = grid(0, 4e-6, 0.01e-6)
        vout = [1.2] * len(time)
        tap = [0.6522 * (1 - math.exp(-t / 0.2e-6)) for t in time]
        self.assertAlmostEqual(measure.settled_ratio(time, tap, vout), 0.6522 / 1.2, places=6)

    def test_tap_still_moving_fails(self):
        time = grid(0, 4e-6, 0.01e-6)
        tap = [0.6522 * (1 - math.exp(-t / 2e-6)) for t in time]
        with self.assertRaisesRegex(NoFigure, "moves"):
            measure.settled_ratio(time, tap, [1.2] * len(time))


class Wakeup(unittest.TestCase):
    def waveform(self, vout_at, pgood_from=15e-6, end=40e-6):
        time = grid(0, end, 0.01e-6)
        en = [1.8 if t >= 1e-6 else 0.0 for t in time]
        pgood = [1.8 if t >= pgood_from else 0.0 for t in time]
        return time, [vout_at(t) for t in time], en, pgood

    @staticmethod
    def rising(t):
        return 1.2 * (1 - math.exp(-(t - 6.5e-6) / 2e-6)) if t > 6.5e-6 else 0.0

    def test_first_order_rise(self):
        # outside 2% until 6.5 us + 2 us x ln 50, from EN at 1 us
        time, vout, en, pgood = self.waveform(self.rising)
        expected = 5.5e-6 + 2e-6 * math.log(50)
        self.assertAlmostEqual(measure.wakeup_time(time, vout, en, pgood, 1.8, 40e-6), expected, delta=0.011e-6)

    def test_overshoot_counts_until_it_is_back_in_the_band(self):
        def overshoot(t):
            return self.rising(t) + (0.06 if 16e-6 <= t < 18e-6 else 0.0)
        time, vout, en, pgood = self.waveform(overshoot)
        self.assertAlmostEqual(measure.wakeup_time(time, vout, en, pgood, 1.8, 40e-6), 17e-6, delta=0.011e-6)

    def test_final_value_off_by_the_band_or_more_fails(self):
        time, vout, en, pgood = self.waveform(lambda t: 1.16 * (1 - math.exp(-(t - 6.5e-6) / 2e-6))
                                              if t > 6.5e-6 else 0.0)
        with self.assertRaises(NoFigure):
            measure.wakeup_time(time, vout, en, pgood, 1.8, 40e-6)

    def test_no_pgood_fails(self):
        time, vout, en, pgood = self.waveform(self.rising, pgood_from=50e-6)
        with self.assertRaisesRegex(NoFigure, "PGOOD"):
            measure.wakeup_time(time, vout, en, pgood, 1.8, 40e-6)

    def test_late_entry_into_the_band_fails(self):
        time, vout, en, pgood = self.waveform(lambda t: 1.175 if t < 38e-6 else 1.19)
        with self.assertRaisesRegex(NoFigure, "within 3 us"):
            measure.wakeup_time(time, vout, en, pgood, 1.8, 40e-6)

    def test_run_cut_short_fails(self):
        time, vout, en, pgood = self.waveform(self.rising, end=30e-6)
        with self.assertRaisesRegex(NoFigure, "before"):
            measure.wakeup_time(time, vout, en, pgood, 1.8, 40e-6)

    def test_error_in_either_order(self):
        self.assertAlmostEqual(measure.error_pct(18.0, 16.0), 12.5)
        self.assertAlmostEqual(measure.error_pct(14.0, 16.0), 12.5)
        self.assertAlmostEqual(measure.error_pct(16.0, 18.0), 100 * 2 / 18)
        self.assertAlmostEqual(measure.error_pct(16.0, 14.0), 100 * 2 / 14)

    def test_error_against_no_figure_fails(self):
        for transistors in (0.0, -16.0, float("nan")):
            with self.subTest(transistors=transistors), self.assertRaises(NoFigure):
                measure.error_pct(16.0, transistors)


if __name__ == "__main__":
    unittest.main()
