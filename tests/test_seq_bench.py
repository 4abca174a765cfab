# Sequencer bench output parsing
import importlib.util
import unittest
from pathlib import Path

RUNNER = Path(__file__).resolve().parent.parent / "tb" / "run_seq.py"
spec = importlib.util.spec_from_file_location("run_seq", RUNNER)
run_seq = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_seq)

GOOD = """burl_seq_tb: wake at 3.3 V and 27 C
FAIL at 1724.244 us, clock edge 57: byp fell at sequence edge 49, not 48
burl_seq_tb: 2543 clock edges, 43 enables, 26 READY
failures = 3
tb/burl_seq_tb.sv:272: $finish called at 77590942065 (1ps)
"""


class ParseFigure(unittest.TestCase):
    def test_good_output(self):
        self.assertEqual(run_seq.parse_figure(GOOD, "failures"), 3)
        self.assertEqual(run_seq.judge("burl_seq_tb", 0, GOOD, "failures"), 3)

    def test_zero(self):
        self.assertEqual(run_seq.parse_figure("unknown_outputs = 0\n", "unknown_outputs"), 0)

    def test_missing_line(self):
        text = GOOD.replace("failures = 3\n", "")
        with self.assertRaisesRegex(run_seq.BenchError, "no failures line"):
            run_seq.parse_figure(text, "failures")

    def test_other_figure_only(self):
        with self.assertRaises(run_seq.BenchError):
            run_seq.parse_figure("unknown_outputs = 0\n", "failures")

    def test_garbled(self):
        for line in ("failures = three", "failures = 1.5", "failures = -1", "failures = 2 3",
                     "failures =", "failures 0", "failures = 0x"):
            with self.subTest(line=line), self.assertRaisesRegex(run_seq.BenchError, "failures"):
                run_seq.parse_figure(line + "\n", "failures")

    def test_printed_twice(self):
        with self.assertRaisesRegex(run_seq.BenchError, "2 times"):
            run_seq.parse_figure("failures = 0\nfailures = 0\n", "failures")


class Judge(unittest.TestCase):
    def test_fatal(self):
        text = "FATAL: model/burl_model.sv:41: burl_model: cannot open x.params\nfailures = 0\n"
        with self.assertRaisesRegex(run_seq.BenchError, "stopped"):
            run_seq.judge("burl_seq_tb", 0, text, "failures")

    def test_exit_code(self):
        with self.assertRaisesRegex(run_seq.BenchError, "code 1"):
            run_seq.judge("burl_seq_tb", 1, GOOD, "failures")


if __name__ == "__main__":
    unittest.main()
