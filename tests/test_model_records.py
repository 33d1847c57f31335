#!/usr/bin/env python3
"""The records' summaries (model/records.py) and their measures on known timelines."""
import os
import shutil
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases", "model")
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import measure  # noqa: E402
import records  # noqa: E402
from measure import NoFigure  # noqa: E402


def timeline(en_edges, pgood_edges, vout_low=(), end=1e-3, step=0.1e-6):
    """EN and PGOOD toggling from 0 at the given times, VOUT 1.2 V except 1.0 V within the (start, stop)
    spans of vout_low; every edge falls on a sample."""
    def index(t):
        return int(round(t / step))

    def level(k, edges):
        return sum(1 for edge in edges if k >= index(edge)) % 2

    rows = []
    for k in range(index(end) + 1):
        vout = 1.0 if any(index(start) <= k < index(stop) for start, stop in vout_low) else 1.2
        rows.append((k * step, vout, level(k, pgood_edges), level(k, en_edges), 1))
    return rows


class Measures(unittest.TestCase):
    def test_en_to_pgood(self):
        rows = timeline([1e-6, 90e-6, 100e-6], [15e-6, 60e-6, 114.5e-6], end=200e-6)
        time, _, pgood, en, _ = zip(*rows)
        delays = measure.en_to_pgood(time, en, pgood)
        self.assertEqual(len(delays), 2)
        self.assertAlmostEqual(delays[0], 14e-6, delta=0.11e-6)
        self.assertAlmostEqual(delays[1], 14.5e-6, delta=0.11e-6)

    def test_pgood_before_en_is_no_wakeup(self):
        rows = timeline([20e-6], [15e-6], end=50e-6)
        time, _, pgood, en, _ = zip(*rows)
        self.assertEqual(measure.en_to_pgood(time, en, pgood), [])

    def test_pgood_late(self):
        # VOUT below 1.06 V from 50 us: PGOOD low at 54 us is in time, low at 56 us is 1 us late
        for fall, late in ((54e-6, 0), (56e-6, 10)):
            with self.subTest(fall=fall):
                rows = timeline([1e-6], [15e-6, fall], vout_low=[(50e-6, 80e-6)], end=100e-6)
                time, vout, pgood, _, _ = zip(*rows)
                self.assertAlmostEqual(measure.pgood_late(time, vout, pgood), late, delta=1)


class Summaries(unittest.TestCase):
    def setUp(self):
        self.where = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.where)

    def write(self, name, header, rows):
        path = os.path.join(self.where, name)
        with open(path, "w") as f:
            f.write(header + "\n")
            for row in rows:
                f.write(",".join(f"{value:.9g}" for value in row) + "\n")
        return path

    def test_load_record(self):
        loads = [50e-6 * 10 ** (k / 10) for k in range(21)]
        path = self.write("load.csv", "iload_a,vout_v", [(i, 1.2 - 1.0 * i) for i in loads])
        line = records.load_record({"vdd": 1.8}, path, "test")
        self.assertIn("1.2000 V at 50 uA to 1.1950 V at 5.0 mA, 5.0 mV of load regulation", line)

    def test_vin_record(self):
        supplies = [1.62 + 0.02 * k for k in range(19)]
        path = self.write("vin.csv", "vin_v,vout_v", [(v, 1.19 + 0.01 * (v - 1.62)) for v in supplies])
        line = records.vin_record({"vdd": 1.8}, path, "test")
        self.assertIn("1.1900 V at 1.62 V to 1.1936 V at 1.98 V, 3.6 mV of spread", line)

    def test_pulses_record(self):
        rows = timeline([1e-6, 100e-6, 120e-6], [15e-6, 100e-6, 134e-6], vout_low=[(100e-6, 120e-6)])
        path = self.write("pulses.csv", ",".join(records.TIMELINE), rows)
        line = records.pulses_record({"vdd": 1.8}, path, "test")
        self.assertIn("EN rose 2 times, PGOOD rose 2 times, 0 clock stops, EN to PGOOD 14.0 to 14.0 us", line)
        self.assertIn("VOUT 1.2000 to 1.2000 V while PGOOD was high, 0 samples", line)

    def test_cut_short_or_garbled_records_fail(self):
        rows = timeline([1e-6], [15e-6], end=0.9e-3)
        short = self.write("pulses.csv", ",".join(records.TIMELINE), rows)
        with self.assertRaisesRegex(NoFigure, "before"):
            records.pulses_record({"vdd": 1.8}, short, "test")
        with self.assertRaisesRegex(NoFigure, "not a number"):
            records.load_record({"vdd": 1.8}, os.path.join(CASES, "vout_load_garbled.csv"), "test")
        few = self.write("load.csv", "iload_a,vout_v", [(50e-6, 1.2), (5e-3, 1.195)])
        with self.assertRaisesRegex(NoFigure, "expected 21"):
            records.load_record({"vdd": 1.8}, few, "test")

    def test_missing_parameters_fail(self):
        with self.assertRaises(NoFigure):
            records.parameters(os.path.join(self.where, "none.json"))
        path = os.path.join(self.where, "bad.json")
        with open(path, "w") as f:
            f.write('{"corner": "tt"}')
        with self.assertRaises(NoFigure):
            records.parameters(path)


if __name__ == "__main__":
    unittest.main()
