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
              "t_delay_us", "tau_core_us", "t_release_us", "tau_byp_us", "tau_filt_us", "tau_off_us",
              "iq0_na", "iq_line_na_per_v", "iq_tc_na_per_c", "ioff_na",
              "trim_frac0", "trim_frac_step", "vrefb_offset_v", "tau_buf_us", "idd_buf_na")

# Fit points (vdd, temp): three temperatures at 3.3 V, the supply ends at
# 27 C, and the slow and fast corners' own points for the cross term. The
# check point is held out of the fit.
FIT_POINTS = ((3.3, 0.0), (3.3, 27.0), (3.3, 70.0), (2.0, 27.0), (3.6, 27.0), (2.0, 0.0), (3.6, 70.0))
CHECK = (2.7, 45.0)
VDD_REF, TEMP_REF = 3.3, 27.0

# Trim codes: one for each fit point, in the order above, and one more for
# the check point, held out of the fit too. The wake takes its own point's.
FIT_CODES = (0, 31, 63, 16, 48, 8, 56)
CHECK_CODE = 37

# Each run powers up from 0 V and enables at 50 us, and VREF is settled over
# the 0.5 ms before T_SETTLED. EN_BUF then rises at the run's code, and VREFB
# is settled over the 0.2 ms before T_BUF_SETTLED. The wake run then powers
# down, and its off current is read over its last 0.5 ms.
EN_RISE = 50e-6
T_SETTLED = 4.5e-3
T_BUF_SETTLED = T_SETTLED + 1.0e-3
T_OFF = T_BUF_SETTLED + 10e-6
T_WAKE_END = T_OFF + 1.5e-3
T_POINT_END = T_BUF_SETTLED + 10e-6

SPAN_MAX = 0.2e-3      # V, VREF may move at most this much over a 0.5 ms window
RESIDUAL_MAX = 1.0e-3  # V, worst misfit of the settled VREF at the fit points
RESIDUAL_B_MAX = 1.5e-3  # V, worst misfit of the settled VREFB at the fit points
BUF_WINDOW = 0.2e-3    # s, VREFB's settled window before T_BUF_SETTLED
FILTER_FIT_DELAY = 0.5e-3  # s, from the release to the start of the filter's fit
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
* EN_BUF through the kit's buffer, the code held on the pins
venb enbs 0 pwl({enb_pwl})
xbbuf en_buf enbs vddl 0 sg13g2_buf_1
cenbuf en_buf 0 10f
{code_sources}
xdut vdd vddl 0 en_core byp en_buf t0 t1 t2 t3 t4 t5 vref vrefb burl
cload vref 0 2p
cloadb vrefb 0 10p

.control
set wr_singlescale
set wr_vecnames
save v(vref) v(vrefb) v(en_buf) v(xdut.vref_raw) v(xdut.sua) v(en_core) v(vdd) i(vdd) @n.xdut.xstart.xmp3.nsg13_hv_pmos[ids]
tran {step} {stop}
let vref = v(vref)
let vref_raw = v(xdut.vref_raw)
let sua = v(xdut.sua)
let en_core = v(en_core)
let vdd = v(vdd)
let idd = -i(vdd)
let icopy = @n.xdut.xstart.xmp3.nsg13_hv_pmos[ids]
let vrefb = v(vrefb)
let en_buf = v(en_buf)
let code = 0*time + {code}
wrdata {name}.dat vref vref_raw sua en_core vdd idd icopy vrefb en_buf code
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


def point_run(vdd, temp, code, name=None, title="settled VREF and VREFB"):
    return {"name": name or run_name(vdd, temp), "title": "%s at %g V, %g C, code %d" % (title, vdd, temp, code),
            "temp": temp, "vdd_pwl": pwl([(0, 0), (20e-6, vdd)]), "code": code,
            "en_pwl": pwl([(0, 0), (EN_RISE, 0), (EN_RISE + 20e-9, "{vddl}")]),
            "enb_pwl": pwl([(0, 0), (T_SETTLED, 0), (T_SETTLED + 20e-9, "{vddl}")]), "stop": T_POINT_END}


def wake_run(vdd, temp, code):
    run = point_run(vdd, temp, code, "wake", "wake, settle and power-down")
    run["en_pwl"] = pwl([(0, 0), (EN_RISE, 0), (EN_RISE + 20e-9, "{vddl}"), (T_OFF, "{vddl}"), (T_OFF + 20e-9, 0)])
    run["enb_pwl"] = pwl([(0, 0), (T_SETTLED, 0), (T_SETTLED + 20e-9, "{vddl}"), (T_OFF, "{vddl}"),
                          (T_OFF + 20e-9, 0)])
    run["stop"] = T_WAKE_END
    return run


def code_sources(code):
    """The code's pins held at VDDL or VSS."""
    return "\n".join("vt%d t%d 0 %s" % (bit, bit, "{vddl}" if code >> bit & 1 else "0") for bit in range(6))


def write_deck(run_dir, run, header, netlist, step=STEPS[0]):
    path = os.path.join(run_dir, run["name"] + ".sp")
    with open(path, "w") as fh:
        fh.write(DECK.format(header=header, netlist=netlist, top=os.path.abspath("spice/burl.spice"),
                             blocks=BLOCKS, stdcells=STDCELLS, title=run["title"], temp="%g" % run["temp"],
                             vdd_pwl=run["vdd_pwl"], en_pwl=run["en_pwl"], enb_pwl=run["enb_pwl"],
                             code_sources=code_sources(run["code"]), code=run["code"], step=step,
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
    """(vdd, temp, settled VREF, supply current) of one run, before EN_BUF."""
    cols = post.read_table(os.path.join(run_dir, name + ".dat"))
    supply = window_mean(cols, "vdd", T_SETTLED)
    if abs(supply - vdd) > 1e-3:
        raise post.BenchError("%s: VDD is %.4f V, not %g V" % (name, supply, vdd))
    vref = settled_at(cols, T_SETTLED, name)
    return vdd, temp, vref, window_mean(cols, "idd", T_SETTLED)


def read_buffered(run_dir, name):
    """(code, VREF, VREFB, buffer's supply current) of one run, settled
    over the BUF_WINDOW before T_BUF_SETTLED."""
    cols = post.read_table(os.path.join(run_dir, name + ".dat"))
    t = post.column(cols, "time")
    t0, t1 = T_BUF_SETTLED - BUF_WINDOW, T_BUF_SETTLED
    vrefb = post.column(cols, "vrefb")
    level = post.mean_window(t, vrefb, t0, t1)
    if not 0.8 * post.VREFB_TARGET <= level <= 1.25 * post.VREFB_TARGET:
        raise post.BenchError("%s: buffer dead, VREFB %.4f V" % (name, level))
    if post.span_window(t, vrefb, t0, t1) > SPAN_MAX:
        raise post.BenchError("%s: VREFB still moves before %.3f ms" % (name, t1 * 1e3))
    vref = post.mean_window(t, post.column(cols, "vref"), t0, t1)
    idd = post.mean_window(t, post.column(cols, "idd"), t0, t1) - window_mean(cols, "idd", T_SETTLED)
    return int(round(post.column(cols, "code")[0])), vref, level, idd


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


def vrefb_law(params, vref, code):
    return vref / (params["trim_frac0"] - params["trim_frac_step"] * code) + params["vrefb_offset_v"]


def fit_buffer(points):
    """Tap-fraction law and offset from (code, VREF, VREFB, idd) points:
    VREFB = VREF / (frac0 - code x step) + offset. For a given offset the
    fraction VREF / (VREFB - offset) is a straight line in the code, so the
    offset is searched (golden section, within +-50 mV) and the line fitted
    by least squares at each try."""
    def line(offset):
        design = [[1.0, -float(c)] for c, _, _, _ in points]
        values = [vr / (vb - offset) for _, vr, vb, _ in points]
        frac0, step = least_squares(design, values)
        params = {"trim_frac0": frac0, "trim_frac_step": step, "vrefb_offset_v": offset}
        worst = max(abs(vrefb_law(params, vr, c) - vb) for c, vr, vb, _ in points)
        return params, worst

    low, high = -0.05, 0.05
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        a, b = high - golden * (high - low), low + golden * (high - low)
        if line(a)[1] < line(b)[1]:
            high = b
        else:
            low = a
    params, worst = line((low + high) / 2)
    if worst > RESIDUAL_B_MAX:
        raise FitError("the settled VREFB misfits a fit point by %.3f mV (at most %.1f mV)"
                       % (worst * 1e3, RESIDUAL_B_MAX * 1e3))
    params["idd_buf_na"] = sum(p[3] for p in points) / len(points) * 1e9
    return params, worst


def fit_buffer_wake(cols, params):
    """VREFB's time constant after EN_BUF rises in the wake run, tracking
    its law's target from the run's own VREF."""
    t = post.column(cols, "time")
    rises = post.crossings(t, post.column(cols, "en_buf"), 0.5 * max(post.column(cols, "en_buf")))
    if len(rises) != 1:
        raise FitError("EN_BUF rose %d times in the wake run; once expected" % len(rises))
    code = post.column(cols, "code")[0]
    target = [vrefb_law(params, vr, code) for vr in post.column(cols, "vref")]
    return follow_tau(t, target, post.column(cols, "vrefb"), rises[0], rises[0] + 0.5e-3) * 1e6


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
    if not t_on + delay < t_release:
        raise FitError("the start-up releases before VREF_RAW leaves VSS")

    # fit the bypass while pulling and the filter once released
    tau_byp = follow_tau(t, vraw, vref, t_on + delay, t_release)
    # The buffer's input cap still draws on VREF through its 50 MOhm for a
    # few hundred us after the release, which no first-order filter follows,
    # so the filter's time constant is fitted from 0.5 ms after the release.
    tau_filt = follow_tau(t, vraw, vref, t_release + FILTER_FIT_DELAY, t_off)

    # time the power-down from 90 % to 10 % of VREF
    level = post.value_at(t, vref, t_off)
    upper = [x for x in post.crossings(t, vref, 0.9 * level, rising=False) if x > t_off]
    lower = [x for x in post.crossings(t, vref, 0.1 * level, rising=False) if x > t_off]
    if not upper or not lower or lower[0] <= upper[0]:
        raise FitError("VREF does not fall from 90 to 10 %% after EN_CORE falls")
    tau_off = (lower[0] - upper[0]) / math.log(9)

    return {"t_delay_us": delay * 1e6, "tau_core_us": tau_core * 1e6, "t_release_us": (t_release - t_on) * 1e6,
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


def run_model_buffered(run_dir, params_path, point, code, wait):
    """VREFB of the model at one point and code (the testbench's +en_buf)."""
    vvp = os.path.join(run_dir, "burl_model_tb.vvp")
    log = os.path.join(run_dir, "model_tb_buffered.log")
    points_path = os.path.join(run_dir, "model_points_buffered.txt")
    with open(points_path, "w") as fh:
        fh.write("%g %g %g\n" % (point[0], point[1], wait))
    with open(log, "w") as fh:
        done = subprocess.run(["vvp", "-n", vvp, "+burl_params=" + params_path, "+points=" + points_path,
                               "+en_buf", "+code=%d" % code], cwd=run_dir, stdout=fh, stderr=subprocess.STDOUT)
    with open(log) as fh:
        text = fh.read()
    if done.returncode != 0 or "burl_model_tb: done" not in text:
        raise post.BenchError("the buffered model run failed, see %s" % log)
    lines = [l.split() for l in text.splitlines() if l.startswith("buffered ")]
    if len(lines) != 1 or len(lines[0]) != 5:
        raise post.BenchError("the buffered model run printed %d VREFB lines, see %s" % (len(lines), log))
    try:
        supply, temp, got_code, vrefb = (float(x) for x in lines[0][1:])
    except ValueError:
        raise post.BenchError("unreadable VREFB line in %s" % log)
    if abs(supply - point[0]) > 1e-3 or abs(temp - point[1]) > 1e-3 or got_code != code:
        raise post.BenchError("the buffered model run answered another point, see %s" % log)
    return vrefb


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
        others = [(p, c) for p, c in zip(FIT_POINTS, FIT_CODES) if not same(p, (vdd, temp))]
        wake_code = [c for p, c in zip(FIT_POINTS, FIT_CODES) if same(p, (vdd, temp))] or [FIT_CODES[0]]
        runs = [wake_run(vdd, temp, wake_code[0])] + [point_run(p[0], p[1], c) for p, c in others]
        runs.append(point_run(*CHECK, CHECK_CODE, name="check", title="settled VREF and VREFB, held out of the fit,"))
        print("model: %d ngspice runs at %s, %d at a time" % (len(runs), corner, RUNS_AT_ONCE), flush=True)
        simulate_all(run_dir, runs, header, netlist)

        # fit the settled level and the supply current
        points = [read_point(run_dir, "wake", vdd, temp)]
        points += [read_point(run_dir, run_name(*p), *p) for p, _ in others]
        for v, t, vref, idd in points:
            print("model: transistors at %g V, %g C: VREF %.6f V, %.2f nA" % (v, t, vref, idd * 1e9))
        params, worst = fit_static(points)
        print("model: settled VREF fits the %d points within %.3f mV" % (len(points), worst * 1e3))

        # fit the buffered output's law and offset
        buffered = [read_buffered(run_dir, "wake")]
        buffered += [read_buffered(run_dir, run_name(*p)) for p, _ in others]
        for code, vr, vb, idd in buffered:
            print("model: transistors at code %d: VREF %.6f V, VREFB %.6f V, buffer %.2f nA"
                  % (code, vr, vb, idd * 1e9))
        buffer_params, worst_b = fit_buffer(buffered)
        params.update(buffer_params)
        print("model: settled VREFB fits the %d points within %.3f mV" % (len(buffered), worst_b * 1e3))

        # fit the dynamics
        wake = post.read_table(os.path.join(run_dir, "wake.dat"))
        params.update(fit_wake(wake))
        params["tau_buf_us"] = fit_buffer_wake(wake, params)
        params_path = os.path.join(run_dir, "burl_%s.params" % corner)
        write_params(params_path, params, [
            "BURL real-number model, corner %s (process %s), fitted by benches/model.py"
            % (corner, os.environ.get("SIGNOFF_PROCESS", corner)),
            "settled terms fitted at %s" % ", ".join("%g V %g C" % (v, t) for v, t, _, _ in points),
            "dynamics fitted to a wake at %g V, %g C" % (vdd, temp),
            "VREFB law fitted at codes %s" % ", ".join("%d" % b[0] for b in buffered)])
        params = read_params(params_path)
        for name in PARAMETERS:
            print("model: fitted %s %.6g" % (name, params[name]))

        # read the held-out point
        check_vref = read_point(run_dir, "check", *CHECK)[2]
        check_vrefb = read_buffered(run_dir, "check")[2]

        # run the model in Icarus
        points, wait = model_points(params)
        model = run_model(run_dir, params_path, points, wait)
        model_b = run_model_buffered(run_dir, params_path, CHECK, CHECK_CODE,
                                     wait + 25 * params["tau_buf_us"])
        print("model: at %g V, %g C the transistors give %.6f V, the model %.6f V"
              % (CHECK[0], CHECK[1], check_vref, model[CHECK]))
        print("model: at code %d the transistors give VREFB %.6f V, the model %.6f V"
              % (CHECK_CODE, check_vrefb, model_b))
        temps = list(range(0, 71))
        figures = [
            ("err_mv", abs(model[CHECK] - check_vref) * 1e3),
            ("errb_mv", abs(model_b - check_vrefb) * 1e3),
            ("gain_code0", 1.0 / params["trim_frac0"]),
            ("vrefb_offset_mv", params["vrefb_offset_v"] * 1e3),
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
