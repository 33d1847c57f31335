#!/usr/bin/env python3
"""The stability bench's reading of its breaks on transfer functions with margins known by hand
(tests/cases/stability_fold). Each case deck writes t_vfb, t_cs, t_cc and t_tg as functions of s on the
bench's own frequency grid and runs the bench's reading lines, repeated in reading.ctl."""
import os
import re
import subprocess
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases", "stability_fold")
BENCH = os.path.join(HERE, "..", "benches", "stability.sp")
NGSPICE = os.environ.get("NGSPICE", "ngspice")

FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
ERROR = re.compile(r"^\s*Error\b.*$", re.M)


class NoFigure(Exception):
    pass


def run(name):
    """Figures that the case deck printed, and its ngspice errors."""
    result = subprocess.run([NGSPICE, "-b", name + ".sp"], cwd=CASES, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True, timeout=120)
    figures = {}
    for key, value in FIGURE.findall(result.stdout):
        try:
            figures[key] = float(value)
        except ValueError:
            pass
    errors = ERROR.findall(result.stdout)
    if result.returncode != 0:
        errors.append(f"ngspice exit {result.returncode}")
    return figures, errors


def margin(name):
    """The bench's figure pm_deg for a case, as the sign-off would take it: none from a run with an error."""
    figures, errors = run(name)
    if errors:
        raise NoFigure(f"{name}: {errors[0].strip()}")
    if "pm_deg" not in figures:
        raise NoFigure(f"{name}: no pm_deg printed")
    return figures["pm_deg"], figures


def control_lines(text):
    """Lines of a .control section, without comments and blank lines."""
    body = text.split(".control", 1)[1].split(".endc", 1)[0]
    return [line.strip() for line in body.splitlines() if line.strip() and not line.strip().startswith("*")]


class SameLines(unittest.TestCase):
    def test_reading_is_the_benchs(self):
        with open(os.path.join(CASES, "reading.ctl")) as f:
            reading = control_lines(f.read())
        with open(BENCH) as f:
            bench = control_lines(f.read())
        self.assertGreater(len(reading), 40)
        position = 0
        for line in reading:
            self.assertIn(line, bench[position:], f"reading.ctl line not in the stability bench, in order: {line}")
            position = bench.index(line, position) + 1


class KnownMargins(unittest.TestCase):
    # margins within 0.2 degrees and crossovers within 0.5% of the hand figures

    def assertMargin(self, figures, name, degrees, crossover_khz):
        self.assertAlmostEqual(figures[f"pm_{name}_deg"], degrees, delta=0.2)
        self.assertAlmostEqual(figures[f"fc_{name}_khz"] / crossover_khz, 1.0, delta=0.005)

    def test_two_pole(self):
        # 1000 / ((1 + s/w1)(1 + s/w2)), 1 kHz and 1 MHz: |T| = 1 at 786.3 kHz, where the phase is
        # -atan(786.3) - atan(0.7863) = -89.93 - 38.17 = -128.10 degrees
        pm, figures = margin("two_pole")
        self.assertMargin(figures, "vfb", 51.90, 786.3)
        # 100 / (1 + s/w), 10 kHz: 1 MHz, -atan(100) = -89.43 degrees
        self.assertMargin(figures, "cs", 90.57, 999.95)
        self.assertAlmostEqual(pm, 51.90, delta=0.2)

    def test_high_pass_breaks_below_0_db_close_no_loop(self):
        _, figures = margin("two_pole")
        self.assertAlmostEqual(figures["cc_peak_db"], -6.02, delta=0.01)
        self.assertAlmostEqual(figures["tg_peak_db"], -6.02, delta=0.01)
        for key in ("pm_cc_deg", "pm_tg_deg", "fc_cc_khz", "fc_tg_khz"):
            self.assertNotIn(key, figures)

    def test_worst_is_the_cs_gate(self):
        # the two breaks of test_two_pole swapped: the worst is taken from either
        pm, figures = margin("cs_worst")
        self.assertMargin(figures, "cs", 51.90, 786.3)
        self.assertMargin(figures, "vfb", 90.57, 999.95)
        self.assertAlmostEqual(pm, 51.90, delta=0.2)

    def test_phase_above_180_is_folded(self):
        # (s/w1) / ((1 - s/(5 w0) + s^2/w0^2)(1 + s/wp)), 1, 5 and 50 MHz: 27.9 dB at 5 MHz, |T| = 1 at
        # 23.64 MHz, where the phase is 90 + (180 - 2.54) - 25.30 = 242.16 degrees, that is -117.84
        pm, figures = margin("high_pass")
        self.assertAlmostEqual(figures["tg_peak_db"], 27.91, delta=0.05)
        self.assertMargin(figures, "tg", 62.16, 23640)
        self.assertMargin(figures, "vfb", 90.57, 999.95)
        self.assertAlmostEqual(pm, 62.16, delta=0.2)

    def test_phase_between_0_and_180_reads_its_distance_from_180(self):
        # 5 (s/w1) / ((1 - s/(5 w0) + s^2/w0^2)(1 + s/wp)^2), 1, 5 and 20 MHz: |T| = 1 at 33.53 MHz, where
        # the phase is +149.88 degrees, 30.12 degrees from the critical point (180 + phase would read 330)
        pm, figures = margin("positive_phase")
        self.assertAlmostEqual(figures["tg_peak_db"], 41.41, delta=0.05)
        self.assertMargin(figures, "tg", 30.12, 33531)
        self.assertAlmostEqual(pm, 30.12, delta=0.2)

    def test_phase_below_minus_180_stays_negative(self):
        # 1000 / ((1 + s/w1)(1 + s/w2)^2), 1 kHz and 100 kHz: |T| = 1 at 200 kHz, where the phase is
        # -atan(200) - 2 atan(2) = -89.71 - 126.87 = -216.58 degrees
        pm, figures = margin("negative_margin")
        self.assertMargin(figures, "vfb", -36.58, 200.0)
        # 3 (s/w1) / ((1 + s/w1)(1 + s/w2)^2), 100 kHz and 1 MHz: |T| = 1 at 1411.6 kHz, where the phase
        # is 90 - atan(14.116) - 2 atan(1.4116) = 90 - 85.95 - 109.37 = -105.32 degrees
        self.assertMargin(figures, "cc", 74.68, 1411.6)
        self.assertAlmostEqual(pm, -36.58, delta=0.2)

    def test_no_crossover_gives_no_figure(self):
        figures, _ = run("no_crossover")
        self.assertNotIn("pm_deg", figures)
        with self.assertRaises(NoFigure):
            margin("no_crossover")

    def test_garbled_break_fails(self):
        figures, errors = run("garbled")
        self.assertNotIn("pm_deg", figures)
        self.assertTrue(errors)
        with self.assertRaises(NoFigure):
            margin("garbled")

    def test_missing_case_fails(self):
        with self.assertRaises(NoFigure):
            margin("no_such_case")


if __name__ == "__main__":
    unittest.main()
