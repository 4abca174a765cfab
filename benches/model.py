#!/usr/bin/env python3
"""BURL model bench: fit and check of the real-number model."""
import concurrent.futures
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import post  # noqa: E402


PARAMETERS = ("vref0_v", "line_v_per_v", "tc1_v_per_c", "tc2_v_per_c2", "line_tc_v_per_v_c",
              "t_delay_us", "tau_core_us", "v_release_v", "tau_byp_us", "tau_filt_us", "tau_off_us",
              "iq0_na", "iq_line_na_per_v", "iq_tc_na_per_c", "ioff_na")

# Fit points (vdd, temp): three temperatures at 3.3 V, the supply ends at
# 27 C, and the slow and fast corners' own points for the cross term. The
# check point is held out of the fit.
FIT_POINTS = ((3.3, 0.0), (3.3, 27.0), (3.3, 70.0), (2.0, 27.0), (3.6, 27.0), (2.0, 0.0), (3.6, 70.0))
CHECK = (2.7, 45.0)
VDD_REF, TEMP_REF = 3.3, 27.0

# Each run powers up from 0 V and enables at 50 us, and VREF is settled over
# the 0.5 ms before T_SETTLED. The wake run then powers down, and its off
# current is read over its last 0.5 ms.
EN_RISE = 50e-6
T_SETTLED = 3.5e-3
T_OFF = T_SETTLED + 10e-6
T_WAKE_END = T_OFF + 1.5e-3

SPAN_MAX = 0.2e-3      # V, VREF may move at most this much over a 0.5 ms window
RESIDUAL_MAX = 1.0e-3  # V, worst misfit of the settled VREF at the fit points
RUNS_AT_ONCE = 3

# Steps of a run's transient. The timestep can still collapse at the
# start-up's release (design notes, entry 28), and a different step moves
# it, so a run that collapses is made once more at the second step.
STEPS = ("1u", "0.5u")


class FitError(Exception):
    pass


DECK = """BURL model: {title}
.include {header}
.include {netlist}
.include {top}
{blocks}
.include {stdcells}
* the run's own temperature, over the header's
.temp {temp}

* supplies from 0 in 20 us; EN_CORE through the kit's buffer on VDDL, BYP held
* low, so the start-up's own bypass and then the filter carry VREF
vdd vdd 0 pwl({vdd_pwl})
vddl vddl 0 pwl(0 0 20u {{vddl}})
ven ens 0 pwl({en_pwl})
xben en_core ens vddl 0 sg13g2_buf_1
vbyp byps 0 0
xbbyp byp byps vddl 0 sg13g2_buf_1
cen en_core 0 10f
cbyp byp 0 10f
xdut vdd vddl 0 en_core byp vref burl
cload vref 0 2p

.control
set wr_singlescale
set wr_vecnames
save v(vref) v(xdut.vref_raw) v(xdut.sua) v(en_core) v(vdd) i(vdd) @n.xdut.xstart.xmp3.nsg13_hv_pmos[ids]
tran {step} {stop}
let vref = v(vref)
let vref_raw = v(xdut.vref_raw)
let sua = v(xdut.sua)
let en_core = v(en_core)
let vdd = v(vdd)
let idd = -i(vdd)
let icopy = @n.xdut.xstart.xmp3.nsg13_hv_pmos[ids]
wrdata {name}.dat vref vref_raw sua en_core vdd idd icopy
.endc
.end
"""

BLOCKS = post.MACRO_BLOCKS
STDCELLS = post.STDCELLS


# ---- runs -----------------------------------------------------------------------

def pwl(points):
    return " ".join(x if isinstance(x, str) else "%.6g" % x for point in points for x in point)


def run_name(vdd, temp):
    return "vref_%gv_%gc" % (vdd, temp)


def point_run(vdd, temp, name=None, title="settled VREF"):
    return {"name": name or run_name(vdd, temp), "title": "%s at %g V, %g C" % (title, vdd, temp),
            "temp": temp, "vdd_pwl": pwl([(0, 0), (20e-6, vdd)]),
            "en_pwl": pwl([(0, 0), (EN_RISE, 0), (EN_RISE + 20e-9, "{vddl}")]), "stop": T_SETTLED}


def wake_run(vdd, temp):
    run = point_run(vdd, temp, "wake", "wake, settle and power-down")
    run["en_pwl"] = pwl([(0, 0), (EN_RISE, 0), (EN_RISE + 20e-9, "{vddl}"), (T_OFF, "{vddl}"), (T_OFF + 20e-9, 0)])
    run["stop"] = T_WAKE_END
    return run


def write_deck(run_dir, run, header, netlist, step=STEPS[0]):
    path = os.path.join(run_dir, run["name"] + ".sp")
    with open(path, "w") as fh:
        fh.write(DECK.format(header=header, netlist=netlist, top=os.path.abspath("spice/burl.spice"),
                             blocks=BLOCKS, stdcells=STDCELLS, title=run["title"], temp="%g" % run["temp"],
                             vdd_pwl=run["vdd_pwl"], en_pwl=run["en_pwl"], step=step,
                             stop="%.6g" % run["stop"], name=run["name"]))
    return path


def simulate(run_dir, run, header, netlist):
    """Run one deck; returns None, or the reason it failed."""
    name = run["name"]
    log = os.path.join(run_dir, name + ".log")
    for step in STEPS:
        deck = write_deck(run_dir, run, header, netlist, step)
        with open(log, "w") as fh:
            done = subprocess.run(["ngspice", "-b", deck], cwd=run_dir, stdout=fh, stderr=subprocess.STDOUT)
        with open(log) as fh:
            text = fh.read()
        if done.returncode == 0 and not re.search(r"^Error|simulation\(s\) aborted", text, re.M):
            print("model: %s done at a %s step" % (name, step), flush=True)
            return None
        if "Timestep too small" not in text:
            break
        print("model: %s collapsed at a %s step" % (name, step), flush=True)
    return "ngspice failed on %s, see %s" % (name, log)


def simulate_all(run_dir, runs, header, netlist):
    with concurrent.futures.ThreadPoolExecutor(max_workers=RUNS_AT_ONCE) as pool:
        reasons = pool.map(lambda run: simulate(run_dir, run, header, netlist), runs)
        failures = [reason for reason in reasons if reason]
    if failures:
        raise post.BenchError(failures[0])


# ---- transistor figures -------------------------------------------------------------

def window_mean(cols, name, t1):
    t = post.column(cols, "time")
    return post.mean_window(t, post.column(cols, name), t1 - post.WINDOW, t1)


def settled_at(cols, t1, label):
    """Settled VREF over the 0.5 ms that end at t1, from a live core only."""
    t = post.column(cols, "time")
    post.alive_window(cols, t1)
    vref = post.column(cols, "vref")
    value = post.mean_window(t, vref, t1 - post.WINDOW, t1)
    span = post.span_window(t, vref, t1 - post.WINDOW, t1)
    if span > SPAN_MAX:
        raise post.BenchError("%s: VREF moves %.3f mV over the window before %.3f ms (at most %.1f mV)"
                              % (label, span * 1e3, t1 * 1e3, SPAN_MAX * 1e3))
    return value


def read_point(run_dir, name, vdd, temp):
    """(vdd, temp, settled VREF, supply current) of one run."""
    cols = post.read_table(os.path.join(run_dir, name + ".dat"))
    supply = window_mean(cols, "vdd", T_SETTLED)
    if abs(supply - vdd) > 1e-3:
        raise post.BenchError("%s: VDD is %.4f V, not %g V" % (name, supply, vdd))
    vref = settled_at(cols, T_SETTLED, name)
    return vdd, temp, vref, window_mean(cols, "idd", T_SETTLED)


# ---- fits ---------------------------------------------------------------------------

def solve(matrix, vector):
    """Gauss-Jordan elimination with partial pivoting."""
    size = len(vector)
    rows = [list(matrix[k]) + [vector[k]] for k in range(size)]
    for col in range(size):
        pivot = max(range(col, size), key=lambda r: abs(rows[r][col]))
        if abs(rows[pivot][col]) < 1e-12:
            raise FitError("singular fit: the points do not fix every term")
        rows[col], rows[pivot] = rows[pivot], rows[col]
        for r in range(size):
            if r != col:
                ratio = rows[r][col] / rows[col][col]
                rows[r] = [a - ratio * b for a, b in zip(rows[r], rows[col])]
    return [rows[k][size] / rows[k][k] for k in range(size)]


def least_squares(design, values):
    """Coefficients minimising the squared misfit; the columns are scaled
    to unit size first so that T^2 terms do not swamp the others."""
    width = len(design[0])
    if len(design) < width:
        raise FitError("%d points for %d terms" % (len(design), width))
    scale = [max(abs(row[c]) for row in design) or 1.0 for c in range(width)]
    scaled = [[row[c] / scale[c] for c in range(width)] for row in design]
    normal = [[sum(row[i] * row[j] for row in scaled) for j in range(width)] for i in range(width)]
    rhs = [sum(row[i] * y for row, y in zip(scaled, values)) for i in range(width)]
    coef = [x / s for x, s in zip(solve(normal, rhs), scale)]
    if not all(math.isfinite(x) for x in coef):
        raise FitError("the fit gives a value that is not finite")
    return coef


def static_terms(vdd, temp):
    dv, dt = vdd - VDD_REF, temp - TEMP_REF
    return [1.0, dv, dt, dt * dt, dv * dt]


def settled_vref(params, vdd, temp):
    names = ("vref0_v", "line_v_per_v", "tc1_v_per_c", "tc2_v_per_c2", "line_tc_v_per_v_c")
    return sum(params[n] * x for n, x in zip(names, static_terms(vdd, temp)))


def fit_static(points):
    """VREF and supply-current terms from (vdd, temp, vref, idd) points."""
    vref = least_squares([static_terms(v, t) for v, t, _, _ in points], [p[2] for p in points])
    iq = least_squares([[1.0, v - VDD_REF, t - TEMP_REF] for v, t, _, _ in points],
                       [p[3] * 1e9 for p in points])
    params = dict(zip(("vref0_v", "line_v_per_v", "tc1_v_per_c", "tc2_v_per_c2", "line_tc_v_per_v_c"), vref))
    params.update(zip(("iq0_na", "iq_line_na_per_v", "iq_tc_na_per_c"), iq))
    worst = max(abs(settled_vref(params, v, t) - y) for v, t, y, _ in points)
    if worst > RESIDUAL_MAX:
        raise FitError("the settled VREF misfits a fit point by %.3f mV (at most %.1f mV)"
                       % (worst * 1e3, RESIDUAL_MAX * 1e3))
    return params, worst


def first_order(t, final, delay, tau):
    return 0.0 if t <= delay else final * (1.0 - math.exp(-(t - delay) / tau))


def misfit(t, v, final, delay, tau):
    """Time-weighted squared error of a delayed first-order rise against v."""
    total = 0.0
    for k in range(1, len(t)):
        a = first_order(t[k - 1], final, delay, tau) - v[k - 1]
        b = first_order(t[k], final, delay, tau) - v[k]
        total += (t[k] - t[k - 1]) * (a * a + b * b) / 2
    return total


def fit_rise(t, v, final, delay):
    """Time constant of the first-order rise after delay that fits v best:
    a log grid from 0.1 us to 10 ms, then golden-section refinement."""
    grid = [1e-7 * 10 ** (k / 20) for k in range(101)]
    costs = [misfit(t, v, final, delay, tau) for tau in grid]
    best = costs.index(min(costs))
    if best in (0, len(grid) - 1):
        raise FitError("the core's rise fits no time constant between 0.1 us and 10 ms")
    low, high = math.log(grid[best - 1]), math.log(grid[best + 1])
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(40):
        a, b = high - golden * (high - low), low + golden * (high - low)
        if misfit(t, v, final, delay, math.exp(a)) < misfit(t, v, final, delay, math.exp(b)):
            high = b
        else:
            low = a
    return math.exp((low + high) / 2)


def follow_tau(t, source, follower, t0, t1):
    """Time constant with which follower tracks source over [t0, t1], from
    the integral form of d(follower)/dt = (source - follower) / tau: the
    follower's change against the integral of the gap, least squares."""
    ts, src = post._clip(t, source, t0, t1)
    _, fol = post._clip(t, follower, t0, t1)
    integral, sxx, sxy = 0.0, 0.0, 0.0
    for k in range(1, len(ts)):
        integral += (ts[k] - ts[k - 1]) * ((src[k] - fol[k]) + (src[k - 1] - fol[k - 1])) / 2
        change = fol[k] - fol[0]
        sxx += integral * integral
        sxy += integral * change
    if sxx <= 0 or sxy <= 0:
        raise FitError("no tracking between %.4g and %.4g ms" % (t0 * 1e3, t1 * 1e3))
    return sxx / sxy


def fit_wake(cols):
    """Dynamic parameters from the wake run: EN_CORE rises with BYP low,
    stays on until T_OFF, and the run goes on off to its end."""
    t = post.column(cols, "time")
    vraw, vref = post.column(cols, "vref_raw"), post.column(cols, "vref")
    en, sua = post.column(cols, "en_core"), post.column(cols, "sua")
    enable_level = 0.5 * max(en)
    rises = post.crossings(t, en, enable_level)
    falls = post.crossings(t, en, enable_level, rising=False)
    if len(rises) != 1 or len(falls) != 1 or not rises[0] < falls[0]:
        raise FitError("EN_CORE rose %d and fell %d times; once each expected" % (len(rises), len(falls)))
    t_on, t_off = rises[0], falls[0]
    vdd = window_mean(cols, "vdd", t_off)
    if t[-1] - t_off < 1e-3 + post.WINDOW - 1e-6:
        raise FitError("the run ends %.3g ms after EN_CORE falls" % ((t[-1] - t_off) * 1e3))

    # check the settled levels on a live core
    t_held = t_off - 1e-6
    post.alive_window(cols, t_held)
    final = window_mean(cols, "vref_raw", t_held)
    settled_at(cols, t_held, "wake")

    # time the delay to 1 % of VREF_RAW's level, then fit the rise
    leave = [x for x in post.crossings(t, vraw, 0.01 * final) if x > t_on]
    if not leave or leave[0] > t_off:
        raise FitError("VREF_RAW never rises after EN_CORE")
    delay = leave[0] - t_on
    on = [k for k, x in enumerate(t) if t_on <= x <= t_off]
    tau_core = fit_rise([t[k] - t_on for k in on], [vraw[k] for k in on], final, delay)

    # find the start-up's release, its last falling edge
    released = [x for x in post.crossings(t, [a - 0.5 * vdd for a in sua], 0.0, rising=False)
                if t_on < x < t_off]
    if not released:
        raise FitError("the start-up never released its bypass")
    t_release = released[-1]
    v_release = post.value_at(t, vraw, t_release)
    if not 0 < v_release < final:
        raise FitError("the start-up releases at %.4f V, not under the final %.4f V" % (v_release, final))

    # fit the bypass while pulling and the filter once released
    tau_byp = follow_tau(t, vraw, vref, t_on + delay, t_release)
    tau_filt = follow_tau(t, vraw, vref, t_release, t_off)

    # time the power-down from 90 % to 10 % of VREF
    level = post.value_at(t, vref, t_off)
    upper = [x for x in post.crossings(t, vref, 0.9 * level, rising=False) if x > t_off]
    lower = [x for x in post.crossings(t, vref, 0.1 * level, rising=False) if x > t_off]
    if not upper or not lower or lower[0] <= upper[0]:
        raise FitError("VREF does not fall from 90 to 10 %% after EN_CORE falls")
    tau_off = (lower[0] - upper[0]) / math.log(9)

    return {"t_delay_us": delay * 1e6, "tau_core_us": tau_core * 1e6, "v_release_v": v_release,
            "tau_byp_us": tau_byp * 1e6, "tau_filt_us": tau_filt * 1e6, "tau_off_us": tau_off * 1e6,
            "ioff_na": window_mean(cols, "idd", t[-1]) * 1e9}


# ---- parameter files ----------------------------------------------------------------

def write_params(path, params, notes):
    missing = [n for n in PARAMETERS if n not in params]
    if missing:
        raise FitError("no value for %s" % ", ".join(missing))
    with open(path, "w") as fh:
        for line in notes:
            fh.write("# %s\n" % line)
        for name in PARAMETERS:
            if not math.isfinite(params[name]):
                raise FitError("%s is not finite" % name)
            fh.write("%s %.9g\n" % (name, params[name]))


def read_params(path):
    """The 15 parameters of a file, as the model reads it: '#' comments,
    one 'name value' a line, each name exactly once."""
    if not os.path.isfile(path):
        raise post.BenchError("missing parameter file %s" % path)
    params = {}
    with open(path) as fh:
        for number, line in enumerate(fh, start=1):
            if len(line.rstrip("\n")) < 2 or line.startswith("#"):
                continue
            words = line.split()
            if len(words) != 2 or words[0] not in PARAMETERS or words[0] in params:
                raise post.BenchError("%s line %d: %r is no new model parameter" % (path, number, line.strip()))
            try:
                params[words[0]] = float(words[1])
            except ValueError:
                raise post.BenchError("%s line %d: %r is not a number" % (path, number, words[1]))
    if len(params) != len(PARAMETERS):
        raise post.BenchError("%s holds %d of %d parameters" % (path, len(params), len(PARAMETERS)))
    return params


# ---- the model in Icarus --------------------------------------------------------------

def model_points(params):
    """Points for the model run: the reference, the line ends, the check
    point, then 0 to 70 C at 1 C steps. Each waits 25 of its slowest time
    constants, so what is printed is settled."""
    wait = params["t_delay_us"] + 25 * max(params["tau_core_us"], params["tau_byp_us"], params["tau_filt_us"])
    wait = math.ceil(wait / 100.0) * 100.0
    points = [(VDD_REF, TEMP_REF), (2.0, TEMP_REF), (3.6, TEMP_REF), CHECK]
    points += [(VDD_REF, float(temp)) for temp in range(0, 71)]
    return points, wait


def run_model(run_dir, params_path, points, wait):
    vvp = os.path.join(run_dir, "burl_model_tb.vvp")
    log = os.path.join(run_dir, "model_tb.log")
    with open(log, "w") as fh:
        built = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", vvp, os.path.abspath("model/burl_model.sv"),
                                os.path.abspath("model/burl_model_tb.sv")], stdout=fh, stderr=subprocess.STDOUT)
    if built.returncode != 0:
        raise post.BenchError("iverilog failed on the model, see %s" % log)
    points_path = os.path.join(run_dir, "model_points.txt")
    with open(points_path, "w") as fh:
        for vdd, temp in points:
            fh.write("%g %g %g\n" % (vdd, temp, wait))
    with open(log, "a") as fh:
        done = subprocess.run(["vvp", "-n", vvp, "+burl_params=" + params_path, "+points=" + points_path],
                              cwd=run_dir, stdout=fh, stderr=subprocess.STDOUT)
    return parse_model_log(log, points, done.returncode)


def parse_model_log(log, points, returncode):
    with open(log) as fh:
        text = fh.read()
    if returncode != 0 or "burl_model_tb: done" not in text:
        raise post.BenchError("the model run failed, see %s" % log)
    values = []
    for line in text.splitlines():
        if line.startswith("point "):
            fields = line.split()
            try:
                values.append(tuple(float(x) for x in fields[1:5]))
            except (ValueError, IndexError):
                raise post.BenchError("unreadable model line %r in %s" % (line, log))
    if len(values) != len(points):
        raise post.BenchError("the model printed %d of %d points" % (len(values), len(points)))
    for (vdd, temp), got in zip(points, values):
        if abs(got[0] - vdd) > 1e-3 or abs(got[1] - temp) > 1e-3 or not math.isfinite(got[2]):
            raise post.BenchError("the model printed %r for the point %g V, %g C" % (got, vdd, temp))
    return {(vdd, temp): got[2] for (vdd, temp), got in zip(points, values)}


# ---- bench ------------------------------------------------------------------------------

def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    corner = os.environ.get("SIGNOFF_CORNER")
    try:
        vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        vdd = temp = None
    if not (run_dir and header and netlist and corner) or vdd is None:
        print("model: SIGNOFF_DIR, _HEADER, _NETLIST, _CORNER, _VDD and _TEMP must be set")
        return 1

    def same(a, b):
        return abs(a[0] - b[0]) < 1e-6 and abs(a[1] - b[1]) < 1e-6

    if same((vdd, temp), CHECK):
        print("model: the corner sits on the check point %g V, %g C, which the fit must not use" % CHECK)
        return 1
    try:
        # simulate the transistors, with the wake as the corner's own fit point
        others = [p for p in FIT_POINTS if not same(p, (vdd, temp))]
        runs = [wake_run(vdd, temp)] + [point_run(*p) for p in others]
        runs.append(point_run(*CHECK, name="check", title="settled VREF, held out of the fit,"))
        print("model: %d ngspice runs at %s, %d at a time" % (len(runs), corner, RUNS_AT_ONCE), flush=True)
        simulate_all(run_dir, runs, header, netlist)

        # fit the settled level and the supply current
        points = [read_point(run_dir, "wake", vdd, temp)]
        points += [read_point(run_dir, run_name(*p), *p) for p in others]
        for v, t, vref, idd in points:
            print("model: transistors at %g V, %g C: VREF %.6f V, %.2f nA" % (v, t, vref, idd * 1e9))
        params, worst = fit_static(points)
        print("model: settled VREF fits the %d points within %.3f mV" % (len(points), worst * 1e3))

        # fit the dynamics
        params.update(fit_wake(post.read_table(os.path.join(run_dir, "wake.dat"))))
        params_path = os.path.join(run_dir, "burl_%s.params" % corner)
        write_params(params_path, params, [
            "BURL real-number model, corner %s (process %s), fitted by benches/model.py"
            % (corner, os.environ.get("SIGNOFF_PROCESS", corner)),
            "settled terms fitted at %s" % ", ".join("%g V %g C" % (v, t) for v, t, _, _ in points),
            "dynamics fitted to a wake at %g V, %g C" % (vdd, temp)])
        params = read_params(params_path)
        for name in PARAMETERS:
            print("model: fitted %s %.6g" % (name, params[name]))

        # read the held-out point
        check_vref = read_point(run_dir, "check", *CHECK)[2]

        # run the model in Icarus
        points, wait = model_points(params)
        model = run_model(run_dir, params_path, points, wait)
        print("model: at %g V, %g C the transistors give %.6f V, the model %.6f V"
              % (CHECK[0], CHECK[1], check_vref, model[CHECK]))
        temps = list(range(0, 71))
        figures = [
            ("err_mv", abs(model[CHECK] - check_vref) * 1e3),
            ("vref_v", model[(VDD_REF, TEMP_REF)]),
            ("tc_ppm", post.box_tc_ppm(temps, [model[(VDD_REF, float(x))] for x in temps])),
            ("line_mv_per_v", (model[(3.6, TEMP_REF)] - model[(2.0, TEMP_REF)]) / 1.6 * 1e3),
            ("t_delay_us", params["t_delay_us"]),
            ("tau_filt_us", params["tau_filt_us"])]
    except (post.BenchError, FitError, OSError) as err:
        print("model: no figure: %s" % err)
        return 1

    for name, value in figures:
        post.emit(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
