"""Short tests of the benches' measurement code (benches/post.py).

Each measure is fed a signal with a known answer, tight enough to catch a
factor of 2 or a swapped edge or sign; a worst-of picks the worst with the
values in both orders; a missing or garbled input must fail.
"""
import cmath
import io
import math
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stdout

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import post  # noqa: E402

CASES = os.path.join(HERE, "cases")


def write_table(path, names, rows):
    with open(path, "w") as fh:
        fh.write(" " + "  ".join(names) + "\n")
        for row in rows:
            fh.write(" " + "  ".join("%.10e" % x for x in row) + "\n")


class StepsAndRecovery(unittest.TestCase):
    def test_largest_step_after_edges(self):
        # 1.0 V with a 2 mV bump after the second edge and 1 mV after the first
        t = [k * 1e-6 for k in range(1001)]
        v = [1.0 + (0.002 if 600e-6 < x < 650e-6 else 0.0)
             + (0.001 if 300e-6 < x < 320e-6 else 0.0) for x in t]
        self.assertAlmostEqual(post.largest_step_after(t, v, [290e-6, 590e-6], 100e-6), 0.2, places=6)
        self.assertAlmostEqual(post.largest_step_after(t, v, [590e-6, 290e-6], 100e-6), 0.2, places=6)
        self.assertAlmostEqual(post.largest_step_after(t, v, [290e-6], 100e-6), 0.1, places=6)

    def test_recovery_time(self):
        # 1.2 V dips 100 mV at 100 us and recovers as exp(-t/10 us): within
        # 0.1 % (1.2 mV) after 10 us x ln(100/1.2) = 44.2 us
        t = [k * 0.1e-6 for k in range(3001)]
        v = [1.2 - (0.1 * math.exp(-(x - 100e-6) / 10e-6) if x >= 100e-6 else 0.0) for x in t]
        self.assertAlmostEqual(post.recovery_time(t, v, 100e-6, 80e-6, 0.001), 44.2e-6, delta=0.3e-6)
        # one that never comes back within the span reads the span
        v = [1.2 - (0.1 if x >= 100e-6 else 0.0) for x in t]
        self.assertEqual(post.recovery_time(t, v, 100e-6, 80e-6, 0.001), 80e-6)

    def test_settled_level(self):
        t = [k * 1e-5 for k in range(501)]
        self.assertAlmostEqual(post.settled_level(t, [1.2] * 501, "x"), 1.2, places=9)
        with self.assertRaises(post.BenchError):
            post.settled_level(t, [1.2 + 0.01 * x / 5e-3 for x in t], "x")
        with self.assertRaises(post.BenchError):
            post.settled_level(t, [0.0] * 501, "x")


class ReadTable(unittest.TestCase):
    def test_good_file_with_complex_column(self):
        cols = post.read_table(os.path.join(CASES, "table_ac.dat"))
        self.assertEqual(cols["frequency"], [1.0, 10.0])
        self.assertEqual(cols["vref"], [0.1, 0.01])
        self.assertEqual(cols["vref.imag"], [-0.2, -0.02])

    def test_garbled_number_fails(self):
        with self.assertRaises(post.BenchError):
            post.read_table(os.path.join(CASES, "table_garbled.dat"))

    def test_ragged_row_fails(self):
        with self.assertRaises(post.BenchError):
            post.read_table(os.path.join(CASES, "table_ragged.dat"))

    def test_header_only_fails(self):
        with self.assertRaises(post.BenchError):
            post.read_table(os.path.join(CASES, "table_empty.dat"))

    def test_missing_file_fails(self):
        with self.assertRaises(post.BenchError):
            post.read_table(os.path.join(CASES, "no_such_table.dat"))

    def test_nan_fails(self):
        with self.assertRaises(post.BenchError):
            post.read_table(os.path.join(CASES, "table_nan.dat"))

    def test_missing_column_fails(self):
        cols = post.read_table(os.path.join(CASES, "table_ac.dat"))
        with self.assertRaises(post.BenchError):
            post.column(cols, "vdd")


class Waveforms(unittest.TestCase):
    def setUp(self):
        self.t = [k * 1e-3 for k in range(1001)]      # 0 .. 1 s

    def test_mean_of_a_ramp(self):
        # v = 2 t: mean over [0.5, 1] is 1.5 (not 0.75, not 3)
        v = [2 * x for x in self.t]
        self.assertAlmostEqual(post.mean_window(self.t, v, 0.5, 1.0), 1.5, places=9)

    def test_mean_is_time_weighted(self):
        # unequal steps: a value held long must weigh more than one held short
        t = [0.0, 0.9, 1.0]
        v = [1.0, 1.0, 3.0]
        self.assertAlmostEqual(post.mean_window(t, v, 0.0, 1.0), (0.9 + 0.2) / 1.0, places=9)

    def test_window_outside_run_fails(self):
        with self.assertRaises(post.BenchError):
            post.mean_window(self.t, self.t, 0.5, 1.5)

    def test_span(self):
        v = [math.sin(2 * math.pi * 5 * x) for x in self.t]
        self.assertAlmostEqual(post.span_window(self.t, v, 0.0, 1.0), 2.0, places=3)

    def test_crossings_direction(self):
        # a 10 Hz square-ish sine starting at 0 going up: rising at 0.1, 0.2..
        v = [math.sin(2 * math.pi * 10 * x) for x in self.t]
        rise = post.crossings(self.t, v, 0.5, rising=True)
        fall = post.crossings(self.t, v, 0.5, rising=False)
        self.assertAlmostEqual(rise[0], math.asin(0.5) / (2 * math.pi * 10), places=4)
        self.assertAlmostEqual(fall[0], (math.pi - math.asin(0.5)) / (2 * math.pi * 10), places=4)
        self.assertEqual(len(rise), 10)

    def test_settle_time_of_an_exponential(self):
        tau = 0.05
        v = [1 - math.exp(-x / tau) for x in self.t]
        ts = post.settle_time(self.t, v, 1.0, 0.01, 0.0)
        self.assertAlmostEqual(ts, tau * math.log(100), delta=2e-3)

    def test_settle_time_measured_from_after(self):
        tau = 0.05
        v = [1 - math.exp(-x / tau) for x in self.t]
        # already settled after 0.5 s: the settle time is 'after' itself
        self.assertEqual(post.settle_time(self.t, v, 1.0, 0.01, 0.5), 0.5)

    def test_never_settles_fails(self):
        v = [x for x in self.t]          # still rising at the end
        with self.assertRaises(post.BenchError):
            post.settle_time(self.t, v, 0.5, 0.01, 0.0)

    def test_ring_ratio_of_a_damped_sine(self):
        # two-pole recovery with damping 0.42: the swing past the final
        # level is exp(-pi z / sqrt(1 - z^2)) = 23.3 % of the peak
        z, w = 0.42, 2 * math.pi * 10
        wd = w * math.sqrt(1 - z * z)
        v = [2.0 + math.exp(-z * w * x) * math.sin(wd * x) for x in self.t]
        peak, ring = post.ring_ratio(self.t, v, 0.0, 2.0)
        self.assertGreater(peak, 0)
        self.assertAlmostEqual(ring, 23.3, delta=1.5)

    def test_ring_ratio_either_sign(self):
        # a negative bump of 1.0 and a swing back of 0.3 over: 30 %, and the
        # same bump upward with 0.1 back gives 10 %, not 30
        t = [0.0, 1.0, 2.0, 3.0, 4.0]
        self.assertAlmostEqual(post.ring_ratio(t, [0.0, -1.0, 0.3, 0.0, 0.0], 0.0, 0.0)[1], 30.0)
        self.assertAlmostEqual(post.ring_ratio(t, [0.0, 1.0, -0.1, 0.0, 0.0], 0.0, 0.0)[1], 10.0)
        # no swing past the final level reads 0, and nothing moved fails
        self.assertEqual(post.ring_ratio(t, [0.0, 1.0, 0.5, 0.0, 0.0], 0.0, 0.0)[1], 0.0)
        with self.assertRaises(post.BenchError):
            post.ring_ratio(t, [0.0] * 5, 0.0, 0.0)

    def test_settled_rejects_creep(self):
        # 1.0 V creeping 0.1 % over the last 0.5 ms of a 5 ms run
        t = [k * 1e-5 for k in range(501)]
        v = [1.0 + 0.01 * x / 5e-3 for x in t]
        with self.assertRaises(post.BenchError):
            post.settled(t, v)
        # 0.04 % over the window is within the 0.05 % bound
        v = [1.0 + 0.004 * x / 5e-3 for x in t]
        self.assertAlmostEqual(post.settled(t, v), 1.0038, places=4)

    def test_settled_accepts_flat(self):
        t = [k * 1e-5 for k in range(501)]
        v = [1.0 + 1e-6 * math.sin(k) for k in range(501)]
        self.assertAlmostEqual(post.settled(t, v), 1.0, places=5)

    def test_settled_rejects_dead_output(self):
        t = [k * 1e-5 for k in range(501)]
        with self.assertRaises(post.BenchError):
            post.settled(t, [0.0] * 501)


class Firings(unittest.TestCase):
    def test_counts_rises_relative_to_a_ramping_supply(self):
        vdd = [0.0, 0.5, 1.0, 2.0, 3.0, 3.3, 3.3, 3.3, 3.3, 3.3]
        # high from the start of the ramp (one firing), low, high again (two)
        sua = [0.0, 0.5, 1.0, 2.0, 3.0, 0.0, 0.0, 3.3, 0.0, 0.0]
        self.assertEqual(post.count_firings(sua, vdd), 2)

    def test_never_high_is_zero(self):
        vdd = [0.0, 1.0, 2.0, 3.3, 3.3]
        self.assertEqual(post.count_firings([0.0] * 5, vdd), 0)

    def test_late_single_firing(self):
        vdd = [0.0, 1.0, 2.0, 3.3, 3.3, 3.3]
        sua = [0.0, 0.0, 0.0, 3.3, 3.3, 0.0]
        self.assertEqual(post.count_firings(sua, vdd), 1)

    def test_no_supply_fails(self):
        with self.assertRaises(post.BenchError):
            post.count_firings([0.0, 0.0], [0.0, 0.5])


class Alive(unittest.TestCase):
    def test_live(self):
        post.check_alive(1.0, 3.4e-9)

    def test_dead_voltage(self):
        for v in (0.0, 0.84, 1.16):
            with self.assertRaises(post.BenchError):
                post.check_alive(v, 3.4e-9)

    def test_dead_current(self):
        for i in (0.0, 1.4e-9, 9.1e-9):
            with self.assertRaises(post.BenchError):
                post.check_alive(1.0, i)


class Figures(unittest.TestCase):
    def test_box_tc(self):
        # 1.000 V to 1.007 V over 0..70 C: 7 mV / (1.0035 V x 70 C) = 99.65 ppm/C
        temps = [0, 35, 70]
        self.assertAlmostEqual(post.box_tc_ppm(temps, [1.0, 1.007, 1.004]),
                               0.007 / (1.0036666 * 70) * 1e6, places=2)
        # the same values in the other order give the same box
        self.assertAlmostEqual(post.box_tc_ppm(temps[::-1], [1.004, 1.007, 1.0]),
                               post.box_tc_ppm(temps, [1.0, 1.007, 1.004]), places=9)

    def test_box_tc_needs_a_span(self):
        with self.assertRaises(post.BenchError):
            post.box_tc_ppm([27, 27], [1.0, 1.0])

    def test_worst_rejection_both_orders(self):
        f = [1.0, 1e3, 1e5]
        re = [0.001, 0.05, 0.01]      # 60, 26, 40 dB
        im = [0.0, 0.0, 0.0]
        self.assertAlmostEqual(post.worst_rejection_db(f, re, im, 0, 1e5), 26.0206, places=3)
        self.assertAlmostEqual(post.worst_rejection_db(f[::-1], re[::-1], im, 0, 1e5),
                               26.0206, places=3)

    def test_worst_rejection_uses_magnitude(self):
        # 0.03 + 0.04j has magnitude 0.05: 26 dB, not 30.5 (real part alone)
        self.assertAlmostEqual(post.worst_rejection_db([10.0], [0.03], [0.04], 0, 1e5),
                               26.0206, places=3)

    def test_worst_rejection_outside_range_ignored(self):
        self.assertAlmostEqual(post.worst_rejection_db([1.0, 1e6], [0.001, 0.5], [0, 0], 0, 1e5),
                               60.0, places=6)

    def test_tian_unilateral_loop(self):
        # driver A behind Zs into load Zl: T = A Zl / (Zs + Zl), here 10/3
        a, zs, zl = 10.0, 2.0, 1.0
        v1 = 1 / (1 + a + zs / zl)
        i1 = -v1 / zl
        v2 = zs * zl / (zs + (a + 1) * zl)
        i2 = (a + 1) * v2 / zs
        self.assertAlmostEqual(post.tian_loop_gain(v1, i1, v2, i2), a * zl / (zs + zl), places=9)
        # swapped injections must not give the same answer
        self.assertNotAlmostEqual(post.tian_loop_gain(v2, i2, v1, i1), a * zl / (zs + zl), places=3)

    def test_phase_margin_two_poles(self):
        # T = A / ((1 + s/p1)(1 + s/p2)), A = 1000, p1 = 10 Hz, p2 = 10 kHz
        a, p1, p2 = 1000.0, 10.0, 1e4
        freq = [10 ** (k / 50) for k in range(0, 301)]       # 1 Hz .. 1 MHz
        loop = [a / ((1 + 1j * f / p1) * (1 + 1j * f / p2)) for f in freq]
        pm, ugf = post.phase_margin(freq, loop)
        # exact: |T| = 1 where f solves the quartic; find it by bisection
        lo, hi = 1.0, 1e6
        for _ in range(200):
            mid = math.sqrt(lo * hi)
            if abs(a / ((1 + 1j * mid / p1) * (1 + 1j * mid / p2))) > 1:
                lo = mid
            else:
                hi = mid
        exact = 180 + math.degrees(cmath.phase(a / ((1 + 1j * lo / p1) * (1 + 1j * lo / p2))))
        self.assertAlmostEqual(pm, exact, delta=0.3)
        self.assertAlmostEqual(ugf / lo, 1.0, delta=0.01)
        self.assertLess(pm, 60)           # about 52 deg: a loop past 90 deg of lag
        self.assertGreater(pm, 45)

    def test_phase_margin_positive_feedback_fails(self):
        freq = [1.0, 10.0, 100.0]
        with self.assertRaises(post.BenchError):
            post.phase_margin(freq, [-100.0, -10.0, -0.1])

    def test_phase_margin_low_gain_fails(self):
        with self.assertRaises(post.BenchError):
            post.phase_margin([1.0, 10.0], [0.5, 0.1])


class Benches(unittest.TestCase):
    """Whole benches on synthetic runs: a dead core prints no figure."""

    def run_bench(self, name, folder):
        out = io.StringIO()
        with redirect_stdout(out):
            rc = post.main(["post.py", name, folder])
        return rc, out.getvalue()

    def settled_table(self, folder, tag="op", rows=1, time=False, **change):
        """A settled_op table of a released macro at 3.3 V, the enable and
        bypass shifters at their rails (EN high, BYP low), code 0."""
        row = {"ck_vdd": 3.3, "ck_vddl": 1.2, "ck_sua": 0.0, "ck_suab": 3.3, "ck_x": 0.01,
               "ck_y": 3.3, "vref_raw": 0.96, "icopy": 3.4e-9,
               "ls_en": 3.3, "ls_en_al": 0.0, "ls_byp": -3.3, "ls_byp_al": 1.2,
               "ls_buf": -3.3, "ls_buf_al": 1.2}
        for bit in range(6):
            row["ls_t%d" % bit], row["ls_t%d_al" % bit] = -3.3, 1.2
        names = (["time"] if time else []) + list(row)
        table = []
        for k in range(rows):
            values = dict(row, **(change if k == rows - 1 else {}))
            table.append(([k * 1e-6] if time else []) + [values[n] for n in row])
        write_table(os.path.join(folder, "settled_op_%s.dat" % tag), names, table)
        with open(os.path.join(folder, "run.log"), "w") as fh:
            fh.write("Note: Simulation executed from .control section\n")

    def test_settled_accepts_a_released_macro(self):
        with tempfile.TemporaryDirectory() as d:
            self.settled_table(d)
            rc, out = self.run_bench("settled", d)
            self.assertEqual(rc, 0, out)

    def test_settled_rejects_the_transient_fallback(self):
        with tempfile.TemporaryDirectory() as d:
            self.settled_table(d)
            with open(os.path.join(d, "run.log"), "a") as fh:
                fh.write("Note: Transient op started\n")
            rc, out = self.run_bench("settled", d)
            self.assertEqual(rc, 1)
            self.assertIn("transient fallback", out)

    def test_settled_rejects_a_pulling_start_up(self):
        with tempfile.TemporaryDirectory() as d:
            self.settled_table(d, ck_sua=1.26, ck_suab=0.0)
            rc, out = self.run_bench("settled", d)
            self.assertEqual(rc, 1)
            self.assertIn("still pulls", out)

    def test_settled_rejects_a_dead_core(self):
        with tempfile.TemporaryDirectory() as d:
            self.settled_table(d, vref_raw=0.09, icopy=1e-11)
            rc, out = self.run_bench("settled", d)
            self.assertEqual(rc, 1)
            self.assertIn("core dead", out)

    def test_settled_rejects_a_shifter_against_its_input(self):
        # the inverse AL says the input is high, but Y sits low: either way round
        for swing, inverse in ((-3.3, 0.0), (3.3, 1.2), (0.2, 0.0), (-3.3, 0.6)):
            with tempfile.TemporaryDirectory() as d:
                self.settled_table(d, ls_t3=swing, ls_t3_al=inverse)
                rc, out = self.run_bench("settled", d)
                self.assertEqual(rc, 1, (swing, inverse))
                self.assertIn("level shifter t3", out)

    def test_settled_judges_every_point_of_a_sweep(self):
        with tempfile.TemporaryDirectory() as d:
            self.settled_table(d, rows=5, ck_x=1.5)
            rc, out = self.run_bench("settled", d)
            self.assertEqual(rc, 1)
            self.assertIn("row 5", out)

    def test_settled_judges_a_transient_at_its_start_only(self):
        with tempfile.TemporaryDirectory() as d:
            self.settled_table(d, rows=5, time=True, ls_buf=3.3, ls_buf_al=0.6)
            rc, out = self.run_bench("settled", d)
            self.assertEqual(rc, 0, out)
            self.settled_table(d, tag="late", rows=1, time=True, ck_sua=3.3, ck_suab=0.0)
            rc, out = self.run_bench("settled", d)
            self.assertEqual(rc, 1)

    def test_settled_needs_a_table(self):
        with tempfile.TemporaryDirectory() as d:
            with open(os.path.join(d, "run.log"), "w") as fh:
                fh.write("done\n")
            rc, out = self.run_bench("settled", d)
            self.assertEqual(rc, 1)
            self.assertIn("no settled_op", out)

    def ramp_table(self, folder, vref, sua_high=True):
        t = [k * 1e-5 for k in range(501)]            # 5 ms, ramp ends at 1 ms
        rows = []
        for x in t:
            vdd = min(x / 1e-3, 1.0) * 3.3
            rows.append((x, vref(x), vref(x), 3.4e-9 if vref(x) > 0.5 else 0.0,
                         vdd if (sua_high and x < 1.2e-3) else 0.0, vdd, 1e-3))
        write_table(os.path.join(folder, "ramp.dat"),
                    ["time", "vref", "vref_raw", "icopy", "sua", "vdd", "t_ramp_end"], rows)

    def test_ramp_start_time(self):
        # VREF rises as 1 - exp(-(t - 1 ms)/0.2 ms) after the ramp: within 1 %
        # at 0.2 ms x ln 100 = 0.92 ms after the ramp, counted from VDD
        # passing 2.0 V at 2.0/3.3 ms: 0.92 + 0.394 = 1.315 ms
        with tempfile.TemporaryDirectory() as d:
            self.ramp_table(d, lambda x: 0.0 if x < 1e-3 else 1.0 - math.exp(-(x - 1e-3) / 2e-4))
            rc, out = self.run_bench("ramp_fast", d)
            self.assertEqual(rc, 0, out)
            figs = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
            self.assertAlmostEqual(float(figs["t_start_ms"]), 1.315, delta=0.015)
            self.assertEqual(figs["startup_fires"], "1")

    def test_ramp_settled_before_ramp_end_is_not_zero(self):
        # VREF already settled when the ramp ends (review R10): the time still
        # counts from VDD passing 2.0 V (0.606 ms) to VREF within 1 % (0.8 ms)
        with tempfile.TemporaryDirectory() as d:
            self.ramp_table(d, lambda x: 0.0 if x < 0.8e-3 else 1.0)
            rc, out = self.run_bench("ramp_fast", d)
            self.assertEqual(rc, 0, out)
            figs = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
            self.assertAlmostEqual(float(figs["t_start_ms"]), 0.194, delta=0.011)

    def test_ramp_settled_below_the_lowest_supply(self):
        # VREF settles at 0.5 ms, while VDD passes 1.65 V: the start-up time
        # from 2.0 V reads 0, and the supply level says how early it was
        with tempfile.TemporaryDirectory() as d:
            self.ramp_table(d, lambda x: 0.0 if x < 0.5e-3 else 1.0)
            rc, out = self.run_bench("ramp_fast", d)
            self.assertEqual(rc, 0, out)
            figs = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
            self.assertAlmostEqual(float(figs["t_start_ms"]), 0.0, delta=0.011)
            self.assertAlmostEqual(float(figs["vdd_settled_v"]), 1.65, delta=0.034)

    def test_supply_when_settled(self):
        # VREF enters its band at 2 s and stays: VDD (= t) reads 2.0 there,
        # not the 3.0 of the last point or the 0 of the first
        t = [0.0, 1.0, 2.0, 3.0]
        v = [0.0, 0.5, 1.0, 1.0]
        self.assertEqual(post.supply_when_settled(t, v, t, 1.0, 0.01), 2.0)
        with self.assertRaises(post.BenchError):
            post.supply_when_settled(t, [0.0, 1.0, 1.0, 0.5], t, 1.0, 0.01)

    def test_supply_valid_time(self):
        t = [0.0, 1.0, 2.0, 3.0]
        self.assertEqual(post.supply_valid_time(t, [0.0, 1.5, 2.5, 3.3]), 2.0)
        self.assertEqual(post.supply_valid_time(t, [0.0, 1.0, 1.9995, 2.0]), 2.0)
        with self.assertRaises(post.BenchError):
            post.supply_valid_time(t, [0.0, 1.0, 1.5, 1.9])

    def test_ramp_never_started_fails_the_row(self):
        with tempfile.TemporaryDirectory() as d:
            self.ramp_table(d, lambda x: 0.0)
            rc, out = self.run_bench("ramp_fast", d)
            self.assertEqual(rc, 0, out)
            self.assertIn("t_start_ms = 4.39", out)        # the run's 4.39 ms after VDD passed 2.0 V
            self.assertNotIn("vref_v", out)
            self.assertNotIn("startup_fires", out)

    def test_ramp_garbled_table_gives_nothing(self):
        with tempfile.TemporaryDirectory() as d:
            with open(os.path.join(d, "ramp.dat"), "w") as fh:
                fh.write(" time vref\n 0.0 x\n")
            rc, out = self.run_bench("ramp_fast", d)
            self.assertEqual(rc, 1)
            self.assertNotIn("t_start_ms", out)

    def test_unknown_bench(self):
        rc, _ = self.run_bench("nokit", CASES)
        self.assertEqual(rc, 2)


if __name__ == "__main__":
    unittest.main()
