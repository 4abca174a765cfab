#!/usr/bin/env python3
"""Nodesets of the settled macro, from the op_dump runs (make nodesets)."""
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import post  # noqa: E402

# the three locked corners: supply and VDDL; the nodesets interpolate in VDDL,
# which tells the corners apart, so that each corner gets its own levels
CORNERS = {"tt": (3.3, 1.2), "slow": (2.0, 1.08), "fast": (3.6, 1.32)}
RAIL = 1e-4  # V, a node this close to a rail at every corner is that rail
FILTER_CHAIN = re.compile(r"xdut\.xbuf\.(r\d+|vf)$")  # the buffer's input filter, at VREF

# nets that the parameters ns_buf, ns_byp and ns_code set, rail to rail
SWITCHED = {
    "xdut.enh": "{vdd}", "xdut.enhb": "0", "xdut.enlb": "0",
    "xdut.byph": "{ns_byp*vdd}", "xdut.byphb": "{(1-ns_byp)*vdd}", "xdut.bypl": "{(1-ns_byp)*vddl}",
    "xdut.ebh": "{ns_buf*vdd}", "xdut.ebhb": "{(1-ns_buf)*vdd}", "xdut.eblb": "{(1-ns_buf)*vddl}",
}
for bit in range(6):
    SWITCHED["xdut.t%dh" % bit] = "{ns_b%d*vdd}" % bit
    SWITCHED["xdut.t%dhb" % bit] = "{(1-ns_b%d)*vdd}" % bit
    SWITCHED["xdut.t%dl" % bit] = "{(1-ns_b%d)*vddl}" % bit

# nets left to Newton: the devices' and capacitors' inner nodes, thermal
# nodes of the resistors among them
SKIP = (".dt", "#", ".1)")
SKIP_END = ".1"

# the divider's nets follow VREFB, whose gain is 370 / (327 - code); the
# dumps hold code 31 with the buffer on
DUMP_CODE = 31
GAIN_FROM_DUMP = "(327-%d)/(327-ns_code)" % DUMP_CODE


def last_point(path):
    raw = post.read_raw(path)
    return {name[2:-1]: values[-1] for name, values in raw.items() if name.startswith("v(")}


def lagrange(values):
    """An expression in vddl through the three corners' values."""
    xs = [CORNERS[c][1] for c in CORNERS]
    terms = []
    for i, corner in enumerate(CORNERS):
        den = 1.0
        for j in range(3):
            if j != i:
                den *= xs[i] - xs[j]
        num = "*".join("(vddl-%g)" % xs[j] for j in range(3) if j != i)
        terms.append("%.6g*%s" % (values[corner] / den, num))
    return "+".join(terms).replace("+-", "-")


def level(values):
    """The expression of one net's settled level at the three corners."""
    if all(abs(values[c] - CORNERS[c][0]) < RAIL for c in CORNERS):
        return "vdd"
    if all(abs(values[c]) < RAIL for c in CORNERS):
        return "0"
    if all(abs(values[c] - CORNERS[c][1]) < RAIL for c in CORNERS):
        return "vddl"
    if all(values[c] > CORNERS[c][0] / 2 for c in CORNERS):
        return "vdd-(%s)" % lagrange({c: CORNERS[c][0] - values[c] for c in CORNERS})
    return lagrange(values)


def schematic_name(net):
    """The drawn core's net names as the schematic gives them; a net that the
    schematic does not name is left out (None)."""
    if net.startswith("xdut.xcore.net_"):
        return None
    if net.startswith("xdut.xcore."):
        inner = net[len("xdut.xcore."):]
        for block in ("xbias_xota_", "xbias_", "xstack_"):
            if inner.startswith(block):
                return "xdut.xcore." + block[:-1].replace("_", ".") + "." + inner[len(block):]
    return net


def nodesets(dumps, nets, mode):
    """(net, expression) for every net of one buffer mode."""
    lines = []
    for net in nets:
        if not (net.startswith("xdut.") or net in ("vref", "vrefb")) or any(s in net for s in SKIP) \
                or net.endswith(SKIP_END):
            continue
        if net in SWITCHED:
            lines.append((net, SWITCHED[net]))
            continue
        values = {c: dumps[mode, c][net] for c in CORNERS}
        expr = level(values)
        # Leave the off buffer's inner nets to Newton: its pair's common
        # source floats on leakage, and a level taken from the end of a
        # transient is no DC solution, so a nodeset there sent Newton away
        # from the released state at slow.
        if mode == "off" and net.startswith("xdut.xbuf.") and expr not in ("0", "vdd", "vddl") \
                and not FILTER_CHAIN.match(net):
            continue
        if mode == "on" and (net.startswith("xdut.xtrim.") or net == "vrefb") and expr not in ("0", "vdd", "vddl"):
            expr = "(%s)*%s" % (expr, GAIN_FROM_DUMP)
        lines.append((net, "{%s}" % expr))
    return lines


def main(argv):
    if len(argv) != 6:
        print("usage: gen_nodesets.py DUMP_FOLDER ON_INC OFF_INC OPEN_INC TAP_INC")
        return 2
    folder = argv[1]
    dumps = {}
    for mode in ("on", "off"):
        for corner in CORNERS:
            path = os.path.join(folder, corner, "op_dump_%s.raw" % mode)
            print("gen_nodesets: reading %s" % path)
            dumps[mode, corner] = last_point(path)
    nets = sorted(set(dumps["on", "tt"]) & set(dumps["off", "tt"]))
    missing = [net for net in SWITCHED if net not in nets]
    if missing:
        print("gen_nodesets: the dumps lack %s" % ", ".join(missing))
        return 1
    bits = [".param ns_b%d={floor(ns_code/%d)-2*floor(ns_code/%d)}" % (b, 2 ** b, 2 ** (b + 1)) for b in range(6)]

    # the macro with the buffer on and off; the stab bench's copy (schematic
    # core, VB a port, buffer off); the stab_buf bench's copy (FB a port,
    # buffer on). A nodeset on a net that a copy does not have is an error
    # in ngspice, so each copy gets its own file.
    copies = ((argv[2], "on", lambda n: n), (argv[3], "off", lambda n: n),
              (argv[4], "off", lambda n: None if n == "xdut.vb" else schematic_name(n)),
              (argv[5], "on", lambda n: None if n == "xdut.fb" else n))
    for path, mode, rename in copies:
        lines = nodesets(dumps, nets, mode)
        named = dict(lines)
        head = ["* Generated by scripts/gen_nodesets.py from the op_dump runs (make nodesets). Do not edit.",
                "* Nodesets of the enabled, released macro with the buffer %s at the three corners," % mode,
                "* interpolated in VDDL; a bench sets ns_byp (1 bypass closed) and ns_code first.",
                "* Newton needs more than the default 100 iterations at slow.",
                ".option itl1=1000",
                ".param ns_buf=%d" % (mode == "on")]
        # VB and FB as parameters too, for the benches that break the loops there
        levels = [".param ns_vb=%s ns_fb=%s" % (named["xdut.vb"], named.get("xdut.fb", "0"))]
        kept = [(rename(net), expr) for net, expr in lines if rename(net)]
        with open(path, "w") as fh:
            fh.write("\n".join(head + bits + levels) + "\n")
            for net, expr in kept:
                fh.write(".nodeset v(%s)=%s\n" % (net, expr))
        print("gen_nodesets: %d nodesets in %s" % (len(kept), path))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
