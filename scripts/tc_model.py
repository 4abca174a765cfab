#!/usr/bin/env python3
"""VREF of the real-number model over 0 to 70 C in 1 C steps, per corner"""
import os
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import post  # noqa: E402

CORNERS = ("tt", "slow", "fast")
SUPPLIES = (2.0, 3.3, 3.6)
WAIT_US = 5000


def run_corner(corner, out):
    params = os.path.abspath("model/burl_%s.params" % corner)
    if not os.path.isfile(params):
        raise SystemExit("tc_model: no %s" % params)

    # write the points: every supply at every whole degree
    points = os.path.join(out, "points_%s.txt" % corner)
    with open(points, "w") as handle:
        for supply in SUPPLIES:
            for temp in range(0, 71):
                handle.write("%.3f %.1f %d\n" % (supply, temp, WAIT_US))

    # run the model testbench
    vvp = os.path.join(out, "burl_model_tb.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", vvp, "model/burl_model.sv", "model/burl_model_tb.sv"], check=True)
    done = subprocess.run(["vvp", "-n", vvp, "+burl_params=" + params, "+points=" + points],
                          capture_output=True, text=True)
    if done.returncode != 0 or "burl_model_tb: done" not in done.stdout:
        raise SystemExit("tc_model: the model run at %s failed:\n%s" % (corner, done.stdout + done.stderr))

    # collect VREF against temperature for each supply
    curves = {}
    for line in done.stdout.splitlines():
        if line.startswith("point "):
            supply, temp, vref, _ = (float(x) for x in line.split()[1:])
            curves.setdefault(round(supply, 3), []).append((temp, vref))
    table = os.path.join(out, "vref_%s.txt" % corner)
    with open(table, "w") as handle:
        handle.write("# model VREF (V) at %s: temperature, then VDD %s\n" % (corner, " ".join("%.1f" % s for s in SUPPLIES)))
        for index in range(71):
            handle.write("%d %s\n" % (index, " ".join("%.6f" % curves[s][index][1] for s in SUPPLIES)))
    for supply in SUPPLIES:
        temps = [p[0] for p in curves[supply]]
        vrefs = [p[1] for p in curves[supply]]
        if len(temps) != 71:
            raise SystemExit("tc_model: %d of 71 temperatures at %s, %.1f V" % (len(temps), corner, supply))
        print("tc_model: %s %.1f V: %.1f ppm/C, VREF %.4f to %.4f V" % (corner, supply, post.box_tc_ppm(temps, vrefs), min(vrefs), max(vrefs)))


def main():
    out = os.path.join("build", "tc_model")
    os.makedirs(out, exist_ok=True)
    for corner in CORNERS:
        run_corner(corner, out)


if __name__ == "__main__":
    main()
