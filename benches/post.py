#!/usr/bin/env python3
"""Figures of the BURL benches, from the tables that each deck writes.

Each deck simulates and writes its waveforms with ngspice's wrdata into its
run folder ($SIGNOFF_DIR); this script reads them and prints the bench's
figures as 'name = number' lines. It is product code: every bench judges
from its own run that the core is alive (VREF_RAW in 0.85 to 1.15 V and the
MN5 branch in 10 to 60 nA, review R4) and prints no figure otherwise, and the
start-up and wake figures hold the window, drift and never-started checks of
review R5. Anything it cannot read, or a run that fails a check, makes it
print the reason and exit 1, so the run gives no figure. The one exception
is the ramp benches' start-up time: a macro that never starts and settles
gets the run's length after the ramp as its start-up time, a lower bound
that fails the row (a start-up that never happens must fail, review R5).

Usage: python3 benches/post.py BENCH [RUN_FOLDER]
"""
import cmath
import math
import os
import struct
import sys

ALIVE_VREF = (0.85, 1.15)      # V, VREF_RAW of a live core
ALIVE_COPY = (1.5e-9, 9e-9)    # A, the start-up's mirror copy MP3 in a live core
WINDOW = 0.5e-3                # s, settled value: mean over the run's last 0.5 ms
DRIFT_MAX = 0.0005             # share, VREF may move at most 0.05 % over that window
CLOCK_PERIOD = 1.0 / 32768.0   # s, the sleep clock
VDD_MIN = 2.0                  # V, the lowest supply: ramp start-up times count from here
VREFB_TARGET = 1.200           # V, the trimmed output's level


class BenchError(Exception):
    """A run that gives no figure: unreadable data or a failed check."""


# ---- reading ----------------------------------------------------------------

# the macro's blocks other than the core, as their schematics, for the
# command benches (the core comes from $SIGNOFF_NETLIST, drawn or not)
MACRO_BLOCKS = "\n".join(".include " + os.path.abspath("spice/%s.spice" % name)
                         for name in ("burl_ls", "burl_start", "burl_filt", "burl_buf", "burl_trim"))

# the kit's standard cells, for the logic drivers
STDCELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref",
                        "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")

def read_table(path):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames).

    Complex columns come as two equal names: the second gets '.imag'.
    Returns {name: [floats]}; raises BenchError on a missing, empty, ragged
    or non-numeric file."""
    if not os.path.isfile(path):
        raise BenchError("missing data file %s" % path)
    with open(path) as fh:
        lines = [ln.split() for ln in fh if ln.strip()]
    if len(lines) < 2:
        raise BenchError("no data rows in %s" % path)
    names = []
    for name in lines[0]:
        names.append(name + ".imag" if name in names else name)
    cols = {n: [] for n in names}
    for k, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise BenchError("%s line %d has %d fields, header %d"
                             % (path, k, len(row), len(names)))
        for n, field in zip(names, row):
            try:
                x = float(field)
            except ValueError:
                raise BenchError("%s line %d: %r is not a number" % (path, k, field))
            if math.isnan(x) or math.isinf(x):
                raise BenchError("%s line %d: %r is not finite" % (path, k, field))
            cols[n].append(x)
    return cols


def column(cols, name):
    if name not in cols:
        raise BenchError("column %s missing (have %s)" % (name, ", ".join(cols)))
    return cols[name]


# ---- waveform measures --------------------------------------------------------

def _check_window(t, t0, t1):
    if not t or t1 <= t0 or t0 < t[0] - 1e-15 or t1 > t[-1] + 1e-15:
        raise BenchError("window %.6g..%.6g s lies outside the run %.6g..%.6g s"
                         % (t0, t1, t[0] if t else 0, t[-1] if t else 0))


def value_at(t, v, tx):
    """Linear interpolation of v at time tx."""
    if not t or tx < t[0] - 1e-15 or tx > t[-1] + 1e-15:
        raise BenchError("time %.6g s lies outside the run" % tx)
    if tx <= t[0]:
        return v[0]
    for k in range(1, len(t)):
        if t[k] >= tx:
            dt = t[k] - t[k - 1]
            if dt <= 0:
                return v[k]
            return v[k - 1] + (v[k] - v[k - 1]) * (tx - t[k - 1]) / dt
    raise BenchError("time %.6g s lies after the run" % tx)


def _clip(t, v, t0, t1):
    """Points of (t, v) inside [t0, t1], with interpolated end points."""
    _check_window(t, t0, t1)
    ts, vs = [t0], [value_at(t, v, t0)]
    for tk, vk in zip(t, v):
        if t0 < tk < t1:
            ts.append(tk)
            vs.append(vk)
    ts.append(t1)
    vs.append(value_at(t, v, t1))
    return ts, vs


def mean_window(t, v, t0, t1):
    """Time-weighted (trapezoidal) mean of v over [t0, t1]."""
    ts, vs = _clip(t, v, t0, t1)
    area = sum((ts[k] - ts[k - 1]) * (vs[k] + vs[k - 1]) / 2 for k in range(1, len(ts)))
    return area / (t1 - t0)


def span_window(t, v, t0, t1):
    """Peak-to-peak of v over [t0, t1]."""
    _, vs = _clip(t, v, t0, t1)
    return max(vs) - min(vs)


def crossings(t, v, level, rising=True):
    """Times at which v crosses level in the given direction (interpolated)."""
    out = []
    for k in range(1, len(t)):
        a, b = v[k - 1] - level, v[k] - level
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            out.append(t[k - 1] + (t[k] - t[k - 1]) * (a / (a - b)))
    return out


def count_firings(sua, vdd, vdd_min=0.8):
    """How often the start-up fired: SUA is high while it pulls, at the level
    of VDD, which may still be ramping. Only points with VDD at least vdd_min
    count; SUA already high at the first of them is one firing, and every
    later rise of SUA through VDD/2 is one more."""
    s = [a - 0.5 * b for a, b in zip(sua, vdd) if b >= vdd_min]
    if not s:
        raise BenchError("VDD never reaches %.2f V" % vdd_min)
    fires = 1 if s[0] > 0 else 0
    for a, b in zip(s, s[1:]):
        if a <= 0 < b:
            fires += 1
    return fires


def settle_time(t, v, final, tol, after):
    """First time after 'after' from which v stays within tol*|final| of final.

    Raises if v is still outside the band at the end of the run."""
    band = tol * abs(final)
    last_out = None
    for tk, vk in zip(t, v):
        if tk >= after and abs(vk - final) > band:
            last_out = tk
    if last_out is None:
        return after
    if last_out >= t[-1]:
        raise BenchError("never settles within %.3g %% of %.6g V" % (tol * 100, final))
    # the first sample after the last excursion
    for tk in t:
        if tk > last_out:
            return tk
    raise BenchError("never settles")


def settled(t, v, label="VREF"):
    """Settled value over the run's last 0.5 ms, with the window and drift
    checks of review R5. Returns the mean."""
    t1 = t[-1]
    t0 = t1 - WINDOW
    final = mean_window(t, v, t0, t1)
    if not ALIVE_VREF[0] <= final <= ALIVE_VREF[1]:
        raise BenchError("%s settles at %.4f V, outside %.2f..%.2f V"
                         % (label, final, ALIVE_VREF[0], ALIVE_VREF[1]))
    drift = span_window(t, v, t0, t1) / abs(final)
    if drift > DRIFT_MAX:
        raise BenchError("%s still moves %.4f %% over the last 0.5 ms (at most %.2f %%)"
                         % (label, drift * 100, DRIFT_MAX * 100))
    return final


def settled_level(t, v, label):
    """Mean over the run's last 0.5 ms of a level that has no aliveness
    window of its own (VREFB), with the drift check of review R5."""
    final = mean_window(t, v, t[-1] - WINDOW, t[-1])
    if final <= 0 or span_window(t, v, t[-1] - WINDOW, t[-1]) / final > DRIFT_MAX:
        raise BenchError("%s still moves over the last 0.5 ms, or is not positive" % label)
    return final


def check_alive(vref_raw, icopy):
    """Review R4: a figure only from a live core. The mirror's current is seen
    through the start-up's copy MP3 (0.13 to 0.17 of the bias current over
    the corners), since the drawn core's devices have no fixed names."""
    if not ALIVE_VREF[0] <= vref_raw <= ALIVE_VREF[1]:
        raise BenchError("core dead: VREF_RAW %.4f V outside %.2f..%.2f V"
                         % (vref_raw, ALIVE_VREF[0], ALIVE_VREF[1]))
    if not ALIVE_COPY[0] <= icopy <= ALIVE_COPY[1]:
        raise BenchError("core dead: mirror copy %.3g nA outside %.1f..%.0f nA"
                         % (icopy * 1e9, ALIVE_COPY[0] * 1e9, ALIVE_COPY[1] * 1e9))


def alive_window(cols, t1=None):
    """Aliveness from a transient: means of columns vref_raw and icopy over
    the 0.5 ms that end at t1 (default: the run's end)."""
    t = column(cols, "time")
    t1 = t[-1] if t1 is None else t1
    vr = mean_window(t, column(cols, "vref_raw"), t1 - WINDOW, t1)
    icopy = mean_window(t, [abs(x) for x in column(cols, "icopy")], t1 - WINDOW, t1)
    check_alive(vr, icopy)
    return vr, icopy


SHIFTERS = ("en", "byp", "buf", "t0", "t1", "t2", "t3", "t4", "t5")
RAIL_TOL = 0.05                # V, a settled logic net within this of its rail


def settled_start(d):
    """Review R29: an operating point found from the nodesets stands only
    without ngspice's transient fallback, with the start-up released (SUA
    low, its sense X low and Y high), a live core, and every level shifter's
    outputs at the rails that its input asks for (its VDDL-side inverse AL
    low: Y at VDD and YB at VSS, and the other way round). Each table
    settled_op_*.dat is judged in every row of a DC sweep, and in its first
    point, the operating point, after a transient."""
    tables = sorted(f for f in os.listdir(d) if f.startswith("settled_op_") and f.endswith(".dat"))
    if not tables:
        raise BenchError("no settled_op_*.dat table in %s" % d)
    for table in tables:
        cols = read_table(os.path.join(d, table))
        rows = len(column(cols, "ck_vdd"))
        if "time" in cols:
            rows = 1
        for k in range(rows):
            settled_row(cols, k, "%s row %d" % (table, k + 1))
        print("post: settled start accepted in %s, %d point(s)" % (table, rows))
    log = os.path.join(d, "run.log")
    if not os.path.isfile(log):
        raise BenchError("missing ngspice log %s" % log)
    with open(log, errors="replace") as fh:
        if "Transient op started" in fh.read():
            raise BenchError("the operating point needed ngspice's transient fallback")


def settled_row(cols, k, row):
    vdd, vddl = column(cols, "ck_vdd")[k], column(cols, "ck_vddl")[k]
    check_alive(column(cols, "vref_raw")[k], abs(column(cols, "icopy")[k]))
    if not (column(cols, "ck_sua")[k] < RAIL_TOL and column(cols, "ck_suab")[k] > vdd - RAIL_TOL):
        raise BenchError("%s: the start-up still pulls (SUA %.3f V)" % (row, cols["ck_sua"][k]))
    if not (column(cols, "ck_x")[k] < 0.1 and column(cols, "ck_y")[k] > vdd - RAIL_TOL):
        raise BenchError("%s: the start-up's sense is not released (X %.3f V, Y %.3f V)"
                         % (row, cols["ck_x"][k], cols["ck_y"][k]))
    for name in SHIFTERS:
        swing, inverse = column(cols, "ls_" + name)[k], column(cols, "ls_%s_al" % name)[k]
        if inverse < RAIL_TOL:
            ok = swing > vdd - 2 * RAIL_TOL
        elif inverse > vddl - RAIL_TOL:
            ok = swing < -vdd + 2 * RAIL_TOL
        else:
            ok = False
        if not ok:
            raise BenchError("%s: level shifter %s off its rails (Y - YB %.3f V, AL %.3f V)"
                             % (row, name, swing, inverse))


def box_tc_ppm(temps, values):
    """Box-method temperature coefficient: (max - min) / (mean x span of T)."""
    if len(temps) != len(values) or len(temps) < 2:
        raise BenchError("box method needs two or more temperatures")
    span = max(temps) - min(temps)
    if span <= 0:
        raise BenchError("box method needs a temperature span")
    mean = sum(values) / len(values)
    return (max(values) - min(values)) / (mean * span) * 1e6


def worst_rejection_db(freq, re, im, fmin, fmax):
    """Worst supply rejection over [fmin, fmax] as a positive dB figure:
    min over f of -20 log10 |vout / vsupply| for a 1 V AC supply source."""
    worst = None
    for f, a, b in zip(freq, re, im):
        if fmin * (1 - 1e-9) <= f <= fmax * (1 + 1e-9):
            mag = abs(complex(a, b))
            rej = math.inf if mag == 0 else -20 * math.log10(mag)
            worst = rej if worst is None else min(worst, rej)
    if worst is None:
        raise BenchError("no AC point in %.3g..%.3g Hz" % (fmin, fmax))
    return worst


def tian_loop_gain(v1, i1, v2, i2):
    """Return ratio T of Tian's method from two injections at one break.

    The loop is cut at one net into a driver side L and a load side R,
    joined by a series source Vi (v(R) = v(L) + Vi); a shunt source Ii
    injects into R. Run 1: Vi = 1 V AC, Ii = 0. Run 2: Vi = 0, Ii = 1 A AC.
    v is v(R), i the current through Vi from R toward L (ngspice's i(Vi) for
    'Vi R L'). With D = 2 (i1 v2 - v1 i2) + v1 + i2, T = D / (1 - D); a
    negative-feedback loop has T near +|T| (phase 0) at low frequency, and
    1 + T is its return difference."""
    d = 2 * (i1 * v2 - v1 * i2) + v1 + i2
    if d == 1:
        raise BenchError("loop gain undefined (D = 1)")
    return d / (1 - d)


def phase_margin(freq, loop):
    """Phase margin (deg) and unity-gain frequency (Hz) of a return ratio T(f).

    The phase of T is unwrapped from its value at the lowest frequency,
    which must be within 45 deg of 0 (negative feedback); the margin is
    180 deg plus that phase where |T| first falls through 1."""
    if len(freq) != len(loop) or len(freq) < 2:
        raise BenchError("loop gain needs two or more points")
    mags = [abs(x) for x in loop]
    if mags[0] <= 1:
        raise BenchError("loop gain %.3g is below 1 at the lowest frequency" % mags[0])
    ph = [math.degrees(cmath.phase(loop[0]))]
    if abs(ph[0]) > 45:
        raise BenchError("loop gain phase %.1f deg at the lowest frequency: not"
                         " negative feedback" % ph[0])
    for x in loop[1:]:
        p = math.degrees(cmath.phase(x))
        while p - ph[-1] > 180:
            p -= 360
        while p - ph[-1] < -180:
            p += 360
        ph.append(p)
    for k in range(1, len(freq)):
        if mags[k - 1] > 1 >= mags[k]:
            la, lb = math.log10(mags[k - 1]), math.log10(mags[k])
            w = la / (la - lb)
            lf = math.log10(freq[k - 1]) + w * (math.log10(freq[k]) - math.log10(freq[k - 1]))
            return 180 + ph[k - 1] + w * (ph[k] - ph[k - 1]), 10 ** lf
    raise BenchError("loop gain never falls through 1 below %.3g Hz" % freq[-1])


# ---- netlists and raw files -----------------------------------------------------

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")


def read_subckts(path):
    """Subcircuits of a SPICE file: {name: (ports, [element words])}, all
    lower case, continuation lines joined and comments dropped."""
    if not os.path.isfile(path):
        raise BenchError("missing netlist %s" % path)
    subckts, current, lines = {}, None, []
    with open(path) as fh:
        for raw in fh:
            line = raw.split("$")[0].split(";")[0].rstrip().lower()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            current = words[1]
            subckts[current] = ([w for w in words[2:] if "=" not in w], [])
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            subckts[current][1].append(words)
    return subckts


def instance_nodes(words):
    """Nodes and model of an X line (parameters dropped)."""
    nodes = [w for w in words[1:] if "=" not in w]
    return nodes[:-1], nodes[-1]


def flat_mos(subckts, cell, prefix, nodes):
    """Every MOS below an instance of 'cell' at hierarchical 'prefix', whose
    ports connect to 'nodes' (flat names). Returns [(path, d, g, s, b)] with
    the flat node names that ngspice gives."""
    ports, body = subckts[cell]
    if len(ports) != len(nodes):
        raise BenchError("%s: %d nodes for %d ports of %s" % (prefix, len(nodes), len(ports), cell))
    net = dict(zip(ports, nodes))

    def flat(node):
        if node in net:
            return net[node]
        return node if node in ("0", "gnd") else prefix + "." + node

    out = []
    for words in body:
        if not words[0].startswith("x"):
            continue
        inner, model = instance_nodes(words)
        path = prefix + "." + words[0]
        if model in MOS_MODELS:
            if len(inner) != 4:
                raise BenchError("%s: a MOS with %d nodes" % (path, len(inner)))
            out.append((path,) + tuple(flat(n) for n in inner))
        elif model in subckts:
            out += flat_mos(subckts, model, path, [flat(n) for n in inner])
    return out


def read_raw(path):
    """Real vectors of an ngspice binary raw file: {name: [values]}."""
    if not os.path.isfile(path):
        raise BenchError("missing raw file %s" % path)
    with open(path, "rb") as fh:
        data = fh.read()
    mark = data.find(b"Binary:\n")
    if mark < 0:
        raise BenchError("%s is not a binary raw file" % path)
    head = data[:mark].decode("latin-1").splitlines()
    try:
        nvars = int(next(l for l in head if l.startswith("No. Variables:")).split(":")[1])
        npts = int(next(l for l in head if l.startswith("No. Points:")).split(":")[1])
        flags = next(l for l in head if l.startswith("Flags:")).split(":")[1]
        start = head.index("Variables:") + 1
    except (StopIteration, ValueError):
        raise BenchError("%s has no readable header" % path)
    if "complex" in flags:
        raise BenchError("%s holds complex data" % path)
    names = [head[start + k].split()[1].lower() for k in range(nvars)]
    body = data[mark + len(b"Binary:\n"):]
    if len(body) < 8 * nvars * npts:
        raise BenchError("%s is cut short" % path)
    values = struct.unpack("<%dd" % (nvars * npts), body[:8 * nvars * npts])
    return {n: list(values[k::nvars]) for k, n in enumerate(names)}


def node_wave(raw, node, length):
    if node in ("0", "gnd"):
        return [0.0] * length
    for key in (node, "v(%s)" % node):
        if key in raw:
            return raw[key]
    raise BenchError("node %s is not in the raw file" % node)


def worst_gate_voltage(devices, raw):
    """Largest |VGS|, |VGD| or |VGB| of any device at any time: (volts,
    device, terminal)."""
    length = len(raw["time"])
    worst = (0.0, None, None)
    for path, d, g, s, b in devices:
        vg = node_wave(raw, g, length)
        for label, node in (("source", s), ("drain", d), ("bulk", b)):
            other = node_wave(raw, node, length)
            peak = max(abs(x - y) for x, y in zip(vg, other))
            if peak > worst[0]:
                worst = (peak, path, label)
    return worst


# ---- benches ------------------------------------------------------------------

def emit(name, value):
    print("%s = %.6g" % (name, value))


def bench_tc(d):
    """Box TC of VREF and of VREFB at the picked code, from the DC sweeps of
    the temperature (tables tc_to70.dat and tc_to0.dat, one or both)."""
    points = {}
    codes = set()
    for name in ("tc_to70.dat", "tc_to0.dat"):
        if not os.path.isfile(os.path.join(d, name)):
            continue
        cols = read_table(os.path.join(d, name))
        for temp, vref, vrefb, code in zip(column(cols, "temp-sweep"), column(cols, "vref"),
                                           column(cols, "vrefb"), column(cols, "code")):
            points[round(temp, 6)] = (vref, vrefb)
            codes.add(int(round(code)))
    if not points:
        raise BenchError("no tc_to70.dat or tc_to0.dat table in %s" % d)
    temps = sorted(points)
    if temps[0] > 0.01 or temps[-1] < 69.99:
        raise BenchError("temperatures %.2f to %.2f C do not reach 0 and 70 C" % (temps[0], temps[-1]))
    if len(codes) != 1:
        raise BenchError("the sweeps ran at codes %s, one expected" % sorted(codes))
    vals = [points[x][0] for x in temps]
    bufs = [points[x][1] for x in temps]
    for x, v, b in zip(temps, vals, bufs):
        if not ALIVE_VREF[0] <= v <= ALIVE_VREF[1]:
            raise BenchError("VREF %.4f V at %g C, outside %.2f..%.2f V" % (v, x, ALIVE_VREF[0], ALIVE_VREF[1]))
        if not 0.8 * VREFB_TARGET <= b <= 1.25 * VREFB_TARGET:
            raise BenchError("buffer dead: VREFB %.4f V at %g C" % (b, x))
    emit("tc_ppm", box_tc_ppm(temps, vals))
    emit("vref_min_v", min(vals))
    emit("vref_max_v", max(vals))
    emit("tcb_ppm", box_tc_ppm(temps, bufs))
    emit("tcb_code", codes.pop())
    emit("vrefb_min_v", min(bufs))
    emit("vrefb_max_v", max(bufs))


def buffer_alive_op(cols):
    """The buffered output at an operating point: VREFB near its level."""
    vrefb = column(cols, "vrefb")[0]
    if not 0.8 * VREFB_TARGET <= vrefb <= 1.25 * VREFB_TARGET:
        raise BenchError("buffer dead: VREFB %.4f V at the operating point" % vrefb)


def bench_psrr(d):
    buffer_alive_op(read_table(os.path.join(d, "psrr_op.dat")))
    cols = read_table(os.path.join(d, "psrr.dat"))
    f = column(cols, "frequency")
    re, im = column(cols, "vref"), column(cols, "vref.imag")
    emit("psrr_min_db", worst_rejection_db(f, re, im, 0.0, 100e3))
    emit("psrr_dc_db", worst_rejection_db(f[:1], re[:1], im[:1], f[0], f[0]))
    worst = []
    for load in ("2p", "10p", "20p"):
        cols = read_table(os.path.join(d, "psrrb_%s.dat" % load))
        rej = worst_rejection_db(column(cols, "frequency"), column(cols, "vrefb"),
                                 column(cols, "vrefb.imag"), 0.0, 100e3)
        emit("psrrb_%s_db" % load, rej)
        worst.append(rej)
    emit("psrrb_min_db", min(worst))


def bench_noise(d):
    buffer_alive_op(read_table(os.path.join(d, "noise_op.dat")))
    cols = read_table(os.path.join(d, "noise.dat"))
    total = column(cols, "onoise_total")[0]
    if not total > 0:
        raise BenchError("integrated noise %.3g is not positive" % total)
    emit("vn_uvrms", total * 1e6)
    total = column(read_table(os.path.join(d, "noiseb.dat")), "onoise_total")[0]
    if not total > 0:
        raise BenchError("integrated noise at VREFB %.3g is not positive" % total)
    emit("vnb_uvrms", total * 1e6)


def bench_stab(d):
    pms = []
    for state in ("on", "off"):
        pm, ugf, gain = tian_margin(d, "stab_" + state)
        emit("pm_byp_%s_deg" % state, pm)
        emit("ugf_byp_%s_hz" % state, ugf)
        emit("dc_gain_byp_%s_db" % state, gain)
        pms.append(pm)
    emit("pm_deg", min(pms))


def tian_margin(d, prefix):
    """Phase margin (deg), unity-gain frequency (Hz) and low-frequency loop
    gain (dB) from the two injections of Tian's method at one break,
    tables PREFIX_v.dat and PREFIX_i.dat (columns vx, ix)."""
    runs = []
    for inj in ("v", "i"):
        cols = read_table(os.path.join(d, "%s_%s.dat" % (prefix, inj)))
        runs.append((column(cols, "frequency"),
                     [complex(a, b) for a, b in zip(column(cols, "vx"), column(cols, "vx.imag"))],
                     [complex(a, b) for a, b in zip(column(cols, "ix"), column(cols, "ix.imag"))]))
    (f, v1, i1), (f2, v2, i2) = runs
    if f != f2:
        raise BenchError("the two injections of %s have other frequencies" % prefix)
    loop = [tian_loop_gain(*x) for x in zip(v1, i1, v2, i2)]
    pm, ugf = phase_margin(f, loop)
    return pm, ugf, 20 * math.log10(abs(loop[0]))


def bench_stab_buf(d):
    buffer_alive_op(read_table(os.path.join(d, "stab_buf_op.dat")))
    pms = []
    for load in ("2p", "20p"):
        pm, ugf, gain = tian_margin(d, "stab_buf_" + load)
        emit("pm_%s_deg" % load, pm)
        emit("ugf_%s_hz" % load, ugf)
        emit("dc_gain_%s_db" % load, gain)
        pms.append(pm)
    emit("pm_deg", min(pms))


def supply_valid_time(t, vdd):
    """First time at which VDD reaches the lowest supply (review R10: the
    ramp benches count their start-up time from there). A ramp that ends
    exactly at 2.0 V counts from 1 mV below it."""
    for tk, vk in zip(t, vdd):
        if vk >= VDD_MIN - 1e-3:
            return tk
    raise BenchError("VDD never reaches %.2f V" % VDD_MIN)


def supply_when_settled(t, v, vdd, final, tol):
    """VDD at the moment from which v stays within tol of final for good.

    On a slow ramp VREF settles while VDD still rises, before 2.0 V, and the
    start-up time from 2.0 V reads 0; this level says how early it was."""
    return value_at(t, vdd, settle_time(t, v, final, tol, t[0]))


def bench_ramp(d):
    cols = read_table(os.path.join(d, "ramp.dat"))
    t = column(cols, "time")
    t_ramp = column(cols, "t_ramp_end")[0]
    if t[-1] - t_ramp < 3e-3:
        raise BenchError("run ends %.3g ms after the ramp; at least 3 ms needed"
                         % ((t[-1] - t_ramp) * 1e3))
    v, sua, vdd = column(cols, "vref"), column(cols, "sua"), column(cols, "vdd")
    t_valid = supply_valid_time(t, vdd)
    try:
        alive_window(cols)
        final = settled(t, v)
        t_set = settle_time(t, v, final, 0.01, t_valid)
        fires = count_firings(sua, vdd)
        if fires < 1:
            raise BenchError("the start-up never fired")
    except BenchError as err:
        # Review R5: a start-up that never happens, or a VREF that never
        # settles, fails the row. The only figure is then a lower bound on
        # the start-up time, the run's length after VDD passed 2.0 V (over
        # 3 ms), which no limit of 2 ms can pass; no other figure is printed.
        print("post: the macro did not start and settle within the run: %s" % err)
        emit("t_start_ms", (t[-1] - t_valid) * 1e3)
        return
    emit("t_start_ms", (t_set - t_valid) * 1e3)
    emit("vdd_settled_v", supply_when_settled(t, v, vdd, final, 0.01))
    emit("vref_v", final)
    emit("startup_fires", fires)


def bench_wake(d):
    cols = read_table(os.path.join(d, "wake.dat"))
    t = column(cols, "time")
    alive_window(cols)
    vddl = column(cols, "vddl_final")[0]
    e0 = crossings(t, column(cols, "en_core"), 0.5 * vddl)
    rdy = crossings(t, column(cols, "ready"), 0.5 * vddl)
    if len(e0) != 1 or len(rdy) != 1:
        raise BenchError("en_core rose %d times and READY %d times; once each expected"
                         % (len(e0), len(rdy)))
    if t[-1] - rdy[0] < 3e-3:
        raise BenchError("run ends %.3g ms after READY; at least 3 ms needed"
                         % ((t[-1] - rdy[0]) * 1e3))
    v = column(cols, "vref")
    final = settled(t, v)
    at_ready = value_at(t, v, rdy[0])
    emit("vref_v", final)
    emit("err_pct", abs(at_ready - final) / final * 100)
    emit("ready_cycles", (rdy[0] - e0[0]) / CLOCK_PERIOD)
    # the buffered output: READYB after EN_BUF with EN, and again after
    # EN_BUF falls and rises once READY is up (review R19)
    rdyb = crossings(t, column(cols, "readyb"), 0.5 * vddl)
    buf_edges = (crossings(t, column(cols, "en_buf"), 0.5 * vddl, rising=False)
                 + crossings(t, column(cols, "en_buf"), 0.5 * vddl))
    if len(rdyb) != 2 or len(buf_edges) != 3:
        raise BenchError("READYB rose %d times and EN_BUF moved %d times; 2 and 3 expected"
                         % (len(rdyb), len(buf_edges)))
    vb = column(cols, "vrefb")
    final_b = settled_level(t, vb, "VREFB")
    if not 0.8 * VREFB_TARGET <= final_b <= 1.25 * VREFB_TARGET:
        raise BenchError("buffer dead: VREFB settles at %.4f V" % final_b)
    errs = [abs(value_at(t, vb, x) - final_b) / final_b * 100 for x in rdyb]
    emit("vrefb_v", final_b)
    emit("vrefb_err_with_en_pct", errs[0])
    emit("vrefb_err_after_ready_pct", errs[1])
    emit("vrefb_err_pct", max(errs))
    emit("readyb_cycles", (rdyb[0] - e0[0]) / CLOCK_PERIOD)
    # VREF's step as EN_BUF falls and rises while enabled (the first EN_BUF
    # edge comes with EN and is not a step of a settled VREF)
    emit("vref_enbuf_step_pct", largest_step_after(t, v, sorted(buf_edges)[1:], 300e-6))
    # worst gate-oxide voltage: every MOS of the macro as simulated, from
    # the run's netlist, against every node of the run (review R12)
    subckts = read_subckts(os.path.join(d, "cells.spice"))
    subckts.update(read_subckts(os.path.join(d, "run.sp")))
    top = [w for w in (l.lower().split() for l in open(os.path.join(d, "run.sp")))
           if w and w[0] == "xdut"]
    if len(top) != 1 or "burl" not in subckts:
        raise BenchError("no single xdut instance of burl in run.sp")
    inner, model = instance_nodes(top[0])
    devices = flat_mos(subckts, model, "xdut", inner)
    if len(devices) < 100:
        raise BenchError("only %d MOS found in the macro" % len(devices))
    raw = read_raw(os.path.join(d, "wake.raw"))
    vox, device, terminal = worst_gate_voltage(devices, raw)
    vdd_max = max(node_wave(raw, "vdd", len(raw["time"])))
    print("post: worst gate voltage %.4f V, %s gate to %s, over %d MOS"
          % (vox, device, terminal, len(devices)))
    emit("vox_max_v", vox)
    emit("vox_over_vdd", vox / vdd_max)
    emit("venlb_max_v", max(column(cols, "venlb")))


def bench_novddl(d):
    for case in ("absent", "late"):
        cols = read_table(os.path.join(d, "novddl_%s.dat" % case))
        t = column(cols, "time")
        t_vddl = column(cols, "t_vddl")[0]
        idx = [k for k, tk in enumerate(t) if tk < t_vddl]
        if len(idx) < 2:
            raise BenchError("no points before VDDL rises in the %s case" % case)
        # supply current once the ramp's displacement current has passed
        t_quiet = column(cols, "t_quiet")[0]
        iv = [-cols["i(vdd)"][k] for k in idx if t[k] >= t_quiet]
        if not iv:
            raise BenchError("no quiet points before VDDL rises in the %s case" % case)
        emit("idd_novddl_%s_na" % case, max(iv) * 1e9)
        emit("enh_novddl_%s_v" % case, max(cols["enh"][k] for k in idx))
        # the buffer off and code 0 while VDDL is absent, its pins asked high
        emit("ebh_novddl_%s_v" % case, max(column(cols, "ebh")[k] for k in idx))
        emit("code_novddl_%s_v" % case, max(max(column(cols, "t0h")[k], column(cols, "t5h")[k])
                                            for k in idx))
        emit("vrefb_novddl_%s_v" % case, max(column(cols, "vrefb")[k] for k in idx))
        if case == "late":
            alive_window(cols)
            emit("vref_late_v", settled(t, column(cols, "vref")))


def bench_anystate(d):
    names = sorted((f for f in os.listdir(d)
                    if f.startswith("anystate_") and f.endswith(".dat")),
                   key=lambda f: int(f[9:-4]))
    if not names:
        raise BenchError("no anystate_*.dat tables in %s" % d)
    worst = 0.0
    for f in names:
        cols = read_table(os.path.join(d, f))
        t = column(cols, "time")
        v = column(cols, "vref")
        t_free = column(cols, "t_release")[0]
        if t[-1] - t_free < 3e-3:
            raise BenchError("%s ends %.3g ms after the release; at least 3 ms needed"
                             % (f, (t[-1] - t_free) * 1e3))
        try:
            alive_window(cols)
            final = settled(t, v)
            t_rec = settle_time(t, v, final, 0.01, t_free) - t_free
        except BenchError as err:
            # a state that never recovers gets the run's length after the
            # release, a lower bound that fails the 2 ms row
            print("post: %s did not recover and settle: %s" % (f, err))
            t_rec = t[-1] - t_free
        print("post: %s recovers in %.3f ms" % (f, t_rec * 1e3))
        worst = max(worst, t_rec)
    emit("t_recover_ms", worst * 1e3)


def ring_ratio(t, v, t_start, final):
    """Ringing of a disturbed loop's recovery, in percent.

    After t_start the signal leaves its final level, peaks, and is pulled
    back by the loop. The figure is the largest excursion past the final
    level on the other side, after the peak, over the peak's own excursion.
    A two-pole loop gives exp(-pi z / sqrt(1 - z^2)) for its damping z:
    23 % at 45 deg of phase margin (z 0.42), 9.5 % at 60 deg (z 0.6).
    Returns (peak excursion, ratio_pct)."""
    dev = [(tk, vk - final) for tk, vk in zip(t, v) if tk >= t_start]
    if len(dev) < 3:
        raise BenchError("fewer than three points after the disturbance")
    t_peak, peak = max(dev, key=lambda p: abs(p[1]))
    if peak == 0:
        raise BenchError("the disturbance moved nothing")
    back = max([-x / peak for tk, x in dev if tk > t_peak] + [0.0])
    return peak, back * 100


def bench_loopstep(d):
    cols = read_table(os.path.join(d, "loopstep.dat"))
    t = column(cols, "time")
    t_step = column(cols, "t_step")[0]
    if t[-1] - t_step < 0.8e-3:
        raise BenchError("run ends %.3g ms after the step; at least 0.8 ms needed"
                         % ((t[-1] - t_step) * 1e3))
    vb = column(cols, "vb")
    span = 0.2e-3
    final = mean_window(t, vb, t[-1] - span, t[-1])
    wander = max(span_window(t, vb, t_step - span, t_step),
                 span_window(t, vb, t[-1] - span, t[-1]))
    peak, ring = ring_ratio(t, vb, t_step, final)
    # a bump lost in VB's own wander says nothing of the loop
    if abs(peak) < 20 * wander:
        raise BenchError("VB's excursion %.3g mV is under 20x its wander of %.3g mV"
                         % (peak * 1e3, wander * 1e3))
    emit("vb_peak_mv", peak * 1e3)
    emit("vb_ring_pct", ring)


def largest_step_after(t, v, edges, span, before=10e-6):
    """Largest excursion of v within span after each edge, from its mean
    over the time 'before' ahead of that edge, in percent of that mean."""
    worst = 0.0
    for te in edges:
        ref = mean_window(t, v, te - before, te)
        _, vs = _clip(t, v, te, te + span)
        worst = max(worst, max(abs(x - ref) for x in vs) / abs(ref) * 100)
    return worst


KICK_JOINED = 80e-6            # s, how long each kick's cap stays joined
KICKS = 3


def recovery_time(t, v, t_event, span, tol, before=10e-6):
    """Time after t_event from which v stays within tol (a share) of its mean
    over the time 'before' ahead of the event, looking only up to span after
    it. One that is still outside at the end gets span itself, a lower bound."""
    ref = mean_window(t, v, t_event - before, t_event)
    ts, vs = _clip(t, v, t_event, t_event + span)
    last_out = None
    for tk, vk in zip(ts, vs):
        if abs(vk - ref) > tol * abs(ref):
            last_out = tk
    if last_out is None:
        return 0.0
    if last_out >= ts[-1]:
        return span
    return min(tk for tk in ts if tk > last_out) - t_event


def bench_bufload(d):
    """Recovery of VREFB from kicks of a discharged cap, joined every 100 us
    from t_kick; the settled level is VREFB's mean over 10 us before each."""
    cols = read_table(os.path.join(d, "bufload.dat"))
    t = column(cols, "time")
    t_kick = column(cols, "t_kick")[0]
    if t[-1] < t_kick + (KICKS - 1) * 100e-6 + KICK_JOINED:
        raise BenchError("the run ends before its last kick is over")
    vrefb = column(cols, "vrefb")
    free = mean_window(t, vrefb, t_kick - 10e-6, t_kick)
    if not 0.8 * VREFB_TARGET <= free <= 1.25 * VREFB_TARGET:
        raise BenchError("buffer dead: VREFB %.4f V before the kicks" % free)
    kicks = [recovery_time(t, vrefb, t_kick + k * 100e-6, KICK_JOINED, 0.001)
             for k in range(KICKS)]
    emit("kick_us", max(kicks) * 1e6)
    emit("kick_dip_pct", max((free - min(_clip(t, vrefb, t_kick + k * 100e-6,
                                                  t_kick + k * 100e-6 + KICK_JOINED)[1])) / free * 100
                             for k in range(KICKS)))


BENCHES = {
    "settled": settled_start, "tc": bench_tc,
    "psrr": bench_psrr, "noise": bench_noise, "stab": bench_stab,
    "ramp_fast": bench_ramp, "ramp_slow": bench_ramp, "wake": bench_wake,
    "ramp_novddl": bench_novddl, "anystate": bench_anystate,
    "loopstep": bench_loopstep,
    "bufload": bench_bufload, "stab_buf": bench_stab_buf,
}


def main(argv):
    if len(argv) < 2 or argv[1] not in BENCHES:
        print("usage: post.py {%s} [RUN_FOLDER]" % "|".join(sorted(BENCHES)))
        return 2
    d = argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        BENCHES[argv[1]](d)
    except BenchError as err:
        print("post %s: no figure: %s" % (argv[1], err))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
