#!/usr/bin/env python3
"""doc/results_table.py against a known sign-off run (tests/cases/results_table)."""
import importlib.util
import json
import os
import shutil
import tempfile
import unittest
from unittest import mock

HERE = os.path.dirname(os.path.abspath(__file__))
CASE = os.path.join(HERE, "cases", "results_table")
spec = importlib.util.spec_from_file_location(
    "results_table", os.path.join(HERE, "..", "doc", "results_table.py"))
results_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results_table)


class ResultsTable(unittest.TestCase):
    def setUp(self):
        self.root = tempfile.mkdtemp()
        shutil.copytree(CASE, self.root, dirs_exist_ok=True)
        self.run = os.path.join(self.root, "last_run")
        with open(os.path.join(CASE, "expected.md")) as f:
            self.expected = f.read().splitlines()

    def tearDown(self):
        shutil.rmtree(self.root)

    def path(self, *parts):
        return os.path.join(self.run, *parts)

    def write(self, text, *parts):
        with open(self.path(*parts), "w") as f:
            f.write(text)

    def edit_report(self, change):
        with open(self.path("report.json")) as f:
            report = json.load(f)
        change(report)
        self.write(json.dumps(report), "report.json")

    def line(self, name):
        return next(line for line in results_table.table(self.run, self.root) if line.startswith(f"| {name} |"))

    def test_known_run_gives_known_table(self):
        self.assertEqual(results_table.table(self.run, self.root), self.expected)

    def test_row_missing_a_run_shows_no_worst_whatever_the_others_printed(self):
        expected = "| pgood_drop | at most 5 |  | us | no figure at ss_hot | - | pending |"
        for tt, ff in (("1.5", "4.9"), ("4.9", "1.5")):
            self.write(f"trip_v = 1.10196\nt_low_us = {tt}\n", "spec", "pgood", "tt", "run.log")
            self.write(f"trip_v = 1.10396\nt_low_us = {ff}\n", "spec", "pgood", "ff_cold", "run.log")
            self.assertEqual(self.line("pgood_drop"), expected)

    def test_worst_is_the_run_table_s_in_either_order(self):
        table = self.path("spec", "table.md")
        with open(table) as f:
            text = f.read()
        for worst, where in (("1.098", "ss_hot"), ("1.104", "ff_cold")):
            self.write(text.replace("| 1.098 | V | ss_hot |", f"| {worst} | V | {where} |"), "spec", "table.md")
            self.assertEqual(self.line("pgood_threshold"),
                             f"| pgood_threshold | at least 1.08, at most 1.128 | {worst} | V | {where} "
                             "| schematic | met |")

    def test_verdicts_come_from_the_report(self):
        def unlist(report):
            del report["checks"]["spec"]["items"][1]["pending"]
            report["checks"]["goals"]["items"][0]["status"] = "fail"
        self.edit_report(unlist)
        self.assertTrue(self.line("pgood_drop").endswith("| FAILED, not listed |"))
        self.assertTrue(self.line("goal spec.pgood_threshold").endswith("| FAILED, not listed |"))

    def test_two_runs_without_figure_are_both_named(self):
        self.write("trip_v = 1.10396\n", "spec", "pgood", "ff_cold", "run.log")
        self.edit_report(lambda r: r["checks"]["spec"]["items"][1].update(
            text="2 of 3 runs gave no value: at ss_hot, no line 't_low_us = number' was printed"))
        self.edit_report(lambda r: r["checks"]["spec"]["notes"].__setitem__(
            0, "stretch row pgood_drop_fast, not measured: 2 of 3 runs gave no value: at ss_hot"))
        self.assertEqual(self.line("pgood_drop"),
                         "| pgood_drop | at most 5 |  | us | no figure at ff_cold, ss_hot | - | pending |")

    def test_stretch_note_that_names_its_netlist(self):
        table = self.path("spec", "table.md")
        with open(table) as f:
            text = f.read()
        self.write(text.replace("| at most 1 |  | us |  |  |  | not measured (stretch) |",
                                "| at most 1 | 1.5 | us | ss_hot | 1.2 | 1.5 | missed on the schematic (stretch) |"),
                   "spec", "table.md")
        self.edit_report(lambda r: r["checks"]["spec"]["notes"].__setitem__(
            0, "stretch row pgood_drop_fast, missed on the schematic: 1.5 us (at most 1) at ss_hot"))
        self.assertEqual(self.line("pgood_drop_fast"),
                         "| pgood_drop_fast | at most 1 | 1.5 | us | ss_hot | schematic | missed (stretch row) |")

    def test_met_row_names_the_crossing_its_open_item_misses(self):
        crossing = {"review:crossing_test": ("pgood_threshold", "ss, 1.98 V, 125 C"),
                    "review:crossing_tap": ("pgood_tap", "ff, 1.62 V, -40 C")}
        met = "| pgood_threshold | at least 1.08, at most 1.128 | 1.098 | V | ss_hot | schematic | "
        with mock.patch.dict(results_table.CROSSINGS, crossing, clear=True):
            # the items not yet open: the verdicts as the report gives them
            self.assertEqual(self.line("pgood_threshold"), met + "met |")
            with open(os.path.join(self.root, "signoff", "pending"), "a") as f:
                f.write("review:crossing_test   ss, 1.98 V, 125 C: missed there\n"
                        "review:crossing_tap    ff, 1.62 V, -40 C: missed there\n")
            self.assertEqual(self.line("pgood_threshold"),
                             met + "met at the three sign-off corners and missed at ss, 1.98 V, 125 C "
                             "(open item crossing_test) |")
            # a row that is not met keeps its verdict
            self.assertTrue(self.line("pgood_tap").endswith("| FAILED, not listed |"))

    def test_crossing_that_cannot_name_its_row_fails(self):
        pending = os.path.join(self.root, "signoff", "pending")
        with open(pending) as f:
            text = f.read()
        crossing = {"review:crossing_test": ("pgood_threshold", "ss, 1.98 V, 125 C")}
        for crossings, line in (
                (crossing, "review:crossing_renamed  ss, 1.98 V, 125 C: an item CROSSINGS does not know\n"),
                (crossing, "review:crossing_test  ff, 1.62 V, -40 C: another crossing than the status names\n"),
                ({"review:crossing_test": ("no_such_row", "ss, 1.98 V, 125 C")},
                 "review:crossing_test  ss, 1.98 V, 125 C: a row the table does not have\n")):
            with open(pending, "w") as f:
                f.write(text + line)
            with mock.patch.dict(results_table.CROSSINGS, crossings, clear=True):
                self.assertFails()

    def test_missing_open_items_fail(self):
        os.remove(os.path.join(self.root, "signoff", "pending"))
        self.assertFails()

    def assertFails(self):
        with self.assertRaises(SystemExit) as stop:
            results_table.table(self.run, self.root)
        self.assertTrue(str(stop.exception.code).startswith("error: "))

    def test_netlist_of_the_logic_model_and_flow_rows(self):
        said = {figure: results_table.netlist_of(self.run, {"figure": figure}, "")
                for figure in ("logic.unknown_outputs", "logic.failures", "model.wakeup_error_pct",
                               "flow.setup_slack_ns")}
        # the reset test runs the RTL alone, the bench the RTL around the model; a bench with no run
        # folder names no netlist
        self.assertEqual(said, {"logic.unknown_outputs": "RTL, Icarus",
                                "logic.failures": "RTL with the model, Icarus",
                                "model.wakeup_error_pct": "-", "flow.setup_slack_ns": "-"})
        for bench in ("model", "flow"):
            os.makedirs(os.path.join(self.run, "spec", bench, "tt"))
        self.assertEqual(results_table.netlist_of(self.run, {"figure": "model.wakeup_error_pct"}, ""),
                         "model against the schematic")
        self.assertEqual(results_table.netlist_of(self.run, {"figure": "flow.setup_slack_ns"}, ""),
                         "routed on sky130_fd_sc_hd")

    def test_missing_report_fails(self):
        os.remove(self.path("report.json"))
        self.assertFails()

    def test_garbled_report_fails(self):
        for text in ("{", "[]", '{"checks": {}, "figures": {}}', '{"checks": {"spec": {"items": []}}}'):
            self.write(text, "report.json")
            self.assertFails()

    def test_row_without_verdict_fails(self):
        self.edit_report(lambda r: r["checks"]["spec"]["items"].pop())
        self.assertFails()

    def test_unknown_verdict_fails(self):
        self.edit_report(lambda r: r["checks"]["spec"]["items"][0].update(status="skipped"))
        self.assertFails()

    def test_goal_without_verdict_fails(self):
        self.edit_report(lambda r: r["checks"]["goals"]["items"].pop(0))
        self.assertFails()

    def test_count_of_runs_without_figure_that_disagrees_fails(self):
        self.write("trip_v = 1.10396\n", "spec", "pgood", "ff_cold", "run.log")
        self.assertFails()

    def test_missing_or_garbled_table_fails(self):
        table = self.path("spec", "table.md")
        with open(table) as f:
            text = f.read()
        self.write(text + "| a line | with | too few cells |\n", "spec", "table.md")
        self.assertFails()
        self.write(text.replace("| Row | Limit |", "| Name | Limit |"), "spec", "table.md")
        self.assertFails()
        os.remove(table)
        self.assertFails()

    def test_readme_gets_the_table_between_its_markers(self):
        readme = os.path.join(self.root, "README.md")
        with open(readme, "w") as f:
            f.write(f"# Title\n\n{results_table.BEGIN}\nstale table\n{results_table.END}\n\nAfter.\n")
        results_table.main(root=self.root, run=self.run)
        with open(readme) as f:
            text = f.read()
        self.assertTrue(text.startswith(f"# Title\n\n{results_table.BEGIN}\n\n" + "\n".join(self.expected)))
        self.assertTrue(text.endswith(f"{results_table.END}\n\nAfter.\n"))
        self.assertNotIn("stale table", text)

    def test_readme_without_markers_fails(self):
        with open(os.path.join(self.root, "README.md"), "w") as f:
            f.write("# Title\n")
        with self.assertRaises(SystemExit):
            results_table.main(root=self.root, run=self.run)


if __name__ == "__main__":
    unittest.main()


class ExtractedLeaves(unittest.TestCase):
    """A bench that ran drawn leaves from their extraction is named so, though the verdict says schematic."""
    def test_extracted_leaves_named(self):
        root = tempfile.mkdtemp()
        try:
            shutil.copytree(CASE, root, dirs_exist_ok=True)
            run = os.path.join(root, "last_run")
            with open(os.path.join(run, "spec", "pgood", "ss_hot", "cells.spice"), "w") as f:
                f.write("* The cells of bench pgood\n* ldo_ota, extracted by Magic\n.subckt ldo_ota A\n.ends\n"
                        "* ldo_scnet, extracted by Magic\n")
            line = next(l for l in results_table.table(run, root) if l.startswith("| pgood_threshold |"))
            self.assertIn("| schematic, ldo_ota and ldo_scnet extracted |", line)
        finally:
            shutil.rmtree(root)
