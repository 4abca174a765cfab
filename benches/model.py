#!/usr/bin/env python3
"""BURL model bench: fit and check of the real-number model."""
import concurrent.futures
import math
import os
import re
import resource
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import post  # noqa: E402


PARAMETERS = ("vref0_v", "line_v_per_v", "tc1_v_per_c", "tc2_v_per_c2", "line_tc_v_per_v_c",
              "t_delay_us", "tau_core_us", "t_release_us", "tau_byp_us", "tau_filt_us", "tau_off_us",
              "iq0_na", "iq_line_na_per_v", "iq_tc_na_per_c", "ioff_na",
              "trim_frac0", "trim_frac_step", "vrefb_offset_v", "tau_buf_us", "idd_buf_na")

# The settled terms come from DC sweeps that start at the corner's own
# supply and temperature, the one point where the nodesets are exact, and
# step from there, each point starting from the last. A sweep runs the
# temperature from the corner to an end of TEMP_RANGE while a B source folds
# the supply to and fro between the ends of VDD_RANGE at ZIGZAG_SLOPE, so
# that one sweep spans both. The check point is reached by a sweep with the
# supply linear in temperature, and held out of the fit.
VDD_RANGE = (2.0, 3.6)
TEMP_RANGE = (0.0, 70.0)
ZIGZAG_SLOPE = 0.1     # V/C
TEMP_STEP_MAX = 2.5    # C, largest step of a temperature sweep
CHECK = (2.7, 45.0)
VDD_REF, TEMP_REF = 3.3, 27.0
# A sweep's step is cut by a part in 1e12, because ngspice drops a last
# point that a rounded step carries past the sweep's end.
SHORT_STEP = 1 - 1e-12

# Trim codes: the sweeps take FIT_CODES in turn, and each code left over
# gets an operating point at the corner. The check's code is held out of
# the fit too.
FIT_CODES = (0, 31, 63)
CHECK_CODE = 37
WAKE_CODE = 31

# Every sweep runs with the buffer on. The buffer and the divider draw VDD
# through these devices of burl_buf alone (tests/test_model_fit.py holds the
# list to the schematic), so the supply current with the buffer off is the
# macro's less theirs. At tt this matched sweeps with the buffer off to 2 pA
# at codes 0 to 37, and the rest of the macro draws 0.6 nA less at code 63,
# so the folded sweeps take the lower codes. It spares the operating point
# with the buffer off, which took 73 to 343 Newton iterations (13 to 75 s)
# from benches/settled_off.inc.
BUFFER_SUPPLY = ("xm3a", "xm4a", "xm5", "xmp0")
IQ_CODE_SPREAD = 1e-9  # A, the unbuffered current may differ this much between codes

# The wake powers up from 0 V and enables at EN_RISE. The filter is fitted
# from FILTER_FIT_DELAY after the start-up's release up to T_BUF, where
# EN_BUF rises; the buffer is fitted over the BUF_WINDOW after that. The
# macro powers down at T_OFF, and the off current is the mean over the
# run's last IOFF_WINDOW. The filter's own bench runs the same wake up to
# T_BUF.
EN_RISE = 50e-6
T_BUF = 0.6e-3
BUF_WINDOW = 0.5e-3
T_OFF = T_BUF + BUF_WINDOW + 10e-6
IOFF_WINDOW = 0.1e-3
T_WAKE_END = T_OFF + 0.3e-3
FILTER_FIT_DELAY = 50e-6     # s, from the release to the start of the filter's fit
FILTER_WINDOW_MIN = 0.1e-3   # s, shortest filter fit that the bench accepts

RESIDUAL_MAX = 1.0e-3    # V, worst misfit of the settled VREF at the fit points
RESIDUAL_B_MAX = 1.5e-3  # V, worst misfit of the settled VREFB at the fit points
STEP = "1u"              # the wake's timestep bound
SETTLED_INC = "benches/settled.inc"
RUNS_AT_ONCE = 2


class FitError(Exception):
    pass


HEAD = """BURL model: {title}
.include {header}
.include {netlist}
.include {top}
{blocks}
.include {stdcells}
"""

WAKE = HEAD + """* the run's own temperature, over the header's
.temp {temp}

* supplies from 0 in 20 us; EN_CORE through the kit's buffer on VDDL, BYP held
* low, so the start-up's own bypass and then the filter carry VREF
vdd vdd 0 pwl(0 0 20u {vdd})
vddl vddl 0 pwl(0 0 20u {{vddl}})
ven ens 0 pwl({en_pwl})
xben en_core ens vddl 0 sg13g2_buf_1
vbyp byps 0 0
xbbyp byp byps vddl 0 sg13g2_buf_1
cen en_core 0 10f
cbyp byp 0 10f

* EN_BUF through the kit's buffer, the code held on the pins
venb enbs 0 {enb_source}
xbbuf en_buf enbs vddl 0 sg13g2_buf_1
cenbuf en_buf 0 10f
{code_sources}

* the macro and its loads
xdut vdd vddl 0 en_core byp en_buf t0 t1 t2 t3 t4 t5 vref vrefb burl
cload vref 0 2p
cloadb vrefb 0 10p

.control
set wr_singlescale
set wr_vecnames
save v(vref) v(vrefb) v(en_buf) v(xdut.vref_raw) v(xdut.sua) v(en_core) v(vdd) i(vdd) @n.xdut.xstart.xmp3.nsg13_hv_pmos[ids]
save v(xdut.xbuf.vf)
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
let vf = v(xdut.xbuf.vf)
let code = 0*time + {code}
wrdata wake.dat vref vref_raw sua en_core vdd idd icopy vrefb en_buf vf code
.endc
.end
"""

SETTLED = HEAD + """.param ns_byp=0 ns_code={code}
.include {settled}
.param {code_params}

* supply: the corner's own, folded between 2.0 and 3.6 V with the temperature
* while node zig is 1, or moved linearly by node slope (V/C)
vzig zig 0 0
vslope slope 0 0
bsup sup 0 v = {vdd} + v(slope)*(temper - {temp}) + v(zig)*({fold} - {vdd})
vdd vdd sup 0
vddl vddl 0 {{vddl}}

* EN_CORE and EN_BUF high and BYP low through the kit's buffers on VDDL
ven ens 0 {{vddl}}
xben en_core ens vddl 0 sg13g2_buf_1
vbyp byps 0 0
xbbyp byp byps vddl 0 sg13g2_buf_1
venb enbs 0 {{vddl}}
xbbuf en_buf enbs vddl 0 sg13g2_buf_1
cen en_core 0 10f
cbyp byp 0 10f
cenbuf en_buf 0 10f

* the code
{code_pins}

* the macro and its loads
xdut vdd vddl 0 en_core byp en_buf t0 t1 t2 t3 t4 t5 vref vrefb burl
cload vref 0 2p
cloadb vrefb 0 10p

* the temperature, read back at each point
btemp tk 0 v=temper
rtemp tk 0 1meg

.control
set wr_singlescale
set wr_vecnames
{sweeps}
.endc
.end
"""

SWEEP = """
* {name}: {what}
{code_change}alter vzig dc = {zig}
alter vslope dc = {slope:.17g}
.include {save}
save v(vref) v(vrefb) v(tk) i(vdd) {buffer_saves}
{analysis}
set settled_tag = {name}
.include {check}
let vsup = v(vdd)
let temp = v(tk)
let vref = v(vref)
let vrefb = v(vrefb)
let idd = -i(vdd)
let ibuf = {buffer_sum}
wrdata {name}.dat vsup temp vref vrefb vref_raw idd ibuf
"""

SETTLED_COLUMNS = ("vsup", "temp", "vref", "vrefb", "vref_raw", "idd", "ibuf")


# ---- runs -----------------------------------------------------------------------

def pwl(points):
    return " ".join(x if isinstance(x, str) else "%.6g" % x for point in points for x in point)


def same_point(a, b, tol=1e-6):
    return abs(a[0] - b[0]) < tol and abs(a[1] - b[1]) < tol


def code_sources(code):
    """The code's pins held at VDDL or VSS."""
    return "\n".join("vt%d t%d 0 %s" % (bit, bit, "{vddl}" if code >> bit & 1 else "0") for bit in range(6))


def wake_run(vdd, temp, full=True):
    """The wake from 0 V at the corner's own point. The full wake goes on to
    the power-down; the short one ends where the filter's fit ends."""
    enable = [(0, 0), (EN_RISE, 0), (EN_RISE + 20e-9, "{vddl}")]
    buffer = [(0, 0), (T_BUF, 0), (T_BUF + 20e-9, "{vddl}")]
    if not full:
        return {"name": "wake", "title": "wake to the end of the filter's fit at %g V, %g C"
                % (vdd, temp), "vdd": vdd, "temp": temp, "en_pwl": pwl(enable),
                "enb_source": "pwl(%s)" % pwl(buffer), "stop": T_BUF}
    down = [(T_OFF, "{vddl}"), (T_OFF + 20e-9, 0)]
    return {"name": "wake", "title": "wake, buffer and power-down at %g V, %g C" % (vdd, temp),
            "vdd": vdd, "temp": temp, "en_pwl": pwl(enable + down), "enb_source": "pwl(%s)" % pwl(buffer + down),
            "stop": T_WAKE_END}


def wake_deck(run, header, netlist):
    return WAKE.format(title=run["title"], header=header, netlist=netlist, top=os.path.abspath("spice/burl.spice"),
                       blocks=post.MACRO_BLOCKS, stdcells=post.STDCELLS, temp="%g" % run["temp"],
                       vdd="%g" % run["vdd"], en_pwl=run["en_pwl"], enb_source=run["enb_source"],
                       code_sources=code_sources(WAKE_CODE), step=STEP, stop="%.6g" % run["stop"],
                       code=WAKE_CODE)


def zigzag_supply(vdd, temp, t):
    """The supply of a folded sweep at temperature t: it starts at the
    corner (vdd, temp), rises with the temperature at ZIGZAG_SLOPE and folds
    back at the ends of VDD_RANGE."""
    low, span = VDD_RANGE[0], VDD_RANGE[1] - VDD_RANGE[0]
    x = (vdd - low + ZIGZAG_SLOPE * (t - temp)) % (2 * span)
    return low + span - abs(x - span)


def fold_expression(vdd, temp):
    """zigzag_supply as the B source's expression in temper."""
    low, span = VDD_RANGE[0], VDD_RANGE[1] - VDD_RANGE[0]
    x = "(%.9g + %.9g*(temper - %.9g))" % (vdd - low, ZIGZAG_SLOPE, temp)
    return "(%.9g - abs(%s - %.9g*floor(%s/%.9g) - %.9g))" % (low + span, x, 2 * span, x, 2 * span, span)


def temperature_sweep(name, corner, t_end, code, supply):
    """A DC sweep of the temperature from the corner to t_end; supply is
    ("fold",) or ("line", slope in V/C)."""
    vdd, temp = corner
    steps = max(1, int(math.ceil(abs(t_end - temp) / TEMP_STEP_MAX - 1e-9)))
    if supply[0] == "fold":
        end, zig, slope = (zigzag_supply(vdd, temp, t_end), t_end), 1, 0.0
    else:
        end, zig, slope = (vdd + supply[1] * (t_end - temp), t_end), 0, supply[1]
    return {"name": name, "start": corner, "end": end, "code": code, "zig": zig, "slope": slope,
            "analysis": "dc temp %.9g %.9g %.17g" % (temp, t_end, (t_end - temp) / steps * SHORT_STEP),
            "points": steps + 1}


def operating_point(name, corner, code):
    return {"name": name, "start": corner, "end": corner, "code": code, "zig": 0, "slope": 0.0,
            "analysis": "op", "points": 1}


def fold_ends(temp):
    """The ends of TEMP_RANGE away from the corner's temperature, the
    farthest first."""
    ends = [t for t in TEMP_RANGE if abs(t - temp) > 1e-6]
    if not ends:
        raise FitError("the temperature range has no length")
    return sorted(ends, key=lambda t: -abs(t - temp))


def settled_run(vdd, temp):
    """The settled deck: a folded sweep to each end of the temperature
    range at FIT_CODES in turn, an operating point at the corner for each
    code left over, and the sweep to the check point at CHECK_CODE."""
    corner = (vdd, temp)
    if same_point(corner, CHECK):
        raise FitError("the corner sits on the check point %g V, %g C, which the fit must not use" % CHECK)
    if abs(CHECK[1] - temp) < 1e-6:
        raise FitError("the corner's temperature is the check point's, so no temperature sweep reaches it")
    ends = fold_ends(temp)
    sweeps = [temperature_sweep("fold%d" % k, corner, t, code, ("fold",))
              for k, (t, code) in enumerate(zip(ends, FIT_CODES))]
    sweeps += [operating_point("code%d" % code, corner, code) for code in FIT_CODES[len(ends):]]
    slope = (CHECK[0] - vdd) / (CHECK[1] - temp)
    sweeps.append(temperature_sweep("check", corner, CHECK[1], CHECK_CODE, ("line", slope)))
    return {"name": "settled", "sweeps": sweeps, "vdd": vdd, "temp": temp}


def code_params(code):
    return " ".join("b%d=%d" % (bit, code >> bit & 1) for bit in range(6))


def settled_deck(run, header, netlist):
    """Each sweep starts at the corner. A change of code sets the nodesets'
    ns_code with the pins' bits and reloads the circuit (reset), so that the
    nodesets follow."""
    probes = ["@n.xdut.xbuf.%s.nsg13_hv_pmos[ids]" % name for name in BUFFER_SUPPLY]
    texts, code = [], run["sweeps"][0]["code"]
    for item in run["sweeps"]:
        change = ""
        if item["code"] != code:
            code = item["code"]
            change = "".join("alterparam %s\n" % word for word in ("ns_code=%d" % code,) + tuple(
                code_params(code).split())) + "reset\n"
        if item["analysis"] == "op":
            what = "the corner at code %d" % item["code"]
        else:
            what = "%s to %g V, %g C at code %d" % ("folded" if item["zig"] else "straight", item["end"][0],
                                                  item["end"][1], item["code"])
        texts.append(SWEEP.format(name=item["name"], what=what, code_change=change, zig=item["zig"],
                                  slope=item["slope"], save=os.path.abspath("benches/settled_save.inc"),
                                  buffer_saves=" ".join(probes), analysis=item["analysis"],
                                  check=os.path.abspath("benches/settled_check.inc"),
                                  buffer_sum=" + ".join("abs(%s)" % probe for probe in probes)))
    pins = "\n".join("vt%d t%d 0 {b%d*vddl}" % (bit, bit, bit) for bit in range(6))
    title = "settled VREF, VREFB and supply current from the settled start at %g V, %g C" % (
        run["vdd"], run["temp"])
    first = run["sweeps"][0]["code"]
    return SETTLED.format(title=title, header=header, netlist=netlist, top=os.path.abspath("spice/burl.spice"),
                          blocks=post.MACRO_BLOCKS, stdcells=post.STDCELLS, code=first,
                          settled=os.path.abspath(SETTLED_INC), code_params=code_params(first),
                          vdd="%g" % run["vdd"], temp="%g" % run["temp"],
                          fold=fold_expression(run["vdd"], run["temp"]), code_pins=pins, sweeps="".join(texts))


def simulate(run_dir, name, deck, label="model"):
    """Run one deck in its own folder; returns None, or the reason it failed."""
    folder = os.path.join(run_dir, name)
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as fh:
        fh.write(deck)
    log = os.path.join(folder, "run.log")
    with open(log, "w") as fh:
        child = subprocess.Popen(["ngspice", "-b", path], cwd=folder, stdout=fh, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(child.pid, 0)
    child.returncode = os.waitstatus_to_exitcode(status)
    with open(log, errors="replace") as fh:
        text = fh.read()
    if "Timestep too small" in text:
        return "the timestep collapsed in %s, see %s" % (name, log)
    if child.returncode != 0 or re.search(r"^Error|simulation\(s\) aborted", text, re.M):
        return "ngspice failed on %s, see %s" % (name, log)
    print("%s: %s done, %.0f core-seconds" % (label, name, usage.ru_utime + usage.ru_stime), flush=True)
    return None


def simulate_all(run_dir, decks, label="model"):
    """Run (name, deck) pairs, RUNS_AT_ONCE at a time, in their order."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=RUNS_AT_ONCE) as pool:
        reasons = list(pool.map(lambda item: simulate(run_dir, *item, label=label), decks))
    failures = [reason for reason in reasons if reason]
    if failures:
        raise post.BenchError(failures[0])


# ---- transistor figures -------------------------------------------------------------

def read_sweep(folder, item):
    """Rows (vdd, temp, vref, vrefb, vref_raw, idd, ibuf) of one sweep,
    checked against its start, end, path and number of points."""
    cols = post.read_table(os.path.join(folder, item["name"] + ".dat"))
    rows = list(zip(*(post.column(cols, name) for name in SETTLED_COLUMNS)))
    if len(rows) != item["points"]:
        raise post.BenchError("%s: %d of %d points" % (item["name"], len(rows), item["points"]))
    (v0, t0) = item["start"]
    for row in rows:
        if item["zig"]:
            supply = zigzag_supply(v0, t0, row[1])
        else:
            supply = v0 + item["slope"] * (row[1] - t0)
        if abs(row[0] - supply) > 1e-3:
            raise post.BenchError("%s: %.4f V at %.3f C, off the sweep's path (%.4f V)"
                                  % (item["name"], row[0], row[1], supply))
    for row, point in ((rows[0], item["start"]), (rows[-1], item["end"])):
        if not same_point(row[:2], point, 1e-3):
            raise post.BenchError("%s: a point at %.4f V, %.3f C, not %g V, %g C"
                                  % (item["name"], row[0], row[1], point[0], point[1]))
    return rows


def unique_points(tables):
    """Rows of several sweeps from one corner, the corner once."""
    rows = []
    for k, table in enumerate(tables):
        rows += table if k == 0 else table[1:]
    return rows


def unbuffered_current(tables):
    """The supply current less the buffer's at the corner, the first row of
    every table, which must not follow the code."""
    currents = [table[0][5] - table[0][6] for table in tables]
    if max(currents) - min(currents) > IQ_CODE_SPREAD:
        raise post.BenchError("the supply current less the buffer's spans %.3f nA over the codes at the corner: "
                              "a device on VDD is missing from BUFFER_SUPPLY" % ((max(currents) - min(currents)) * 1e9))
    return currents[0]


def buffered_points(tables, codes):
    """(code, VREF, VREFB, buffer's supply current) at every point."""
    points = []
    for rows, code in zip(tables, codes):
        for vdd, temp, vref, vrefb, _, _, ibuf in rows:
            if not 0.8 * post.VREFB_TARGET <= vrefb <= 1.25 * post.VREFB_TARGET:
                raise post.BenchError("code %d: buffer dead, VREFB %.4f V at %.4f V, %.3f C" % (code, vrefb, vdd, temp))
            points.append((code, vref, vrefb, ibuf))
    return points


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


def fit_static(vref_points, iq_points):
    """VREF terms from (vdd, temp, vref) points and supply-current terms
    from (vdd, temp, idd) points."""
    vref = least_squares([static_terms(v, t) for v, t, _ in vref_points], [p[2] for p in vref_points])
    iq = least_squares([[1.0, v - VDD_REF, t - TEMP_REF] for v, t, _ in iq_points], [p[2] * 1e9 for p in iq_points])
    params = dict(zip(("vref0_v", "line_v_per_v", "tc1_v_per_c", "tc2_v_per_c2", "line_tc_v_per_v_c"), vref))
    params.update(zip(("iq0_na", "iq_line_na_per_v", "iq_tc_na_per_c"), iq))
    worst = max(abs(settled_vref(params, v, t) - y) for v, t, y in vref_points)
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
    by least squares at each try. idd_buf_na is the mean over the codes of
    each code's mean idd."""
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
    # the buffer's current rises with VREFB, so each code counts once
    codes = sorted({p[0] for p in points})
    means = [sum(p[3] for p in points if p[0] == c) / sum(1 for p in points if p[0] == c) for c in codes]
    params["idd_buf_na"] = sum(means) / len(means) * 1e9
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
    return follow_tau(t, target, post.column(cols, "vrefb"), rises[0], rises[0] + BUF_WINDOW) * 1e6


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


def wake_release(cols):
    """EN_CORE's rise and the start-up's release (its last falling edge of
    SUA while enabled) in a wake run."""
    t = post.column(cols, "time")
    en, sua, vdd = post.column(cols, "en_core"), post.column(cols, "sua"), post.column(cols, "vdd")
    rises = post.crossings(t, en, 0.5 * max(en))
    if len(rises) != 1:
        raise FitError("EN_CORE rose %d times; once expected" % len(rises))
    falls = post.crossings(t, en, 0.5 * max(en), rising=False)
    t_end = falls[0] if falls else t[-1]
    released = [x for x in post.crossings(t, [a - 0.5 * b for a, b in zip(sua, vdd)], 0.0, rising=False)
                if rises[0] < x < t_end]
    if not released:
        raise FitError("the start-up never released its bypass")
    return rises[0], released[-1]


def filter_taus(t, vraw, vref, vf, t0, t1):
    """Time constants of dVREF/dt = (VREF_RAW - VREF) / tau_filt -
    (VREF - VF) / tau_load over [t0, t1]: VREF's change against the
    integrals of both gaps, least squares. The second term is the draw of
    the buffer's input filter (50 MOhm to VF) on VREF."""
    ts, raw = post._clip(t, vraw, t0, t1)
    _, out = post._clip(t, vref, t0, t1)
    _, load = post._clip(t, vf, t0, t1)
    gap, draw = 0.0, 0.0
    s11 = s12 = s22 = y1 = y2 = 0.0
    for k in range(1, len(ts)):
        step = ts[k] - ts[k - 1]
        gap += step * ((raw[k] - out[k]) + (raw[k - 1] - out[k - 1])) / 2
        draw -= step * ((out[k] - load[k]) + (out[k - 1] - load[k - 1])) / 2
        change = out[k] - out[0]
        s11, s12, s22 = s11 + gap * gap, s12 + gap * draw, s22 + draw * draw
        y1, y2 = y1 + gap * change, y2 + draw * change
    det = s11 * s22 - s12 * s12
    if det <= 0 or s11 <= 0:
        raise FitError("no tracking between %.4g and %.4g ms" % (t0 * 1e3, t1 * 1e3))
    rate_filt, rate_load = (y1 * s22 - y2 * s12) / det, (s11 * y2 - s12 * y1) / det
    if rate_filt <= 0:
        raise FitError("VREF does not follow VREF_RAW between %.4g and %.4g ms" % (t0 * 1e3, t1 * 1e3))
    return 1.0 / rate_filt, (1.0 / rate_load if rate_load > 0 else math.inf)


def fit_filter(cols, t_end=T_BUF):
    """The filter's time constant over FILTER_FIT_DELAY after the release
    up to t_end, on a live core."""
    t = post.column(cols, "time")
    if t[-1] < t_end - 1e-9:
        raise FitError("the run ends at %.4f ms, before the filter's fit ends" % (t[-1] * 1e3))
    t_end = min(t_end, t[-1])
    _, t_release = wake_release(cols)
    t_start = t_release + FILTER_FIT_DELAY
    if t_end - t_start < FILTER_WINDOW_MIN:
        raise FitError("the release at %.3f ms leaves %.3f ms for the filter's fit (at least %.2f ms)"
                       % (t_release * 1e3, (t_end - t_start) * 1e3, FILTER_WINDOW_MIN * 1e3))
    vraw = post.column(cols, "vref_raw")
    icopy = [abs(x) for x in post.column(cols, "icopy")]
    post.check_alive(post.mean_window(t, vraw, t_start, t_end), post.mean_window(t, icopy, t_start, t_end))
    return filter_taus(t, vraw, post.column(cols, "vref"), post.column(cols, "vf"), t_start, t_end)[0]


def fit_wake(cols, final):
    """Dynamic parameters from the full wake: EN_CORE rises with BYP low,
    EN_BUF rises at T_BUF, both fall at T_OFF, and the run goes on off to
    its end. final is VREF_RAW's settled level at the run's supply and
    temperature."""
    t = post.column(cols, "time")
    vraw, vref = post.column(cols, "vref_raw"), post.column(cols, "vref")
    en = post.column(cols, "en_core")
    falls = post.crossings(t, en, 0.5 * max(en), rising=False)
    if len(falls) != 1:
        raise FitError("EN_CORE fell %d times; once expected" % len(falls))
    t_on, t_release = wake_release(cols)
    t_off = falls[0]
    if not t_on < T_BUF < t_off:
        raise FitError("EN_CORE is not high from its rise through %.3f ms" % (T_BUF * 1e3))
    if t[-1] - t_off < IOFF_WINDOW + 0.1e-3:
        raise FitError("the run ends %.3g ms after EN_CORE falls" % ((t[-1] - t_off) * 1e3))
    if not post.ALIVE_VREF[0] <= final <= post.ALIVE_VREF[1]:
        raise post.BenchError("settled VREF_RAW %.4f V outside %.2f..%.2f V"
                              % (final, post.ALIVE_VREF[0], post.ALIVE_VREF[1]))

    # time the delay to 1 % of VREF_RAW's level, then fit the rise up to the power-down
    leave = [x for x in post.crossings(t, vraw, 0.01 * final) if x > t_on]
    if not leave or leave[0] > t_release:
        raise FitError("VREF_RAW never rises after EN_CORE")
    delay = leave[0] - t_on
    on = [k for k, x in enumerate(t) if t_on <= x <= t_off]
    tau_core = fit_rise([t[k] - t_on for k in on], [vraw[k] for k in on], final, delay)

    # fit the bypass while pulling and the filter once released
    tau_byp = follow_tau(t, vraw, vref, t_on + delay, t_release)
    tau_filt = fit_filter(cols)
    post.alive_window(cols, t_off)

    # time the power-down from 90 % to 10 % of VREF
    level = post.value_at(t, vref, t_off)
    upper = [x for x in post.crossings(t, vref, 0.9 * level, rising=False) if x > t_off]
    lower = [x for x in post.crossings(t, vref, 0.1 * level, rising=False) if x > t_off]
    if not upper or not lower or lower[0] <= upper[0]:
        raise FitError("VREF does not fall from 90 to 10 %% after EN_CORE falls")
    tau_off = (lower[0] - upper[0]) / math.log(9)

    ioff = post.mean_window(t, post.column(cols, "idd"), t[-1] - IOFF_WINDOW, t[-1])
    return {"t_delay_us": delay * 1e6, "tau_core_us": tau_core * 1e6, "t_release_us": (t_release - t_on) * 1e6,
            "tau_byp_us": tau_byp * 1e6, "tau_filt_us": tau_filt * 1e6, "tau_off_us": tau_off * 1e6,
            "ioff_na": ioff * 1e9}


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
    """The parameters of a file, as the model reads it: '#' comments,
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


# ---- benches ----------------------------------------------------------------------------

def corner_environment():
    """(run folder, header, netlist, corner, vdd, temp) from signoff's
    environment, or None."""
    run_dir = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    corner = os.environ.get("SIGNOFF_CORNER")
    try:
        vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        return None
    if not (run_dir and header and netlist and corner):
        return None
    return run_dir, header, netlist, corner, vdd, temp


def core_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def filter_bench(run_dir, header, netlist, corner, vdd, temp):
    """The wake up to the end of the filter's fit, and tau_filt_us alone."""
    run = wake_run(vdd, temp, full=False)
    print("model_wake: wake at %s to %.2f ms" % (corner, T_BUF * 1e3), flush=True)
    simulate_all(run_dir, [("wake", wake_deck(run, header, netlist))], "model_wake")
    tau_filt = fit_filter(post.read_table(os.path.join(run_dir, "wake", "wake.dat")))
    print("model_wake: %.0f core-seconds in the simulator" % core_seconds())
    return [("tau_filt_us", tau_filt * 1e6)]


def model_bench(run_dir, header, netlist, corner, vdd, temp):
    # simulate the transistors: the wake, and the sweeps from the settled start
    settled = settled_run(vdd, temp)
    decks = [("wake", wake_deck(wake_run(vdd, temp), header, netlist)),
             ("settled", settled_deck(settled, header, netlist))]
    print("model: %d ngspice runs at %s, %d at a time" % (len(decks), corner, RUNS_AT_ONCE), flush=True)
    simulate_all(run_dir, decks)

    # judge the settled start, then read the sweeps
    folder = os.path.join(run_dir, "settled")
    post.settled_start(folder)
    tables = [read_sweep(folder, item) for item in settled["sweeps"]]
    fits, codes = tables[:-1], [item["code"] for item in settled["sweeps"][:-1]]
    folds = [rows for rows, item in zip(fits, settled["sweeps"]) if item["zig"]]
    unbuffered = unbuffered_current(fits)

    # fit the settled level and the supply current less the buffer's
    points = unique_points(folds)
    params, worst = fit_static([row[:3] for row in points], [(r[0], r[1], r[5] - r[6]) for r in points])
    print("model: settled VREF fits %d points within %.3f mV; %.3f nA less the buffer at the corner"
          % (len(points), worst * 1e3, unbuffered * 1e9))

    # fit the buffered output's law and offset
    buffered = buffered_points(fits, codes)
    buffer_params, worst_b = fit_buffer(buffered)
    params.update(buffer_params)
    print("model: settled VREFB fits %d points at codes %s within %.3f mV"
          % (len(buffered), ", ".join("%d" % c for c in codes), worst_b * 1e3))

    # fit the dynamics
    cols = post.read_table(os.path.join(run_dir, "wake", "wake.dat"))
    params.update(fit_wake(cols, tables[0][0][4]))
    params["tau_buf_us"] = fit_buffer_wake(cols, params)
    params_path = os.path.join(run_dir, "burl_%s.params" % corner)
    write_params(params_path, params, [
        "BURL real-number model, corner %s (process %s), fitted by benches/model.py"
        % (corner, os.environ.get("SIGNOFF_PROCESS", corner)),
        "settled terms fitted on DC sweeps from %g V %g C to %s C, the supply folded from %g to %g V"
        % (vdd, temp, " and ".join("%g" % t for t in fold_ends(temp)), VDD_RANGE[0], VDD_RANGE[1]),
        "dynamics fitted to a wake at %g V, %g C" % (vdd, temp),
        "VREFB law fitted at codes %s" % ", ".join("%d" % c for c in codes)])
    params = read_params(params_path)
    for name in PARAMETERS:
        print("model: fitted %s %.6g" % (name, params[name]))

    # read the held-out point
    check_vref, check_vrefb = tables[-1][-1][2], tables[-1][-1][3]
    print("model: %.0f core-seconds in the simulator" % core_seconds())

    # run the model in Icarus
    points, wait = model_points(params)
    model = run_model(run_dir, params_path, points, wait)
    model_b = run_model_buffered(run_dir, params_path, CHECK, CHECK_CODE, wait + 25 * params["tau_buf_us"])
    print("model: at %g V, %g C the transistors give %.6f V, the model %.6f V"
          % (CHECK[0], CHECK[1], check_vref, model[CHECK]))
    print("model: at code %d the transistors give VREFB %.6f V, the model %.6f V"
          % (CHECK_CODE, check_vrefb, model_b))
    temps = list(range(0, 71))
    return [
        ("err_mv", abs(model[CHECK] - check_vref) * 1e3),
        ("errb_mv", abs(model_b - check_vrefb) * 1e3),
        ("gain_code0", 1.0 / params["trim_frac0"]),
        ("vrefb_offset_mv", params["vrefb_offset_v"] * 1e3),
        ("vref_v", model[(VDD_REF, TEMP_REF)]),
        ("tc_ppm", post.box_tc_ppm(temps, [model[(VDD_REF, float(x))] for x in temps])),
        ("line_mv_per_v", (model[(3.6, TEMP_REF)] - model[(2.0, TEMP_REF)]) / 1.6 * 1e3),
        ("t_delay_us", params["t_delay_us"]),
        ("tau_filt_us", params["tau_filt_us"])]


def main(argv):
    bench = argv[1] if len(argv) > 1 else "model"
    if bench not in ("model", "wake") or len(argv) > 2:
        print("usage: model.py [wake]")
        return 2
    label = "model" if bench == "model" else "model_wake"
    environment = corner_environment()
    if environment is None:
        print("%s: SIGNOFF_DIR, _HEADER, _NETLIST, _CORNER, _VDD and _TEMP must be set" % label)
        return 1
    try:
        figures = (model_bench if bench == "model" else filter_bench)(*environment)
    except (post.BenchError, FitError, OSError) as err:
        print("%s: no figure: %s" % (label, err))
        return 1
    for name, value in figures:
        post.emit(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
