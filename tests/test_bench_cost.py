"""Short tests of the core-minutes a bench (scripts/bench_cost.py)."""
import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stdout

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import bench_cost  # noqa: E402


def make_run(root, stage, bench, run, start, end):
    folder = os.path.join(root, stage, bench, run)
    os.makedirs(folder)
    for name, when in (("run.log.cmd", start), ("run.log", end), ("post.log", (start + end) / 2)):
        path = os.path.join(folder, name)
        open(path, "w").close()
        os.utime(path, (when, when))


class BenchCost(unittest.TestCase):
    def test_sums_runs_of_a_bench(self):
        with tempfile.TemporaryDirectory() as root:
            make_run(root, "spec", "tc", "tt", 1000.0, 1030.0)
            make_run(root, "spec", "tc", "slow", 1000.0, 1090.0)
            make_run(root, "spec", "iq", "tt", 1000.0, 1012.0)
            costs = bench_cost.bench_costs(root)
            self.assertEqual(costs[("spec", "tc")], (2, 120.0))
            self.assertEqual(costs[("spec", "iq")], (1, 12.0))

    def test_stages_kept_apart(self):
        with tempfile.TemporaryDirectory() as root:
            make_run(root, "spec", "trim", "tt", 0.0, 60.0)
            make_run(root, "faults", "trim", "tt", 0.0, 6.0)
            costs = bench_cost.bench_costs(root)
            self.assertEqual(costs[("spec", "trim")], (1, 60.0))
            self.assertEqual(costs[("faults", "trim")], (1, 6.0))

    def test_empty_or_missing_folder_fails(self):
        with tempfile.TemporaryDirectory() as root:
            with redirect_stdout(io.StringIO()):
                self.assertEqual(bench_cost.main(["bench_cost.py", root]), 1)
                self.assertEqual(bench_cost.main(["bench_cost.py", os.path.join(root, "none")]), 2)


if __name__ == "__main__":
    unittest.main()
