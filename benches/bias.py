#!/usr/bin/env python3
"""BURL bias: MN5's branch current and MN7's VDS in the whole macro."""
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import post  # noqa: E402


DECK = """BURL bias: MN5 branch and VDS of MN7, enabled and settled
.include {header}
.include {netlist}
.include {top}
{blocks}

* supplies from 0 in 20 us; EN_CORE and BYP through the kit's buffers on
* VDDL, as in the iq bench
.include {stdcells}
vdd vdd 0 pwl(0 0 20u {{vdd}})
vddl vddl 0 pwl(0 0 20u {{vddl}})
ven ens 0 pwl(0 0 50u 0 50.02u {{vddl}})
xben en_core ens vddl 0 sg13g2_buf_1
vbyp byps 0 pwl(0 0 50u 0 50.02u {{vddl}} 1.5149m {{vddl}} 1.51492m 0)
xbbyp byp byps vddl 0 sg13g2_buf_1
cen en_core 0 10f
cbyp byp 0 10f
* the buffered output off, code 0, its pins held low; VREFB with 10 pF
vlo lo 0 0
xdut vdd vddl 0 en_core byp lo lo lo lo lo lo lo vref vrefb burl
cloadb vrefb 0 10p
cload vref 0 2p

.control
set wr_singlescale
set wr_vecnames
save v(vref) v(xdut.vref_raw) v({s7}) @{mn5}[ids] @n.xdut.xstart.xmp3.nsg13_hv_pmos[ids]
tran 2u 5m
let vref = v(vref)
let vref_raw = v(xdut.vref_raw)
let s7 = v({s7})
let ib5 = @{mn5}[ids]
let icopy = @n.xdut.xstart.xmp3.nsg13_hv_pmos[ids]
wrdata bias.dat vref vref_raw s7 ib5 icopy
.endc
.end
"""


BLOCKS = post.MACRO_BLOCKS
STDCELLS = post.STDCELLS


class NetlistError(Exception):
    pass


def params(words):
    out = {}
    for w in words:
        if "=" in w:
            k, v = w.split("=", 1)
            out[k.lower()] = v.lower()
    return out


def find_mn5(subckts, cell, vn, vss, path):
    """Hierarchical paths of MN5 (sg13_hv_nmos, drain = gate = VN, source on
    VSS, 4/4 um) and of MN7's top node S7 (source of the 4/4 um NMOS units
    gated by VN whose source is not VSS), below subcircuit 'cell'."""
    if cell not in subckts:
        raise NetlistError("no subcircuit %s in the netlist" % cell)
    mn5, s7 = [], set()
    for words in subckts[cell][1]:
        if not words[0].lower().startswith("x"):
            continue
        nodes = [w.lower() for w in words[1:] if "=" not in w]
        model, nodes = nodes[-1], nodes[:-1]
        if model == "sg13_hv_nmos" and len(nodes) == 4:
            p = params(words)
            unit = p.get("w") == "4u" and p.get("l") == "4u"
            d, g, s, _ = nodes
            if unit and d == vn and g == vn and s == vss:
                mn5.append(path + [words[0].lower()])
            elif unit and g == vn and s != vss:
                s7.add(".".join(path + [s]))
        elif model in subckts:
            ports = subckts[model][0]
            if len(ports) != len(nodes):
                raise NetlistError("%s: %d nodes for %d ports of %s"
                                   % (words[0], len(nodes), len(ports), model))
            inner = dict(zip(ports, nodes))
            sub_vn = [p for p, n in inner.items() if n == vn]
            sub_vss = [p for p, n in inner.items() if n == vss]
            if sub_vn and sub_vss:
                m, s = find_mn5(subckts, model, sub_vn[0], sub_vss[0],
                                path + [words[0].lower()])
                mn5 += m
                s7 |= s
    return mn5, s7


def probes(netlist):
    subckts = post.read_subckts(netlist)
    if "burl_core" not in subckts:
        raise NetlistError("no burl_core in %s" % netlist)
    ports = subckts["burl_core"][0]
    if "vn" not in ports or "vss" not in ports:
        raise NetlistError("burl_core has no VN or VSS port")
    mn5, s7 = find_mn5(subckts, "burl_core", "vn", "vss", [])
    if len(mn5) != 1 or len(s7) != 1:
        raise NetlistError("found %d MN5 and %d S7 nets in burl_core; one each expected"
                           % (len(mn5), len(s7)))
    device = "n.xdut.xcore." + ".".join(mn5[0]) + ".nsg13_hv_nmos"
    return device, "xdut.xcore." + s7.pop()


def main():
    run = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (run and header and netlist):
        print("bias: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
        return 1

    # find MN5 and S7 in the core as simulated (schematic or extracted)
    try:
        mn5, s7 = probes(netlist)
    except (NetlistError, post.BenchError, OSError) as err:
        print("bias: %s" % err)
        return 1
    print("bias: MN5 is %s, MN7's top node %s" % (mn5, s7))

    # simulate
    deck = os.path.join(run, "bias.sp")
    with open(deck, "w") as fh:
        fh.write(DECK.format(header=header, netlist=netlist, top=os.path.abspath("spice/burl.spice"),
                            blocks=BLOCKS, stdcells=STDCELLS,
                            mn5=mn5, s7=s7))
    log = os.path.join(run, "bias.log")
    with open(log, "w") as fh:
        done = subprocess.run(["ngspice", "-b", deck], cwd=run, stdout=fh,
                              stderr=subprocess.STDOUT)
    text = open(log).read()
    if done.returncode != 0 or re.search(r"^Error|simulation\(s\) aborted", text, re.M):
        print("bias: ngspice failed, see %s" % log)
        return 1

    # figures from a live, settled core only
    try:
        cols = post.read_table(os.path.join(run, "bias.dat"))
        t = post.column(cols, "time")
        post.alive_window(cols)
        post.settled(t, post.column(cols, "vref"))
        t0 = t[-1] - post.WINDOW
        ib = abs(post.mean_window(t, post.column(cols, "ib5"), t0, t[-1]))
        vds7 = post.mean_window(t, post.column(cols, "s7"), t0, t[-1])
    except post.BenchError as err:
        print("bias: no figure: %s" % err)
        return 1
    post.emit("ib_na", ib * 1e9)
    post.emit("vds7_mv", vds7 * 1e3)
    return 0


if __name__ == "__main__":
    sys.exit(main())
