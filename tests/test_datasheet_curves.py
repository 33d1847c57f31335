#!/usr/bin/env python3
"""doc/curves.py's readers against known inputs; its plots need matplotlib and run in make plot."""
import importlib.util
import os
import shutil
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
CASE = os.path.join(HERE, "cases", "datasheet")
sys.path.insert(0, os.path.join(HERE, "..", "doc"))
spec = importlib.util.spec_from_file_location("curves", os.path.join(HERE, "..", "doc", "curves.py"))
curves = importlib.util.module_from_spec(spec)
spec.loader.exec_module(curves)


class Readers(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def write(self, name, text):
        path = os.path.join(self.folder, name)
        with open(path, "w") as f:
            f.write(text)
        return path

    def assertFails(self, call):
        with self.assertRaises(SystemExit) as stop:
            call()
        self.assertTrue(str(stop.exception.code).startswith("error: "))

    def test_wrdata_of_two_vectors(self):
        path = self.write("curve.txt", " 0.0e+00  1.2e+00  0.0e+00  5.0e-04 \n 1.0e-06  1.1e+00  1.0e-06  5.0e-03 \n")
        self.assertEqual(curves.read_wrdata(path, 2), ([0.0, 1e-6], [[1.2, 1.1], [5e-4, 5e-3]]))

    def test_wrdata_of_one_vector_in_either_order(self):
        for values in ((48.8, 1.2), (1.2, 48.8)):
            path = self.write("curve.txt", f"100 {values[0]}\n1000 {values[1]}\n")
            self.assertEqual(curves.read_wrdata(path, 1), ([100.0, 1000.0], [list(values)]))

    def test_missing_or_garbled_wrdata_fails(self):
        self.assertFails(lambda: curves.read_wrdata(os.path.join(self.folder, "none.txt"), 1))
        for text, count in (("", 1), ("100 48.8\n", 1), ("100 48.8\n1000\n", 1), ("100 48.8\n1000 4o.1\n", 1),
                            ("100 48.8\n1000 4.1\n", 2), ("0 1.2 0 5e-4\n1e-6 1.1 2e-6 5e-3\n", 2)):
            path = self.write("curve.txt", text)
            self.assertFails(lambda: curves.read_wrdata(path, count))

    def test_vout_load_record(self):
        path = self.write("vout_load.csv", "iload_a,vout_v\n0.005,1.1947\n5e-05,1.1984\n")
        self.assertEqual(curves.read_vout_load(path), ([5e-05, 0.005], [1.1984, 1.1947]))

    def test_missing_or_garbled_vout_load_record_fails(self):
        self.assertFails(lambda: curves.read_vout_load(os.path.join(self.folder, "none.csv")))
        for text in ("", "vout_v,iload_a\n5e-05,1.1984\n0.005,1.1947\n", "iload_a,vout_v\n5e-05,1.1984\n",
                     "iload_a,vout_v\n5e-05,1.1984\n0.005\n", "iload_a,vout_v\n5e-05,1.1984\n0.005,1,2\n",
                     "iload_a,vout_v\n0,1.1984\n0.005,1.1947\n", "iload_a,vout_v\n5e-05,1.1984\n0.005,x\n"):
            path = self.write("vout_load.csv", text)
            self.assertFails(lambda: curves.read_vout_load(path))

    def test_deck_edit_needs_exactly_one_place(self):
        deck = "save v(vout)\ntran 5n 42u\n"
        self.assertEqual(curves.edit(deck, "line_step", r"^tran 5n 42u$", "\nwrdata curve.txt v(vout)"),
                         "save v(vout)\ntran 5n 42u\nwrdata curve.txt v(vout)\n")
        self.assertFails(lambda: curves.edit(deck, "line_step", r"^tran 5n 65u$", "\nwrdata"))
        self.assertFails(lambda: curves.edit(deck + "tran 5n 42u\n", "line_step", r"^tran 5n 42u$", "\nwrdata"))


class Mismatch(unittest.TestCase):
    def setUp(self):
        self.root = tempfile.mkdtemp()
        shutil.copytree(CASE, self.root, dirs_exist_ok=True)
        self.run = os.path.join(self.root, "last_run")

    def tearDown(self):
        shutil.rmtree(self.root)

    def test_seeds_by_corner(self):
        seeds, row = curves.mismatch_values(self.run, self.root)
        self.assertEqual(seeds, {"ss_hot": [(1, 1.18723), (2, 1.2025)]})
        self.assertEqual((row["min"], row["max"]), (1.164, 1.236))

    def test_a_missing_seed_fails(self):
        path = os.path.join(self.run, "spec", "values.csv")
        with open(path) as f:
            lines = f.read().splitlines()
        with open(path, "w") as f:
            f.write("\n".join(line for line in lines if "sample 2" not in line) + "\n")
        with self.assertRaises(SystemExit):
            curves.mismatch_values(self.run, self.root)


if __name__ == "__main__":
    unittest.main()
