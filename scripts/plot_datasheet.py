#!/usr/bin/env python3
"""Datasheet curves from a signoff sim run of benches tc, psrr, noise and trim"""
import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import post  # noqa: E402

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = (("tt", "tt, 3.3 V, 27 C"), ("slow", "ss, 2.0 V, 0 C"), ("fast", "ff, 3.6 V, 70 C"))
SOURCE = "extracted burl_core in the schematic macro, make datasheet-plots"


def corner_dir(spec, bench, corner):
    path = os.path.join(spec, bench, corner)
    if not os.path.isdir(path):
        raise SystemExit("plot_datasheet: no run folder %s" % path)
    return path


def tc_sweeps(spec, corner):
    """(temperature, VREF, VREFB, code) of the tc bench's DC sweeps."""
    path = corner_dir(spec, "tc", corner)
    points = {}
    for name in ("tc_to70.dat", "tc_to0.dat"):
        if os.path.isfile(os.path.join(path, name)):
            cols = post.read_table(os.path.join(path, name))
            for temp, vref, vrefb, code in zip(post.column(cols, "temp-sweep"), post.column(cols, "vref"),
                                               post.column(cols, "vrefb"), post.column(cols, "code")):
                points[round(temp, 6)] = (vref, vrefb, int(round(code)))
    temps = sorted(points)
    if not temps or temps[0] > 0.01 or temps[-1] < 69.99:
        raise SystemExit("plot_datasheet: the tc sweeps at %s do not reach 0 and 70 C" % corner)
    return [(x,) + points[x] for x in temps]


def vref_against_temperature(spec, out):
    fig, ax = plt.subplots(figsize=(6, 3.6))
    for corner, label in CORNERS:
        points = tc_sweeps(spec, corner)
        temps, vals = [p[0] for p in points], [p[1] for p in points]
        tc = post.box_tc_ppm(temps, vals)
        ax.plot(temps, vals, "o-", ms=3, label="%s (%.0f ppm/C)" % (label.rsplit(",", 1)[0], tc))
        print("vref_temp: %s %d temperatures, %.1f ppm/C" % (corner, len(temps), tc))
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("VREF (V)")
    ax.set_title("Settled VREF against temperature\n(%s)" % SOURCE, fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "vref_temp.png"), dpi=90)


def rejection(spec, out):
    fig, ax = plt.subplots(figsize=(6, 3.6))
    for corner, label in CORNERS:
        cols = post.read_table(os.path.join(corner_dir(spec, "psrr", corner), "psrr.dat"))
        freq = post.column(cols, "frequency")
        real, imag = post.column(cols, "vref"), post.column(cols, "vref.imag")
        db = [-20 * math.log10(math.hypot(r, i)) for r, i in zip(real, imag)]
        ax.semilogx(freq, db, label=label)
        print("psrr: %s worst %.2f dB" % (corner, min(db)))
    ax.axhline(25, color="k", lw=0.8, ls="--", label="limit 25 dB")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("supply rejection (dB)")
    ax.set_title("Supply rejection, VDD to VREF\n(%s)" % SOURCE, fontsize=9)
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "psrr.png"), dpi=90)


def noise_density(spec, out):
    fig, ax = plt.subplots(figsize=(6, 3.6))
    for corner, label in CORNERS:
        cols = post.read_table(os.path.join(corner_dir(spec, "noise", corner), "noise_density.dat"))
        freq = post.column(cols, "frequency")
        density = [x * 1e9 for x in post.column(cols, "onoise_spectrum")]
        ax.loglog(freq, density, label=label)
        print("noise: %s %.0f nV/rtHz at %.0f Hz" % (corner, density[0], freq[0]))
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("VREF noise (nV/rtHz)")
    ax.set_title("Output noise density at VREF\n(%s)" % SOURCE, fontsize=9)
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "noise.png"), dpi=90)


def vrefb_against_temperature(spec, out):
    fig, ax = plt.subplots(figsize=(6, 3.6))
    for corner, label in CORNERS:
        points = tc_sweeps(spec, corner)
        temps, vals, code = [p[0] for p in points], [p[2] for p in points], points[0][3]
        tc = post.box_tc_ppm(temps, vals)
        ax.plot(temps, vals, "o-", ms=3, label="%s, code %d (%.0f ppm/C)" % (label.rsplit(",", 1)[0], code, tc))
        print("vrefb_temp: %s code %d, %d temperatures, %.1f ppm/C" % (corner, code, len(temps), tc))
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("VREFB (V)")
    ax.set_title("VREFB against temperature at the code picked for 1.200 V\n(%s)" % SOURCE, fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "vrefb_temp.png"), dpi=90)


def vrefb_against_code(spec, out):
    fig, ax = plt.subplots(figsize=(6, 3.6))
    for corner, label in CORNERS:
        log = os.path.join(corner_dir(spec, "trim_macro", corner), "run.log")
        if not os.path.isfile(log):
            raise SystemExit("plot_datasheet: no trim_macro run at %s" % corner)
        vref, gains = None, {}
        with open(log) as fh:
            for line in fh:
                words = line.split()
                if line.startswith("trim_macro: vref "):
                    vref = float(words[2])
                elif line.startswith("trim_macro: code "):
                    gains[int(float(words[2]))] = float(words[4])
        if vref is None or sorted(gains) != list(range(64)):
            raise SystemExit("plot_datasheet: trim_macro at %s printed no whole curve" % corner)
        levels = [gains[k] * vref for k in range(64)]
        ax.plot(range(64), levels, ".-", ms=3, lw=0.8, label=label)
        print("vrefb_code: %s, %.4f to %.4f V" % (corner, levels[0], levels[-1]))
    ax.axhline(post.VREFB_TARGET, color="k", lw=0.8, ls="--", label="1.200 V")
    ax.set_xlabel("code T[5:0]")
    ax.set_ylabel("VREFB (V)")
    ax.set_title("VREFB against the trim code, nominal, VREFB/VREF x VREF\n(%s)"
                 % SOURCE.replace("make datasheet-plots", "bench trim_macro"), fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "vrefb_code.png"), dpi=90)


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: plot_datasheet.py SPEC_FOLDER OUT_FOLDER")
    vref_against_temperature(argv[1], argv[2])
    rejection(argv[1], argv[2])
    noise_density(argv[1], argv[2])
    vrefb_against_temperature(argv[1], argv[2])
    vrefb_against_code(argv[1], argv[2])


if __name__ == "__main__":
    main(sys.argv)
