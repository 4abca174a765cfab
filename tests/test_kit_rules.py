# Known-answer tests of scripts/kit_rules.py

import glob
import json
import os
import re
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases")
SCRIPT = os.path.join(ROOT, "scripts", "kit_rules.py")
MAKE_CASES = os.path.join(HERE, "make_rule_cases.py")
KLAYOUT_PYTHON = os.environ.get("PYTHON_EXE") or sys.executable

sys.path.insert(0, HERE)
import make_rule_cases  # noqa: E402

FIGURE = re.compile(r"^(\w+) = (-?\d+)$")
NAMES = ["checked_shapes"] + make_rule_cases.RULES


def run_script(*args):
    result = subprocess.run([KLAYOUT_PYTHON, SCRIPT] + list(args), capture_output=True, text=True, timeout=300)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = int(match.group(2))
    return result, figures


def build_gds(case_path, gds_path):
    subprocess.run([KLAYOUT_PYTHON, MAKE_CASES, "--gds", case_path, gds_path], check=True, timeout=120)


class KnownAnswers(unittest.TestCase):
    def setUp(self):
        self.work = tempfile.TemporaryDirectory()
        self.addCleanup(self.work.cleanup)

    def gds_of(self, case_path):
        gds_path = os.path.join(self.work.name, os.path.basename(case_path).replace(".json", ".gds"))
        build_gds(case_path, gds_path)
        return gds_path

    def test_cases(self):
        paths = sorted(glob.glob(os.path.join(CASES, "rules_*.json")))
        self.assertGreater(len(paths), 30, "the rule cases are missing; run tests/make_rule_cases.py")
        for path in paths:
            name = os.path.basename(path)[:-5]
            with open(path) as handle:
                content = json.load(handle)
            with self.subTest(case=name):
                result, figures = run_script(self.gds_of(path), content["top"])

                # expect a failure and no figure
                if content["expect"] == "error":
                    print("  %s: exit %d, %d figures" % (name, result.returncode, len(figures)), flush=True)
                    self.assertNotEqual(result.returncode, 0)
                    self.assertEqual(figures, {})
                    continue

                # compare every count, in the order printed
                counts = " ".join("%d" % figures.get(rule, -1) for rule in make_rule_cases.RULES)
                print("  %s: %s" % (name, counts), flush=True)
                self.assertEqual(result.returncode, 0, result.stderr)
                self.assertEqual(list(figures), NAMES)
                self.assertGreater(figures["checked_shapes"], 0)
                for rule, expected in content["expect"].items():
                    self.assertEqual(figures[rule], expected, "%s in %s" % (rule, name))

    def test_top_cell_by_default(self):
        gds_path = self.gds_of(os.path.join(CASES, "rules_m1_space_021.json"))
        result, figures = run_script(gds_path)
        print("  no top cell named: exit %d" % result.returncode, flush=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(figures["m1_wide_space_violations"], 1)

    def test_shape_count(self):
        gds_path = self.gds_of(os.path.join(CASES, "rules_lu_b_hierarchy.json"))
        result, figures = run_script(gds_path, "rules_case")
        print("  flattened shapes: %s" % figures.get("checked_shapes"), flush=True)
        self.assertEqual(figures["checked_shapes"], 4)


class BadInputs(unittest.TestCase):
    def assert_refused(self, what, *args):
        result, figures = run_script(*args)
        print("  %s: exit %d, %s" % (what, result.returncode, result.stderr.strip()), flush=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(figures, {})

    def test_missing_gds(self):
        self.assert_refused("missing GDS", os.path.join(CASES, "rules_no_such_layout.gds"))

    def test_garbled_gds(self):
        # write a text file under a GDS name, which no layout reader accepts
        with tempfile.TemporaryDirectory() as work:
            garbled = os.path.join(work, "garbled.gds")
            with open(garbled, "w") as target:
                target.write("A text file under a GDS name.\n")
            self.assert_refused("garbled GDS", garbled)

    def test_truncated_gds(self):
        with tempfile.TemporaryDirectory() as work:
            whole = os.path.join(work, "whole.gds")
            build_gds(os.path.join(CASES, "rules_m1_space_021.json"), whole)
            cut = os.path.join(work, "cut.gds")
            with open(whole, "rb") as source, open(cut, "wb") as target:
                target.write(source.read()[:100])
            self.assert_refused("truncated GDS", cut)

    def test_missing_top_cell(self):
        with tempfile.TemporaryDirectory() as work:
            gds_path = os.path.join(work, "case.gds")
            build_gds(os.path.join(CASES, "rules_m1_space_021.json"), gds_path)
            self.assert_refused("missing top cell", gds_path, "burl_core")


class Generator(unittest.TestCase):
    def test_cases_are_current(self):
        texts = make_rule_cases.case_texts()
        on_disk = sorted(os.path.basename(p) for p in glob.glob(os.path.join(CASES, "rules_*")))
        print("  %d generated files, %d on disk" % (len(texts), len(on_disk)), flush=True)
        self.assertEqual(on_disk, sorted(texts), "run tests/make_rule_cases.py")
        for name, text in texts.items():
            with open(os.path.join(CASES, name)) as handle:
                self.assertEqual(handle.read(), text, "%s is stale; run tests/make_rule_cases.py" % name)


if __name__ == "__main__":
    unittest.main()
