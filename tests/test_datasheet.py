#!/usr/bin/env python3
"""doc/datasheet.py against a known sign-off run (tests/cases/datasheet)."""
import importlib.util
import os
import shutil
import struct
import subprocess
import sys
import tempfile
import unittest
from unittest import mock
import zlib

HERE = os.path.dirname(os.path.abspath(__file__))
CASE = os.path.join(HERE, "cases", "datasheet")
sys.path.insert(0, os.path.join(HERE, "..", "doc"))
spec = importlib.util.spec_from_file_location("datasheet", os.path.join(HERE, "..", "doc", "datasheet.py"))
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)


def png(description=None):
    """A 1 x 1 PNG, with a Description text chunk if one is given."""
    def chunk(kind, body):
        return struct.pack(">I", len(body)) + kind + body + struct.pack(">I", zlib.crc32(kind + body))
    text = chunk(b"tEXt", b"Description\0" + description.encode("latin-1")) if description else b""
    return (b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", struct.pack(">IIBBBBB", 1, 1, 8, 0, 0, 0, 0)) + text
            + chunk(b"IDAT", zlib.compress(b"\0\0")) + chunk(b"IEND", b""))


class Case(unittest.TestCase):
    def setUp(self):
        self.root = tempfile.mkdtemp()
        shutil.copytree(CASE, self.root, dirs_exist_ok=True)
        self.run = os.path.join(self.root, "last_run")
        os.makedirs(os.path.join(self.root, "doc"))
        for name, _, maker in datasheet.CURVES:
            if name != "vout_load.png":
                self.write(png(None if maker else f"made for the test: {name}"), "doc", name, mode="wb")
        git = ["git", "-C", self.root, "-c", "user.name=test", "-c", "user.email=test@example.invalid"]
        for command in (["init", "-q"], ["add", "benches", "signoff"], ["commit", "-q", "-m", "case"]):
            subprocess.run(git + command, check=True, capture_output=True)

    def tearDown(self):
        shutil.rmtree(self.root)

    def write(self, content, *parts, mode="w"):
        with open(os.path.join(self.root, *parts), mode) as f:
            f.write(content)

    def read(self, *parts):
        with open(os.path.join(self.root, *parts)) as f:
            return f.read()

    def table(self):
        specs, _, corners = datasheet.results_table.configuration(self.root)
        pending = datasheet.read_pending(self.root, specs)
        return datasheet.characteristics(self.run, self.root, specs, corners, pending)

    def lines(self, name):
        return self.table()[name]

    def cells(self, name, index=0):
        return [c.strip() for c in self.lines(name)[index].strip("|").split(" | ")]

    def assertFails(self, call=None):
        with self.assertRaises(SystemExit) as stop:
            (call or self.table)()
        self.assertTrue(str(stop.exception.code).startswith("error: "))


class Characteristics(Case):
    def test_known_run_gives_known_table(self):
        expected = self.read("expected.md").splitlines()
        table = self.table()
        self.assertEqual([line for lines in table.values() for line in lines], expected)

    def test_min_typ_max_over_the_corners_in_either_order(self):
        values = self.read("last_run", "spec", "values.csv")
        for low, high in (("1.09796", "1.10396"), ("1.10396", "1.09796")):
            self.write(values.replace("ss_hot,1.09796", f"ss_hot,{low}").replace("ff_cold,1.10396", f"ff_cold,{high}"),
                       "last_run", "spec", "values.csv")
            self.assertEqual(self.cells("pgood_threshold")[3:6], ["1.098", "1.102", "1.104"])

    def test_typical_is_the_tt_figure_even_when_it_is_not_the_middle(self):
        values = self.read("last_run", "spec", "values.csv")
        self.write(values.replace("pgood_threshold,tt,1.10196", "pgood_threshold,tt,1.12"),
                   "last_run", "spec", "values.csv")
        self.assertEqual(self.cells("pgood_threshold")[3:6], ["1.098", "1.12", "1.12"])

    def test_a_line_for_each_load(self):
        self.assertEqual([c[2:6] for c in (self.cells("vout", 0), self.cells("vout", 1))],
                         [["50 uA, every corner", "1.1984", "1.1984", "1.1987"],
                          ["5 mA, every corner", "1.1934", "1.1947", "1.1953"]])

    def test_a_row_with_seeds_takes_its_typical_from_the_tt_run_of_another_row(self):
        self.assertEqual(self.cells("vout_mismatch")[2:6],
                         ["5 mA, ss_hot, 2 mismatch seeds", "1.1872", "1.1947", "1.2025"])

    def test_runs_without_figure_are_named_and_the_others_shown(self):
        self.assertEqual(self.cells("pgood_drop")[2:6],
                         ["every corner; no figure at ss_hot", "4.2001", "4.4905", "4.4905"])
        self.assertEqual(self.cells("pgood_drop")[9],
                         "pending: 4.2 to 4.5 us, no figure at ss_hot")

    def test_a_row_with_no_bench_says_no_figure_with_its_reason(self):
        self.assertEqual(self.cells("model_wakeup")[3:],
                         ["-", "no figure", "-", "%", "at most 15", "-",
                          "pending: the model is not built yet", "not run"])

    def test_met_row_without_a_figure_at_one_load_fails(self):
        values = self.read("last_run", "spec", "values.csv").splitlines()
        self.write("\n".join(line for line in values if "iload=5e-05" not in line) + "\n",
                   "last_run", "spec", "values.csv")
        self.assertFails()

    def test_missing_report_fails(self):
        os.remove(os.path.join(self.run, "report.json"))
        self.assertFails()

    def test_missing_or_garbled_values_fail(self):
        path = ("last_run", "spec", "values.csv")
        values = self.read(*path)
        for garbled in (values.replace("row,where,value", "row,place,value"),
                        values.replace("1.10396", "1.1o396"),
                        values.replace("ss_hot iload=0.005 sample 1", "ss_hot load 0.005 sample 1"),
                        values.replace("ff_cold,1.10396", "fast,1.10396"),
                        values + "no_such_row,tt,1.0,V,schematic\n",
                        values + "vout,tt iload=0.005\n"):
            self.write(garbled, *path)
            self.assertFails()
        os.remove(os.path.join(self.root, *path))
        self.assertFails()

    def test_figure_printed_twice_fails(self):
        self.write("trip_v = 1.10396\nt_low_us = 4.20011\nt_low_us = 4.3\n",
                   "last_run", "spec", "pgood", "ff_cold", "run.log")
        self.assertFails()


class Pending(Case):
    def test_best_figure_is_what_comes_before_the_cause(self):
        self.assertEqual(datasheet.best_figure("stretch row, 51.1 uA at ff_cold against 5: the pass device leaks"),
                         "51.1 uA at ff_cold against 5")
        self.assertEqual(datasheet.best_figure("the model is not built yet"), "the model is not built yet")

    def test_stretch_row_carries_its_best_figure(self):
        self.assertEqual(self.cells("powerdown_current")[9], "missed (stretch row): 51.1 uA at ff_cold against 5")

    def test_met_row_names_the_crossing_its_open_item_misses(self):
        crossing = {"review:crossing_test": ("pgood_threshold", "ss, 1.98 V, 125 C")}
        with mock.patch.dict(datasheet.results_table.CROSSINGS, crossing, clear=True):
            self.assertEqual(self.cells("pgood_threshold")[9], "met")
            self.write(self.read("signoff", "pending") + "review:crossing_test  ss, 1.98 V, 125 C: missed there\n",
                       "signoff", "pending")
            self.assertEqual(self.cells("pgood_threshold")[9],
                             "met at the three sign-off corners and missed at ss, 1.98 V, 125 C "
                             "(open item crossing_test)")

    def test_phase_margin_names_the_crossing_x1_while_it_is_open(self):
        self.write(self.read("signoff", "pending") + "review:crossing_X1_ss_1v98  ss, 1.98 V, -40 C: 40.3 degrees\n",
                   "signoff", "pending")
        self.assertEqual([self.cells("phase_margin", i)[9] for i in (0, 1)],
                         ["met at the three sign-off corners and missed at ss, 1.98 V, -40 C "
                          "(open item crossing_X1_ss_1v98)"] * 2)

    def test_garbled_pending_fails(self):
        pending = self.read("signoff", "pending")
        for garbled in (pending + "ldo:spec:vout_reason_missing\n",
                        pending + "ldo:spec:no_such_row  a reason\n",
                        pending + "stretch:vout  a binding row listed as a stretch row\n"):
            self.write(garbled, "signoff", "pending")
            self.assertFails()
        os.remove(os.path.join(self.root, "signoff", "pending"))
        self.assertFails()


class Document(Case):
    def test_run_line_names_the_commit_of_the_sources_and_the_ci_time(self):
        os.utime(os.path.join(self.run, "report.json"), (1798217700, 1798217700))
        head = subprocess.run(["git", "-C", self.root, "rev-parse", "--short", "HEAD"],
                              capture_output=True, text=True, check=True).stdout.strip()
        self.assertEqual(datasheet.run_line(self.root, self.run, os.path.join(self.root, "ci.log")),
                         f"the sign-off run of 2026-12-25 16:55 UTC on the cells, benches, model, logic and flow of commit {head}, "
                         "made by `.ci/run`, which calls `make test`, in 20 min 38 s of CI time")

    def test_ci_log_without_time_fails(self):
        self.write("make test\n", "ci.log")
        self.assertFails(lambda: datasheet.run_line(self.root, self.run, os.path.join(self.root, "ci.log")))

    def test_document_without_a_run_fails(self):
        os.remove(os.path.join(self.run, "report.json"))
        self.assertFails(lambda: datasheet.main(root=self.root, run=self.run))

    def test_a_later_change_of_the_model_is_the_commit_named(self):
        git = ["git", "-C", self.root, "-c", "user.name=test", "-c", "user.email=test@example.invalid"]
        before = subprocess.run(git + ["rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                                check=True).stdout.strip()
        os.makedirs(os.path.join(self.root, "model"))
        self.write("module ldo_model; endmodule\n", "model", "ldo_model.sv")
        self.assertIn(f"of commit {before},", datasheet.run_line(self.root, self.run, None))
        for command in (["add", "model"], ["commit", "-q", "-m", "model"]):
            subprocess.run(git + command, check=True, capture_output=True)
        after = subprocess.run(git + ["rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                               check=True).stdout.strip()
        self.assertNotEqual(before, after)
        self.assertIn(f"of commit {after},", datasheet.run_line(self.root, self.run, None))
        self.write("module ldo_model; real v; endmodule\n", "model", "ldo_model.sv")
        self.assertFails(lambda: datasheet.run_line(self.root, self.run, None))

    def test_sources_changed_since_the_run_fail(self):
        self.write("* pgood: changed\n", "benches", "pgood.sp")
        self.assertFails(lambda: datasheet.run_line(self.root, self.run, None))

    def test_document_holds_every_part(self):
        datasheet.main(root=self.root, run=self.run, ci_log=os.path.join(self.root, "ci.log"))
        text = self.read("doc", "datasheet.md")
        words = " ".join(text.split())
        for heading in ("## Description", "## Pins", "## Conditions of use", "## Electrical characteristics",
                        "### Rows of the specification", "### The project's own rows", "## Typical curves",
                        "## What is not covered"):
            self.assertIn("\n" + heading + "\n", text)
        self.assertIn("Do not edit it by hand.", words)
        self.assertIn("made for the test: load_step.png.", words)
        self.assertIn("No curve yet: the real-number model's record", words)
        self.assertIn("| review item tail_triode | the tail is in triode at ss_hot: no row judges it |", text)
        specification = text.split("### Rows of the specification")[1].split("### The project's own rows")[0]
        self.assertIn("| pgood_threshold |", specification)
        self.assertNotIn("| vout_mismatch |", specification)

    def test_curve_that_does_not_say_what_made_it_fails(self):
        self.write(png(), "doc", "wakeup.png", mode="wb")
        self.assertFails(lambda: datasheet.curves(self.root, self.run, []))

    def test_missing_curve_fails(self):
        os.remove(os.path.join(self.root, "doc", "psrr.png"))
        self.assertFails(lambda: datasheet.curves(self.root, self.run, []))

    def test_model_curve_may_wait_only_while_the_model_is_open(self):
        self.assertIn("No curve yet: the real-number model's record (`make model-records`) is not built yet "
                      "(open item `model`).", datasheet.curves(self.root, self.run, [("model", "not built")]))
        self.assertFails(lambda: datasheet.curves(self.root, self.run, []))

    def test_loop_gain_caption_names_the_corner_with_the_least_margin(self):
        self.assertIn("drawn at ss_hot, the corner with the least phase margin (51.851 deg at 50 uA in the run above)",
                      datasheet.bode_caption(self.root, self.run))

    def test_description_is_read_back(self):
        self.write(png("made by a test"), "doc", "wakeup.png", mode="wb")
        self.assertEqual(datasheet.png_description(os.path.join(self.root, "doc", "wakeup.png")), "made by a test")


if __name__ == "__main__":
    unittest.main()
