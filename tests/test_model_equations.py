#!/usr/bin/env python3
"""The model (model/ldo_model.sv) in Icarus against the answers of its own equations."""
import math
import os
import shutil
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, os.path.join(ROOT, "model"))
import measure  # noqa: E402
import param_run  # noqa: E402

COLUMNS = ("time_s", "vout_v", "pgood", "en", "clock_running")

# a loop far faster than a clock period, no DC drop: VOUT is the staircase itself
FAST = {"CROSSOVER_LIGHT": 10e6, "CROSSOVER_MID": 10e6, "CROSSOVER_HEAVY": 10e6, "ROUT_LIGHT": 0.0,
        "ROUT_MID": 0.0, "ROUT_HEAVY": 0.0, "LINE_SLOPE": 0.0, "BIAS_START": 1e-6}
FIRST_TRANSFER = 7.005e-6   # the falling CLK edge after loop_en (6.5 us), seen at the next step


class ModelRuns(unittest.TestCase):
    def setUp(self):
        self.where = tempfile.mkdtemp()
        param_run.ROOT = ROOT

    def tearDown(self):
        shutil.rmtree(self.where)

    def run_model(self, changes, record="wakeup", vin=1.8, iload=5e-3):
        out = os.path.join(self.where, "run.csv")
        param_run.run_model(changes, "test", self.where, record, out, vin, iload)
        self.time, self.vout, self.pgood, self.en, _ = measure.table(out, COLUMNS, ",")

    def vout_at(self, t):
        return measure.value_at(self.time, self.vout, t)

    def test_staircase(self):
        for ratio in (2 / 3, 1 / 3):
            with self.subTest(ratio=ratio):
                self.run_model(dict(FAST, STAIR_RATIO=ratio, STAIR_RATIO_VOUT_HELD=ratio))
                for k in range(1, 5):
                    self.assertAlmostEqual(self.vout_at((6.995 + k) * 1e-6), 1.2 * (1 - ratio ** k), delta=1e-3)

    def test_lag_moves_the_target_on(self):
        # second transfer: target 0.4 + 2/3 (0.4 - 1.2) plus 0.9 - 2/3 of VOUT's lag behind 0.4
        omega = 2 * math.pi * 100e3
        slow = {"CROSSOVER_LIGHT": 100e3, "CROSSOVER_MID": 100e3, "CROSSOVER_HEAVY": 100e3, "ROUT_LIGHT": 0.0,
                "ROUT_MID": 0.0, "ROUT_HEAVY": 0.0, "LINE_SLOPE": 0.0, "STAIR_RATIO": 2 / 3, "STAIR_RATIO_VOUT_HELD": 0.9}
        self.run_model(slow)
        at_second = 0.4 * (1 - math.exp(-omega * 1e-6))
        target = 1.2 + (2 / 3) * (0.4 - 1.2) + (0.9 - 2 / 3) * (0.4 - at_second)
        expected = target + (at_second - target) * math.exp(-omega * 0.99e-6)
        self.assertAlmostEqual(self.vout_at(FIRST_TRANSFER + 1.99e-6), expected, delta=3e-3)

    def test_first_order_at_the_crossover(self):
        self.run_model(dict(FAST, STAIR_RATIO=0.0, STAIR_RATIO_VOUT_HELD=0.0, CROSSOVER_LIGHT=100e3, CROSSOVER_MID=100e3,
                            CROSSOVER_HEAVY=100e3))
        # within 6 mV: the 10 ns step's timing and forward Euler
        tau = 1 / (2 * math.pi * 100e3)
        self.assertAlmostEqual(self.vout_at(FIRST_TRANSFER + tau), 1.2 * (1 - math.exp(-1)), delta=6e-3)

    def test_dc_drop_and_line(self):
        self.run_model(dict(FAST, ROUT_LIGHT=100.0, ROUT_MID=10.0, ROUT_HEAVY=10.0))
        self.assertAlmostEqual(self.vout[-1], 1.2 - 10.0 * 5e-3, delta=1e-4)
        self.run_model(dict(FAST, ROUT_LIGHT=100.0, ROUT_MID=10.0, ROUT_HEAVY=10.0), iload=50e-6)
        self.assertAlmostEqual(self.vout[-1], 1.2 - 100.0 * 50e-6, delta=1e-4)
        self.run_model(dict(FAST, LINE_SLOPE=0.1), vin=1.98)
        self.assertAlmostEqual(self.vout[-1], 1.2 + 0.1 * (1.98 - 1.8), delta=1e-4)

    def test_dc_drop_between_measured_loads(self):
        # 5 mV at each measured load: 5 mV between them too, where rout x load interpolated gave 9.2 mV
        equal = dict(FAST, ROUT_LIGHT=100.0, ROUT_MID=10.0, ROUT_HEAVY=1.0)
        for load in (0.2e-3, 2e-3):
            self.run_model(equal, iload=load)
            self.assertAlmostEqual(self.vout[-1], 1.2 - 5e-3, delta=1e-4)

    def test_current_limit(self):
        # 10 uA to spare on 100 pF: 0.1 V/us from the first transfer
        limits = {"PASS_LIMIT_LOW": 5.01e-3, "PASS_LIMIT_MID": 5.01e-3, "PASS_LIMIT_HIGH": 5.01e-3}
        self.run_model(dict(FAST, **limits))
        self.assertAlmostEqual(self.vout_at(9e-6), (9e-6 - FIRST_TRANSFER) * 0.1e6, delta=2e-3)

    def test_dropout(self):
        resistances = {"PASS_ON_LOW": 20.0, "PASS_ON_MID": 20.0, "PASS_ON_HIGH": 20.0}
        self.run_model(dict(FAST, **resistances), vin=1.25)
        self.assertAlmostEqual(self.vout[-1], 1.25 - 20.0 * 5e-3, delta=1e-4)

    def test_pgood_trips_on_the_right_side(self):
        # trip at VREF / 0.5 = 1.2 V: an end point 20 mV below never raises PGOOD, 20 mV above does
        for gain_error, rises in ((1.18 / 1.2, False), (1.22 / 1.2, True)):
            with self.subTest(gain_error=gain_error):
                self.run_model(dict(FAST, TAP_RATIO=0.5, GAIN_ERROR=gain_error))
                self.assertEqual(self.pgood[-1] == 1, rises)

    def test_en_pulses_and_overload(self):
        self.run_model({}, record="pulses")
        # EN falls at 100 us: PGOOD low at once, VOUT discharged by the load
        self.assertEqual(measure.value_at(self.time, self.pgood, 100.01e-6), 0)
        self.assertEqual(self.vout_at(100.2e-6), 0)
        # woken again after the 0.3 us pulse at 300 us
        self.assertEqual(measure.value_at(self.time, self.pgood, 330e-6), 1)
        # 200 mA against the 16.8 mA limit from 600 us: PGOOD low on the fourth low decision, 3 to 4.5 us
        # after VOUT falls through the trip point (with one 0.1 us sample of slack)
        trip = 0.6 / (0.6 / 1.104)
        below = measure.crossings(self.time, self.vout, trip, rising=False)
        low = measure.crossings(self.time, self.pgood, 0.5, rising=False)
        below = [t for t in below if 599.5e-6 <= t < 620e-6][0]
        low = [t for t in low if below <= t < 620e-6][0]
        self.assertGreater(low - below, 3e-6)
        self.assertLessEqual(low - below, 4.6e-6)


class Simulations(unittest.TestCase):
    def setUp(self):
        self.where = {"dir": tempfile.mkdtemp(), "header": "header.spice", "netlist": "cells.spice"}
        param_run.ROOT = ROOT

    def tearDown(self):
        shutil.rmtree(self.where["dir"])
        param_run.NGSPICE = "ngspice"

    def test_failures_in_a_log(self):
        for line in ("Error: no such vector vout", "doAnalyses: TRAN:  Timestep too small; time = 1e-05",
                     "tran simulation(s) aborted"):
            with self.subTest(line=line):
                self.assertTrue(param_run.FAILURE.search("Circuit: * deck\n" + line + "\nDone\n"))
        self.assertIsNone(param_run.FAILURE.search("Circuit: * deck\nNo. of Data Rows : 1\nop_vout = 1.19\n"))

    def test_failed_simulator_fails(self):
        param_run.NGSPICE = "false"
        with self.assertRaisesRegex(param_run.NoFigure, "exit 1"):
            param_run.simulate("bias", self.where, ["bias.txt"])

    def test_data_from_an_earlier_run_is_removed(self):
        stale = os.path.join(self.where["dir"], "bias.txt")
        with open(stale, "w") as f:
            f.write(" time bias_en sink source\n 0 0 0 0\n 1e-5 1.8 1e-6 1e-6\n")
        param_run.NGSPICE = "true"
        param_run.simulate("bias", self.where, ["bias.txt"])
        self.assertFalse(os.path.exists(stale))


if __name__ == "__main__":
    unittest.main()
