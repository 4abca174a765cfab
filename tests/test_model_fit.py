"""Model bench: fits, parameter files and failing inputs"""
import math
import os
import shutil
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model  # noqa: E402
import post  # noqa: E402

KNOWN = {
    "vref0_v": 0.9625, "line_v_per_v": -4.0e-5, "tc1_v_per_c": 1.6e-4, "tc2_v_per_c2": 1.2e-6,
    "line_tc_v_per_v_c": -3.0e-7, "t_delay_us": 6.0, "tau_core_us": 45.0, "t_release_us": 60.0,
    "tau_byp_us": 0.5, "tau_filt_us": 170.0, "tau_off_us": 0.4, "iq0_na": 140.0,
    "iq_line_na_per_v": 2.5, "iq_tc_na_per_c": 0.6, "ioff_na": 0.012,
    "trim_frac0": 0.8838, "trim_frac_step": 0.0027027, "vrefb_offset_v": 0.004, "tau_buf_us": 40.0,
    "idd_buf_na": 125.0,
}


def write_table(path, names, rows):
    with open(path, "w") as fh:
        fh.write(" " + "  ".join(names) + "\n")
        for row in rows:
            fh.write(" " + "  ".join("%.12e" % x for x in row) + "\n")


def grid_points(params):
    """Plateau points of the fit grid, as the transistors would give them."""
    points = []
    for vdd, temp in model.FIT_POINTS:
        idd = (params["iq0_na"] + params["iq_line_na_per_v"] * (vdd - 3.3)
               + params["iq_tc_na_per_c"] * (temp - 27)) * 1e-9
        points.append((vdd, temp, model.settled_vref(params, vdd, temp), idd))
    return points


def wake_rows(params, vdd=3.3, step=0.05e-6):
    """A wake run that behaves exactly as the model: EN_CORE rises at 50 us
    with BYP low, falls at T_OFF, and the run ends at T_WAKE_END."""
    final = model.settled_vref(params, vdd, 27.0)
    t_on, t_off = model.EN_RISE + 10e-9, model.T_OFF + 10e-9
    delay, tau_core = params["t_delay_us"] * 1e-6, params["tau_core_us"] * 1e-6
    tau_byp, tau_filt = params["tau_byp_us"] * 1e-6, params["tau_filt_us"] * 1e-6
    tau_off = params["tau_off_us"] * 1e-6
    rows, vref, vraw, t, last = [], 0.0, 0.0, 0.0, 0.0
    while t <= model.T_WAKE_END + 1e-12:
        pulling = False
        if t_on <= t < t_off:
            vraw = model.first_order(t - t_on, final, delay, tau_core)
            pulling = t - t_on < params["t_release_us"] * 1e-6
            vref = vraw + (vref - vraw) * math.exp(-(t - last) / (tau_byp if pulling else tau_filt))
            idd = params["iq0_na"] * 1e-9
        else:
            vraw *= math.exp(-(t - last) / tau_off)
            vref *= math.exp(-(t - last) / tau_off)
            idd = params["ioff_na"] * 1e-9
        en = 1.2 if t_on <= t < t_off else 0.0
        rows.append((t, vref, vraw, vdd if pulling else 0.0, en, vdd, idd, 3.4e-9))
        last = t
        fine = t_on - 1e-6 < t < t_on + 400e-6 or t_off - 1e-6 < t < t_off + 20e-6
        t += step if fine else 1e-6
    return rows


WAKE_NAMES = ["time", "vref", "vref_raw", "sua", "en_core", "vdd", "idd", "icopy"]


class StaticFit(unittest.TestCase):
    def test_recovers_known_terms(self):
        print("model fit: settled VREF and supply current from a synthetic grid")
        params, worst = model.fit_static(grid_points(KNOWN))
        self.assertLess(worst, 1e-9)
        for name in ("vref0_v", "line_v_per_v", "tc1_v_per_c", "tc2_v_per_c2", "line_tc_v_per_v_c",
                     "iq0_na", "iq_line_na_per_v", "iq_tc_na_per_c"):
            self.assertAlmostEqual(params[name], KNOWN[name], delta=abs(KNOWN[name]) * 1e-6, msg=name)

    def test_sign_of_each_term(self):
        flipped = dict(KNOWN, tc1_v_per_c=-KNOWN["tc1_v_per_c"], line_v_per_v=-KNOWN["line_v_per_v"])
        params, _ = model.fit_static(grid_points(flipped))
        self.assertLess(params["tc1_v_per_c"], 0)
        self.assertGreater(params["line_v_per_v"], 0)

    def test_one_temperature_cannot_fix_the_terms(self):
        points = [p for p in grid_points(KNOWN) if p[1] == 27.0]
        with self.assertRaises(model.FitError):
            model.fit_static(points)

    def test_misfit_fails(self):
        points = grid_points(KNOWN)
        vdd, temp, vref, idd = points[4]
        points[4] = (vdd, temp, vref + 5e-3, idd)
        with self.assertRaises(model.FitError):
            model.fit_static(points)


class WakeFit(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def fit(self, params):
        path = os.path.join(self.folder, "wake.dat")
        write_table(path, WAKE_NAMES, wake_rows(params))
        return model.fit_wake(post.read_table(path))

    def test_recovers_known_dynamics(self):
        print("model fit: dynamics from a synthetic wake")
        got = self.fit(KNOWN)
        # the delay is read where VREF_RAW passes 1 % of its level
        self.assertAlmostEqual(got["t_delay_us"], KNOWN["t_delay_us"] + KNOWN["tau_core_us"] * math.log(1 / 0.99),
                               delta=0.05)
        for name, share in (("tau_core_us", 0.03), ("t_release_us", 0.01), ("tau_byp_us", 0.05),
                            ("tau_filt_us", 0.02), ("tau_off_us", 0.05), ("ioff_na", 0.01)):
            self.assertAlmostEqual(got[name], KNOWN[name], delta=KNOWN[name] * share, msg=name)

    def test_slower_filter_and_core_are_seen(self):
        slow = dict(KNOWN, tau_filt_us=2 * KNOWN["tau_filt_us"], tau_core_us=2 * KNOWN["tau_core_us"])
        got = self.fit(slow)
        self.assertAlmostEqual(got["tau_filt_us"], slow["tau_filt_us"], delta=slow["tau_filt_us"] * 0.02)
        self.assertAlmostEqual(got["tau_core_us"], slow["tau_core_us"], delta=slow["tau_core_us"] * 0.03)

    def test_dead_core_fails(self):
        rows = [r[:7] + (0.1e-9,) for r in wake_rows(KNOWN)]
        path = os.path.join(self.folder, "wake.dat")
        write_table(path, WAKE_NAMES, rows)
        with self.assertRaises(post.BenchError):
            model.fit_wake(post.read_table(path))

    def test_no_release_fails(self):
        rows = [r[:3] + (0.0,) + r[4:] for r in wake_rows(KNOWN)]
        path = os.path.join(self.folder, "wake.dat")
        write_table(path, WAKE_NAMES, rows)
        with self.assertRaises(model.FitError):
            model.fit_wake(post.read_table(path))


class BufferFit(unittest.TestCase):
    def points(self, params, vrefs):
        return [(c, vr, model.vrefb_law(params, vr, c), (params["idd_buf_na"] + k) * 1e-9)
                for k, (c, vr) in enumerate(zip(model.FIT_CODES, vrefs))]

    def test_recovers_law_and_offset(self):
        print("model buffer: tap-fraction law and offset from seven codes")
        vrefs = [0.9625, 0.9601, 0.9650, 0.9580, 0.9660, 0.9610, 0.9640]
        got, worst = model.fit_buffer(self.points(KNOWN, vrefs))
        self.assertLess(worst, 1e-9)
        self.assertAlmostEqual(got["trim_frac0"], KNOWN["trim_frac0"], places=7)
        self.assertAlmostEqual(got["trim_frac_step"], KNOWN["trim_frac_step"], places=9)
        self.assertAlmostEqual(got["vrefb_offset_v"], KNOWN["vrefb_offset_v"], places=6)
        # the supply current is the mean of the points': 125 + 3 nA
        self.assertAlmostEqual(got["idd_buf_na"], 128.0, places=6)

    def test_negative_offset_and_order(self):
        params = dict(KNOWN, vrefb_offset_v=-0.007)
        pts = self.points(params, [0.95 + 0.002 * k for k in range(7)])
        for order in (pts, pts[::-1]):
            got, _ = model.fit_buffer(order)
            self.assertAlmostEqual(got["vrefb_offset_v"], -0.007, places=6)

    def test_misfit_fails(self):
        pts = self.points(KNOWN, [0.9625] * 7)
        code, vr, vb, idd = pts[3]
        pts[3] = (code, vr, vb + 0.005, idd)
        with self.assertRaises(model.FitError):
            model.fit_buffer(pts)

    def test_buffer_time_constant(self):
        # VREFB rises toward its law's target with 40 us after EN_BUF at 1 ms
        t = [k * 1e-6 for k in range(2001)]
        target = model.vrefb_law(KNOWN, 0.9625, 31)
        rows = {"time": t, "vref": [0.9625] * len(t), "code": [31.0] * len(t),
                "en_buf": [1.2 if x > 1e-3 else 0.0 for x in t],
                "vrefb": [target * (1 - math.exp(-(x - 1e-3) / 40e-6)) if x > 1e-3 else 0.0 for x in t]}
        self.assertAlmostEqual(model.fit_buffer_wake(rows, KNOWN), 40.0, delta=1.0)


class ParamsFile(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.path = os.path.join(self.folder, "burl_tt.params")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_round_trip(self):
        print("model params: write and read back")
        model.write_params(self.path, KNOWN, ["a note"])
        with open(self.path) as fh:
            self.assertEqual(fh.readline(), "# a note\n")
        got = model.read_params(self.path)
        self.assertEqual(set(got), set(model.PARAMETERS))
        for name in model.PARAMETERS:
            self.assertAlmostEqual(got[name], KNOWN[name], delta=abs(KNOWN[name]) * 1e-8, msg=name)

    def test_missing_value_fails_to_write(self):
        with self.assertRaises(model.FitError):
            model.write_params(self.path, {k: v for k, v in KNOWN.items() if k != "tau_off_us"}, [])
        with self.assertRaises(model.FitError):
            model.write_params(self.path, dict(KNOWN, tau_off_us=float("nan")), [])

    def edited(self, old, new):
        model.write_params(self.path, KNOWN, ["note"])
        with open(self.path) as fh:
            text = fh.read()
        self.assertIn(old, text)
        with open(self.path, "w") as fh:
            fh.write(text.replace(old, new))

    def test_garbled_value_fails(self):
        self.edited("tau_filt_us 170", "tau_filt_us 1x70")
        with self.assertRaises(post.BenchError):
            model.read_params(self.path)

    def test_unknown_name_fails(self):
        self.edited("tau_filt_us", "tau_filter_us")
        with self.assertRaises(post.BenchError):
            model.read_params(self.path)

    def test_repeated_name_fails(self):
        self.edited("tau_filt_us 170", "tau_off_us 170")
        with self.assertRaises(post.BenchError):
            model.read_params(self.path)

    def test_missing_line_fails(self):
        self.edited("ioff_na 0.012\n", "")
        with self.assertRaises(post.BenchError):
            model.read_params(self.path)

    def test_missing_file_fails(self):
        with self.assertRaises(post.BenchError):
            model.read_params(os.path.join(self.folder, "none.params"))


class SimulationOutput(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def point_rows(self, vdd, temp, wobble=0.0):
        rows = []
        for k in range(int(round(model.T_SETTLED / 10e-6)) + 1):
            t = k * 10e-6
            vref = model.settled_vref(KNOWN, vdd, temp) + wobble * math.sin(t * 2e4)
            rows.append((t, vref, vref, 0.0, 1.2, vdd if t > 20e-6 else 0.0, 140e-9, 3.4e-9))
        return rows

    def test_point_is_read(self):
        print("model runs: settled points, missing and garbled tables")
        write_table(os.path.join(self.folder, "vref_2v_70c.dat"), WAKE_NAMES, self.point_rows(2.0, 70.0))
        vdd, temp, vref, idd = model.read_point(self.folder, "vref_2v_70c", 2.0, 70.0)
        self.assertEqual((vdd, temp), (2.0, 70.0))
        self.assertAlmostEqual(vref, model.settled_vref(KNOWN, 2.0, 70.0), delta=1e-9)
        self.assertAlmostEqual(idd, 140e-9, delta=1e-15)

    def test_wrong_supply_fails(self):
        write_table(os.path.join(self.folder, "vref_2v_70c.dat"), WAKE_NAMES, self.point_rows(3.6, 70.0))
        with self.assertRaises(post.BenchError):
            model.read_point(self.folder, "vref_2v_70c", 2.0, 70.0)

    def test_missing_table_fails(self):
        with self.assertRaises(post.BenchError):
            model.read_point(self.folder, "vref_3.3v_0c", 3.3, 0.0)

    def test_garbled_table_fails(self):
        path = os.path.join(self.folder, "vref_3.3v_0c.dat")
        write_table(path, WAKE_NAMES, self.point_rows(3.3, 0.0))
        with open(path) as fh:
            text = fh.read().splitlines()
        text[40] = text[40].replace("e-", "x-", 1)
        with open(path, "w") as fh:
            fh.write("\n".join(text) + "\n")
        with self.assertRaises(post.BenchError):
            model.read_point(self.folder, "vref_3.3v_0c", 3.3, 0.0)

    def test_missing_column_fails(self):
        rows = [r[:6] + r[7:] for r in self.point_rows(3.3, 70.0)]
        write_table(os.path.join(self.folder, "vref_3.3v_70c.dat"), WAKE_NAMES[:6] + WAKE_NAMES[7:], rows)
        with self.assertRaises(post.BenchError):
            model.read_point(self.folder, "vref_3.3v_70c", 3.3, 70.0)

    def test_unsettled_point_fails(self):
        write_table(os.path.join(self.folder, "check.dat"), WAKE_NAMES, self.point_rows(2.7, 45.0, wobble=1e-3))
        with self.assertRaises(post.BenchError):
            model.read_point(self.folder, "check", 2.7, 45.0)

    def test_short_model_log_fails(self):
        log = os.path.join(self.folder, "model_tb.log")
        with open(log, "w") as fh:
            fh.write("point 3.3000 27.000 0.962500000 140.0\nburl_model_tb: done\n")
        points = [(3.3, 27.0), (2.0, 27.0)]
        with self.assertRaises(post.BenchError):
            model.parse_model_log(log, points, 0)
        with self.assertRaises(post.BenchError):
            model.parse_model_log(log, points[:1], 1)
        self.assertEqual(model.parse_model_log(log, points[:1], 0), {(3.3, 27.0): 0.9625})

    def test_garbled_model_log_fails(self):
        log = os.path.join(self.folder, "model_tb.log")
        with open(log, "w") as fh:
            fh.write("point 3.3000 27.000 nonsense 140.0\nburl_model_tb: done\n")
        with self.assertRaises(post.BenchError):
            model.parse_model_log(log, [(3.3, 27.0)], 0)


class Retry(unittest.TestCase):
    """simulate() against a stand-in ngspice that fails as told by its deck's step."""

    STAND_IN = """#!/bin/sh
deck="$2"
if grep -q "^tran $COLLAPSE_AT " "$deck"; then
  echo "doAnalyses: TRAN:  Timestep too small; time = 0.00015"
  echo "tran simulation(s) aborted"
  exit 1
fi
if grep -q "^tran $ERROR_AT " "$deck"; then
  echo "Error: unknown subckt"
  exit 1
fi
echo "Note: Simulation executed from .control section"
"""

    def setUp(self):
        self.folder = tempfile.mkdtemp()
        tools = os.path.join(self.folder, "bin")
        os.mkdir(tools)
        with open(os.path.join(tools, "ngspice"), "w") as fh:
            fh.write(self.STAND_IN)
        os.chmod(os.path.join(tools, "ngspice"), 0o755)
        self.saved = dict(os.environ)
        os.environ["PATH"] = tools + os.pathsep + os.environ["PATH"]

    def tearDown(self):
        os.environ.clear()
        os.environ.update(self.saved)
        shutil.rmtree(self.folder)

    def simulate(self, collapse_at, error_at):
        os.environ["COLLAPSE_AT"], os.environ["ERROR_AT"] = collapse_at, error_at
        run = model.point_run(3.3, 27.0, 0)
        return model.simulate(self.folder, run, "header.spice", "cells.spice")

    def test_collapse_is_run_again_at_the_second_step(self):
        print("model runs: a collapsed timestep is run once more")
        self.assertIsNone(self.simulate(model.STEPS[0], "none"))
        with open(os.path.join(self.folder, "vref_3.3v_27c.sp")) as fh:
            self.assertIn("tran %s " % model.STEPS[1], fh.read())

    def test_collapse_at_both_steps_fails(self):
        self.assertIsNotNone(self.simulate("[0-9.]*u", "none"))

    def test_other_error_is_not_run_again(self):
        self.assertIsNotNone(self.simulate("none", model.STEPS[0]))
        with open(os.path.join(self.folder, "vref_3.3v_27c.sp")) as fh:
            self.assertIn("tran %s " % model.STEPS[0], fh.read())

    def test_clean_run_passes(self):
        self.assertIsNone(self.simulate("none", "none"))


class ModelInIcarus(unittest.TestCase):
    """The model's settled VREF, run in Icarus, against the equation the fit uses."""

    def test_settled_points(self):
        print("model run: Icarus against the settled equation")
        folder = tempfile.mkdtemp()
        try:
            path = os.path.join(folder, "burl_tt.params")
            model.write_params(path, KNOWN, ["test parameters"])
            points = [(3.3, 27.0), (2.0, 0.0), (3.6, 70.0), (2.7, 45.0)]
            cwd = os.getcwd()
            os.chdir(ROOT)
            try:
                got = model.run_model(folder, path, points, 5000.0)
            finally:
                os.chdir(cwd)
            for point in points:
                self.assertAlmostEqual(got[point], model.settled_vref(KNOWN, *point), delta=1e-7, msg=str(point))
        finally:
            shutil.rmtree(folder)


if __name__ == "__main__":
    unittest.main()
