"""Model bench: fits, sweeps, parameter files and failing inputs"""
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


def iq(params, vdd, temp):
    return (params["iq0_na"] + params["iq_line_na_per_v"] * (vdd - 3.3) + params["iq_tc_na_per_c"] * (temp - 27)) * 1e-9


def sweep_rows(params, item, ibuf=None):
    """Rows of one sweep of the settled deck as the transistors would give
    them: the settled laws along the sweep's path, in the table's columns.
    The buffer draws ibuf, by default idd_buf_na."""
    ibuf = params["idd_buf_na"] * 1e-9 if ibuf is None else ibuf
    (v0, t0), t_end = item["start"], item["end"][1]
    rows = []
    for k in range(item["points"]):
        temp = t0 + (t_end - t0) * k / max(1, item["points"] - 1)
        vdd = model.zigzag_supply(v0, t0, temp) if item["zig"] else v0 + item["slope"] * (temp - t0)
        vref = model.settled_vref(params, vdd, temp)
        vrefb = model.vrefb_law(params, vref, item["code"])
        rows.append((vdd, temp, vref, vrefb, vref, iq(params, vdd, temp) + ibuf, ibuf))
    return rows


def fold_tables(params, vdd=3.3, temp=27.0):
    run = model.settled_run(vdd, temp)
    return [sweep_rows(params, item) for item in run["sweeps"] if item["zig"]]


def static_points(params, vdd=3.3, temp=27.0):
    rows = model.unique_points(fold_tables(params, vdd, temp))
    return [r[:3] for r in rows], [(r[0], r[1], r[5] - r[6]) for r in rows]


def wake_rows(params, vdd=3.3, full=True, tau_load=600e-6, tau_vf=100e-6):
    """A wake run that behaves as the model, with the buffer's input filter
    on VREF: VF follows VREF with tau_vf and draws on it with tau_load.
    EN_CORE rises at 50 us with BYP low, and in the full wake falls at
    T_OFF, the run ending at T_WAKE_END; the short wake ends at T_BUF."""
    final = model.settled_vref(params, vdd, 27.0)
    t_on, t_off = model.EN_RISE + 10e-9, model.T_OFF + 10e-9
    t_end = model.T_WAKE_END if full else model.T_BUF
    delay, tau_core = params["t_delay_us"] * 1e-6, params["tau_core_us"] * 1e-6
    tau_byp, tau_filt = params["tau_byp_us"] * 1e-6, params["tau_filt_us"] * 1e-6
    tau_off = params["tau_off_us"] * 1e-6
    step = 0.05e-6
    rows, vref, vraw, vf, t, k = [], 0.0, 0.0, 0.0, 0.0, 0
    while t < t_end + step / 2:
        enabled = t_on <= t < t_off
        pulling = enabled and t - t_on < params["t_release_us"] * 1e-6
        fine = t_on - 1e-6 < t < t_on + 400e-6 or t_off - 1e-6 < t < t_off + 20e-6
        if k % (1 if fine else 20) == 0 or t + step > t_end + step / 2:
            rows.append((t, vref, vraw, vdd if pulling else 0.0, 1.2 if enabled else 0.0, vdd,
                         (params["iq0_na"] if enabled else params["ioff_na"]) * 1e-9, 3.4e-9, vf))
        if enabled:
            vraw = model.first_order(t + step - t_on, final, delay, tau_core)
            if pulling:
                vref = vraw + (vref - vraw) * math.exp(-step / tau_byp)
            else:
                vref += step * ((vraw - vref) / tau_filt - (vref - vf) / tau_load)
        else:
            vraw *= math.exp(-step / tau_off)
            vref *= math.exp(-step / tau_off)
        vf += step * (vref - vf) / tau_vf
        t, k = (k + 1) * step, k + 1
    return rows


WAKE_NAMES = ["time", "vref", "vref_raw", "sua", "en_core", "vdd", "idd", "icopy", "vf"]


class Sweeps(unittest.TestCase):
    def test_folded_supply(self):
        print("model sweeps: the folded supply and its B source")
        # from 3.3 V at 27 C: up to 3.6 V at 30 C, down to 2.0 V at 46 C and at 14 C
        for t, v in ((27.0, 3.3), (30.0, 3.6), (46.0, 2.0), (62.0, 3.6), (70.0, 2.8), (14.0, 2.0), (0.0, 3.4)):
            self.assertAlmostEqual(model.zigzag_supply(3.3, 27.0, t), v, places=9, msg=str(t))
        self.assertAlmostEqual(model.zigzag_supply(2.0, 0.0, 16.0), 3.6, places=9)
        self.assertAlmostEqual(model.zigzag_supply(3.6, 70.0, 54.0), 2.0, places=9)
        for corner in ((3.3, 27.0), (2.0, 0.0), (3.6, 70.0)):
            text = model.fold_expression(*corner)
            for t in [k * 0.7 for k in range(101)]:
                value = eval(text.replace("temper", repr(t)), {"abs": abs, "floor": math.floor})
                self.assertAlmostEqual(value, model.zigzag_supply(corner[0], corner[1], t), places=7)

    def test_runs_of_each_corner(self):
        typical = model.settled_run(3.3, 27.0)["sweeps"]
        self.assertEqual([(i["name"], i["code"], i["points"]) for i in typical],
                         [("fold0", 0, 19), ("fold1", 31, 12), ("code63", 63, 1), ("check", 37, 9)])
        self.assertEqual(typical[0]["analysis"][:13], "dc temp 27 70")
        self.assertAlmostEqual(typical[0]["end"][0], 2.8, places=9)
        self.assertEqual(typical[1]["end"][1], 0.0)
        # the check sweep runs the supply from 3.3 V down to 2.7 V over 18 C
        self.assertAlmostEqual(typical[3]["slope"], -0.6 / 18, places=12)
        self.assertEqual(typical[3]["zig"], 0)
        slow = model.settled_run(2.0, 0.0)["sweeps"]
        self.assertEqual([(i["name"], i["code"], i["points"]) for i in slow],
                         [("fold0", 0, 29), ("code31", 31, 1), ("code63", 63, 1), ("check", 37, 19)])
        fast = model.settled_run(3.6, 70.0)["sweeps"]
        self.assertTrue(fast[0]["analysis"].startswith("dc temp 70 0 -2.4999"))
        self.assertAlmostEqual(fast[-1]["slope"], 0.9 / 25, places=12)

    def test_check_is_held_out(self):
        for corner in ((3.3, 27.0), (2.0, 0.0), (3.6, 70.0)):
            sweeps = model.settled_run(*corner)["sweeps"]
            self.assertEqual(sweeps[-1]["end"], model.CHECK)
            self.assertNotIn(model.CHECK_CODE, [item["code"] for item in sweeps[:-1]])
        with self.assertRaises(model.FitError):
            model.settled_run(*model.CHECK)
        with self.assertRaises(model.FitError):
            model.settled_run(3.3, model.CHECK[1])

    def test_deck_follows_the_code(self):
        print("model sweeps: the deck resets at each new code")
        deck = model.settled_deck(model.settled_run(3.3, 27.0), "header.spice", "cells.spice")
        self.assertIn(".param ns_byp=0 ns_code=0\n", deck)
        self.assertIn("benches/settled.inc", deck)
        block = deck[deck.index("alterparam ns_code=37"):]
        # code 37 is 100101 from T5 down to T0
        for bit, value in enumerate((1, 0, 1, 0, 0, 1)):
            self.assertIn("alterparam b%d=%d\n" % (bit, value), block)
        self.assertLess(block.index("reset"), block.index("dc temp 27 45"))
        self.assertEqual(deck.count("reset\n"), 3)
        self.assertEqual(deck.count("wrdata"), 4)
        self.assertEqual(deck.count("alter vzig dc = 1\n"), 2)
        self.assertIn("\nop\n", deck)
        for name in model.BUFFER_SUPPLY:
            self.assertIn("abs(@n.xdut.xbuf.%s.nsg13_hv_pmos[ids])" % name, deck)
        self.assertNotIn("tran", deck)

    def test_wake_decks(self):
        full = model.wake_deck(model.wake_run(3.3, 27.0), "header.spice", "cells.spice")
        short = model.wake_deck(model.wake_run(3.3, 27.0, full=False), "header.spice", "cells.spice")
        self.assertIn("tran 1u %.6g\n" % model.T_WAKE_END, full)
        self.assertIn("tran 1u %.6g\n" % model.T_BUF, short)
        # the short wake is the full one up to its end, where EN_BUF rises
        self.assertIn("venb enbs 0 pwl(0 0 0.0006 0 0.00060002 {vddl})\n", short)
        self.assertIn("venb enbs 0 pwl(0 0 0.0006 0 0.00060002 {vddl} 0.00111 {vddl} 0.00111002 0)\n", full)
        self.assertIn("v(xdut.xbuf.vf)", short)
        self.assertNotIn("settled", full + short)


class BufferSupply(unittest.TestCase):
    def test_list_matches_the_schematic(self):
        print("model sweeps: the buffer's supply devices against burl_buf and burl_trim")
        found = {}
        for cell in ("burl_buf", "burl_trim"):
            with open(os.path.join(ROOT, "spice", cell + ".spice")) as fh:
                for line in fh:
                    words = line.split(";")[0].split()
                    if len(words) > 5 and words[0][0] in "Xx" and words[5].startswith("sg13_hv_"):
                        if "VDD" in (words[1].upper(), words[3].upper()):
                            found.setdefault(cell, set()).add(words[0].lower())
        self.assertEqual(found.get("burl_buf"), set(model.BUFFER_SUPPLY))
        self.assertNotIn("burl_trim", found)


class StaticFit(unittest.TestCase):
    def test_recovers_known_terms(self):
        print("model fit: settled VREF and supply current from synthetic folded sweeps")
        for corner in ((3.3, 27.0), (2.0, 0.0), (3.6, 70.0)):
            vref_points, iq_points = static_points(KNOWN, *corner)
            params, worst = model.fit_static(vref_points, iq_points)
            self.assertLess(worst, 1e-9)
            for name in ("vref0_v", "line_v_per_v", "tc1_v_per_c", "tc2_v_per_c2", "line_tc_v_per_v_c",
                         "iq0_na", "iq_line_na_per_v", "iq_tc_na_per_c"):
                self.assertAlmostEqual(params[name], KNOWN[name], delta=abs(KNOWN[name]) * 1e-6,
                                       msg="%s from %s" % (name, corner))

    def test_sign_of_each_term(self):
        flipped = dict(KNOWN, tc1_v_per_c=-KNOWN["tc1_v_per_c"], line_v_per_v=-KNOWN["line_v_per_v"],
                       line_tc_v_per_v_c=-KNOWN["line_tc_v_per_v_c"], iq_tc_na_per_c=-KNOWN["iq_tc_na_per_c"])
        params, _ = model.fit_static(*static_points(flipped))
        self.assertLess(params["tc1_v_per_c"], 0)
        self.assertGreater(params["line_v_per_v"], 0)
        self.assertGreater(params["line_tc_v_per_v_c"], 0)
        self.assertLess(params["iq_tc_na_per_c"], 0)

    def test_corner_counts_once(self):
        tables = fold_tables(KNOWN)
        rows = model.unique_points(tables)
        self.assertEqual(len(rows), 19 + 12 - 1)
        self.assertEqual(sum(1 for r in rows if abs(r[1] - 27.0) < 1e-9), 1)

    def test_straight_line_cannot_fix_the_terms(self):
        item = model.temperature_sweep("line", (3.3, 27.0), 70.0, 0, ("line", 0.01))
        rows = sweep_rows(KNOWN, item)
        with self.assertRaises(model.FitError):
            model.fit_static([r[:3] for r in rows], [(r[0], r[1], r[5]) for r in rows])

    def test_misfit_fails(self):
        vref_points, iq_points = static_points(KNOWN)
        vdd, temp, vref = vref_points[4]
        vref_points[4] = (vdd, temp, vref + 5e-3)
        with self.assertRaises(model.FitError):
            model.fit_static(vref_points, iq_points)


class UnbufferedCurrent(unittest.TestCase):
    def tables(self, extra=0.0):
        sweeps = model.settled_run(2.0, 0.0)["sweeps"][:-1]
        tables = [sweep_rows(KNOWN, item, ibuf=(120 + 10 * k) * 1e-9) for k, item in enumerate(sweeps)]
        tables[-1] = [r[:5] + (r[5] + extra,) + r[6:] for r in tables[-1]]
        return tables

    def test_same_at_every_code(self):
        self.assertAlmostEqual(model.unbuffered_current(self.tables()), iq(KNOWN, 2.0, 0.0), delta=1e-15)

    def test_missing_supply_device_fails(self):
        # a device on VDD left out of the list shows as a current that follows the code
        with self.assertRaises(post.BenchError):
            model.unbuffered_current(self.tables(extra=5e-9))


class SweepTables(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.item = model.settled_run(3.3, 27.0)["sweeps"][0]

    def tearDown(self):
        shutil.rmtree(self.folder)

    def write(self, rows, names=model.SETTLED_COLUMNS):
        write_table(os.path.join(self.folder, self.item["name"] + ".dat"), names, rows)

    def test_sweep_is_read(self):
        print("model sweeps: tables, missing and garbled")
        self.write(sweep_rows(KNOWN, self.item))
        rows = model.read_sweep(self.folder, self.item)
        self.assertEqual(len(rows), 19)
        self.assertAlmostEqual(rows[-1][0], 2.8, places=9)
        self.assertAlmostEqual(rows[-1][2], model.settled_vref(KNOWN, 2.8, 70.0), places=9)

    def test_short_sweep_fails(self):
        self.write(sweep_rows(KNOWN, self.item)[:-1])
        with self.assertRaises(post.BenchError):
            model.read_sweep(self.folder, self.item)

    def test_supply_off_the_path_fails(self):
        rows = sweep_rows(KNOWN, self.item)
        rows[7] = (rows[7][0] + 0.05,) + rows[7][1:]
        self.write(rows)
        with self.assertRaises(post.BenchError):
            model.read_sweep(self.folder, self.item)

    def test_wrong_end_fails(self):
        rows = sweep_rows(KNOWN, self.item)
        rows[-1] = (rows[-1][0], 65.0) + rows[-1][2:]
        self.write(rows)
        with self.assertRaises(post.BenchError):
            model.read_sweep(self.folder, self.item)

    def test_missing_table_and_column_fail(self):
        with self.assertRaises(post.BenchError):
            model.read_sweep(self.folder, self.item)
        self.write([r[:6] for r in sweep_rows(KNOWN, self.item)], model.SETTLED_COLUMNS[:6])
        with self.assertRaises(post.BenchError):
            model.read_sweep(self.folder, self.item)

    def test_garbled_table_fails(self):
        self.write(sweep_rows(KNOWN, self.item))
        path = os.path.join(self.folder, self.item["name"] + ".dat")
        with open(path) as fh:
            text = fh.read().splitlines()
        text[3] = text[3].replace("e-", "x-", 1)
        with open(path, "w") as fh:
            fh.write("\n".join(text) + "\n")
        with self.assertRaises(post.BenchError):
            model.read_sweep(self.folder, self.item)


class BufferFit(unittest.TestCase):
    def tables(self, params):
        sweeps = model.settled_run(3.3, 27.0)["sweeps"][:-1]
        return [sweep_rows(params, item) for item in sweeps], [item["code"] for item in sweeps]

    def test_recovers_law_and_offset(self):
        print("model buffer: tap-fraction law and offset from the folded sweeps and the corner")
        tables, codes = self.tables(KNOWN)
        points = model.buffered_points(tables, codes)
        self.assertEqual(len(points), 19 + 12 + 1)
        got, worst = model.fit_buffer(points)
        self.assertLess(worst, 1e-9)
        self.assertAlmostEqual(got["trim_frac0"], KNOWN["trim_frac0"], places=7)
        self.assertAlmostEqual(got["trim_frac_step"], KNOWN["trim_frac_step"], places=9)
        self.assertAlmostEqual(got["vrefb_offset_v"], KNOWN["vrefb_offset_v"], places=6)
        self.assertAlmostEqual(got["idd_buf_na"], KNOWN["idd_buf_na"], places=6)

    def test_each_code_counts_once_in_the_current(self):
        # 19 points of 120 nA at code 0, 12 of 130 nA at 31, one of 140 nA at 63
        tables, codes = self.tables(KNOWN)
        for rows, current in zip(tables, (120e-9, 130e-9, 140e-9)):
            rows[:] = [r[:6] + (current,) for r in rows]
        got, _ = model.fit_buffer(model.buffered_points(tables, codes))
        self.assertAlmostEqual(got["idd_buf_na"], 130.0, places=6)

    def test_negative_offset_and_order(self):
        tables, codes = self.tables(dict(KNOWN, vrefb_offset_v=-0.007))
        points = model.buffered_points(tables, codes)
        for order in (points, points[::-1]):
            got, _ = model.fit_buffer(order)
            self.assertAlmostEqual(got["vrefb_offset_v"], -0.007, places=6)

    def test_misfit_fails(self):
        tables, codes = self.tables(KNOWN)
        points = model.buffered_points(tables, codes)
        code, vr, vb, idd = points[3]
        points[3] = (code, vr, vb + 0.005, idd)
        with self.assertRaises(model.FitError):
            model.fit_buffer(points)

    def test_dead_buffer_fails(self):
        tables, codes = self.tables(KNOWN)
        tables[1][2] = tables[1][2][:3] + (0.05,) + tables[1][2][4:]
        with self.assertRaises(post.BenchError):
            model.buffered_points(tables, codes)

    def test_buffer_time_constant(self):
        # VREFB rises toward its law's target with 40 us after EN_BUF at 1 ms
        t = [k * 1e-6 for k in range(2001)]
        target = model.vrefb_law(KNOWN, 0.9625, 31)
        rows = {"time": t, "vref": [0.9625] * len(t), "code": [31.0] * len(t),
                "en_buf": [1.2 if x > 1e-3 else 0.0 for x in t],
                "vrefb": [target * (1 - math.exp(-(x - 1e-3) / 40e-6)) if x > 1e-3 else 0.0 for x in t]}
        self.assertAlmostEqual(model.fit_buffer_wake(rows, KNOWN), 40.0, delta=1.0)


class WakeFit(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def table(self, rows):
        path = os.path.join(self.folder, "wake.dat")
        write_table(path, WAKE_NAMES, rows)
        return post.read_table(path)

    def fit(self, params):
        return model.fit_wake(self.table(wake_rows(params)), model.settled_vref(params, 3.3, 27.0))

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
        rows = [r[:7] + (0.1e-9,) + r[8:] for r in wake_rows(KNOWN)]
        with self.assertRaises(post.BenchError):
            model.fit_wake(self.table(rows), 0.9625)

    def test_dead_settled_level_fails(self):
        with self.assertRaises(post.BenchError):
            model.fit_wake(self.table(wake_rows(KNOWN)), 0.2)

    def test_no_release_fails(self):
        rows = [r[:3] + (0.0,) + r[4:] for r in wake_rows(KNOWN)]
        with self.assertRaises(model.FitError):
            model.fit_wake(self.table(rows), 0.9625)

    def test_short_run_fails(self):
        rows = [r for r in wake_rows(KNOWN) if r[0] < model.T_OFF + 0.2e-3]
        with self.assertRaises(model.FitError):
            model.fit_wake(self.table(rows), 0.9625)


class FilterFit(unittest.TestCase):
    """The filter's own bench: the wake up to T_BUF alone."""

    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def table(self, rows, names=WAKE_NAMES):
        path = os.path.join(self.folder, "wake.dat")
        write_table(path, names, rows)
        return post.read_table(path)

    def fit(self, params, **load):
        return model.fit_filter(self.table(wake_rows(params, full=False, **load))) * 1e6

    def test_known_filter(self):
        print("model filter: the short wake's time constant, the buffer's input filter apart")
        self.assertAlmostEqual(self.fit(KNOWN), KNOWN["tau_filt_us"], delta=KNOWN["tau_filt_us"] * 0.02)

    def test_strong_load_is_kept_apart(self):
        # a draw three times stronger moves the filter's time constant by under 2 %
        got = self.fit(KNOWN, tau_load=200e-6)
        self.assertAlmostEqual(got, KNOWN["tau_filt_us"], delta=KNOWN["tau_filt_us"] * 0.02)
        rows = wake_rows(KNOWN, full=False, tau_load=200e-6)
        cols = self.table(rows)
        t = cols["time"]
        start = model.EN_RISE + KNOWN["t_release_us"] * 1e-6 + model.FILTER_FIT_DELAY
        one_term = model.follow_tau(t, cols["vref_raw"], cols["vref"], start, model.T_BUF) * 1e6
        self.assertGreater(abs(one_term - KNOWN["tau_filt_us"]), 0.1 * KNOWN["tau_filt_us"])

    def test_swapped_filter_is_seen(self):
        # a filter five times faster, as with its ports swapped, falls under the row's 60 us
        got = self.fit(dict(KNOWN, tau_filt_us=30.0), tau_load=100e-6)
        self.assertAlmostEqual(got, 30.0, delta=1.0)
        self.assertAlmostEqual(self.fit(dict(KNOWN, tau_filt_us=340.0)), 340.0, delta=340.0 * 0.02)

    def test_late_release_fails(self):
        late = (model.T_BUF - model.FILTER_FIT_DELAY - model.EN_RISE) * 1e6 - 50.0
        with self.assertRaises(model.FitError):
            self.fit(dict(KNOWN, t_release_us=late))

    def test_missing_load_column_fails(self):
        rows = [r[:8] for r in wake_rows(KNOWN, full=False)]
        with self.assertRaises(post.BenchError):
            model.fit_filter(self.table(rows, WAKE_NAMES[:8]))

    def test_still_output_fails(self):
        rows = [r[:1] + (0.9,) + r[2:] for r in wake_rows(KNOWN, full=False)]
        with self.assertRaises(model.FitError):
            model.fit_filter(self.table(rows))

    def test_same_as_the_full_wake(self):
        full = os.path.join(self.folder, "full.dat")
        write_table(full, WAKE_NAMES, wake_rows(KNOWN))
        self.assertAlmostEqual(self.fit(KNOWN), model.fit_filter(post.read_table(full)) * 1e6, places=6)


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


class ModelLog(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.log = os.path.join(self.folder, "model_tb.log")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_short_model_log_fails(self):
        print("model run: short and garbled Icarus logs")
        with open(self.log, "w") as fh:
            fh.write("point 3.3000 27.000 0.962500000 140.0\nburl_model_tb: done\n")
        points = [(3.3, 27.0), (2.0, 27.0)]
        with self.assertRaises(post.BenchError):
            model.parse_model_log(self.log, points, 0)
        with self.assertRaises(post.BenchError):
            model.parse_model_log(self.log, points[:1], 1)
        self.assertEqual(model.parse_model_log(self.log, points[:1], 0), {(3.3, 27.0): 0.9625})

    def test_garbled_model_log_fails(self):
        with open(self.log, "w") as fh:
            fh.write("point 3.3000 27.000 nonsense 140.0\nburl_model_tb: done\n")
        with self.assertRaises(post.BenchError):
            model.parse_model_log(self.log, [(3.3, 27.0)], 0)


class Simulate(unittest.TestCase):
    """simulate() against a stand-in ngspice that fails as its deck tells it."""

    STAND_IN = """#!/bin/sh
if grep -q "^\\* collapse" "$2"; then
  echo "doAnalyses: TRAN:  Timestep too small; time = 0.00015"
  echo "tran simulation(s) aborted"
  exit 1
fi
if grep -q "^\\* error" "$2"; then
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

    def test_clean_run_passes(self):
        print("model runs: one try a run, in its own folder")
        self.assertIsNone(model.simulate(self.folder, "wake", "title\n"))
        self.assertTrue(os.path.isfile(os.path.join(self.folder, "wake", "run.log")))
        self.assertTrue(os.path.isfile(os.path.join(self.folder, "wake", "wake.sp")))

    def test_collapse_fails_at_once(self):
        reason = model.simulate(self.folder, "wake", "title\n* collapse\n")
        self.assertIn("timestep collapsed", reason)
        with self.assertRaises(post.BenchError):
            model.simulate_all(self.folder, [("settled", "title\n"), ("wake", "title\n* collapse\n")])

    def test_other_error_fails(self):
        self.assertIn("ngspice failed", model.simulate(self.folder, "settled", "title\n* error\n"))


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
