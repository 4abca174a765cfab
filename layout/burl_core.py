# BURL reference core layout

import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path.append(os.path.join(KIT, "python"))
sys.path.append(os.path.join(KIT, "python", "pycell4klayout-api", "source", "python"))

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the kit's SG13_dev PCells

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "Metal3.pin": (30, 2),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]

# routing grid, um
STUB = 0.22
TRACK = 0.3
PITCH = 0.6
SPINE_PITCH = 0.8
ROW_X = 13.6
WIDTH = 262.0

# Metal3 spines, left to right
SPINES = ["VSS", "VDD", "VB", "VN", "VP", "VREF_RAW", "VD", "A", "B", "C", "D", "E", "F", "ENLB", "ENH"]
PORTS = ["VDD", "VSS", "ENH", "ENLB", "VB", "VN", "VREF_RAW", "VP"]

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("burl_core")
index = {name: layout.layer(*number) for name, number in LAYERS.items()}
spine_reach = {}


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def spine_x(net):
    return 0.6 + SPINE_PITCH * SPINES.index(net)


def reach(net, y):
    low, high = spine_reach.get(net, (y, y))
    spine_reach[net] = (min(low, y), max(high, y))


def place(name, params, x, y, rotation=0):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, False, pya.DVector(x, y))))
    return cell


def boxes(cell, layer, x, y, rotation=0):
    move = pya.DTrans(rotation, False, pya.DVector(x, y))
    region = pya.Region(cell.begin_shapes_rec(index[layer]))
    return sorted((move * poly.bbox().to_dtype(layout.dbu) for poly in region.each_merged()), key=lambda b: (b.left, b.bottom))


def via(lower, x, y):
    rect(VIAS[lower], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for metal in METALS[lower:lower + 2]:
        rect(metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def via_stack(x, y, lower, upper):
    for level in range(lower, upper):
        via(level, x, y)


def via4_array(x1, y1, x2, y2):
    for column in range(int((x2 - x1 - 0.19) / 0.6) + 1):
        for line in range(int((y2 - y1 - 0.19) / 0.6) + 1):
            rect("Via4", x1 + 0.6 * column, y1 + 0.6 * line, x1 + 0.6 * column + 0.19, y1 + 0.6 * line + 0.19)


def top_plate(x1, x2, y_plate, y_pad):
    # TopMetal1 leaves the plate to a 2 um Metal5 pad, then Via4 down to the strap under it
    rect("TopMetal1", x1, min(y_plate, y_pad), x2, max(y_plate, y_pad + 2.0))
    rect("Metal5", x1, y_pad, x2, y_pad + 2.0)
    for column in range(int((x2 - x1 - 1.62) / 1.0) + 1):
        rect("TopVia1", x1 + 0.6 + column, y_pad + 0.79, x1 + 1.02 + column, y_pad + 1.21)
    via4_array(x1 + 0.2, y_pad + 0.2, x2 - 0.2, y_pad + 1.8)


class Mos:
    def __init__(self, name, kind, w, l, ng, x, y):
        self.name = name
        self.cell = place("pmosHV" if kind == "pmos" else "nmosHV", {"w": w, "l": l, "ng": str(ng)}, x, y)
        self.strips = boxes(self.cell, "Metal1", x, y)
        self.gates = boxes(self.cell, "GatPoly", x, y)
        activ = boxes(self.cell, "Activ", x, y)
        self.left = min(b.left for b in activ)
        self.right = max(b.right for b in activ)
        self.bottom = y
        self.top = max(b.top for b in activ)
        self.ng = ng


class Row:
    """Devices on one baseline, Metal2 tracks above and below them, and tie strips outside the tracks.

    Every terminal drops a Metal1 stub to its net's track, or to the tie strip when it is the tie's net.
    Sources (even strips) go down and drains (odd strips) go up unless a single-finger device says otherwise.
    """

    def __init__(self, y_tie, tie_below, top_nets, bottom_nets, pmos=False):
        self.tie_below = tie_below
        self.y_tie_below = y_tie
        self.top_nets = top_nets
        self.pmos = pmos
        self.bottom_track = {net: y_tie + 0.55 + PITCH * i for i, net in enumerate(bottom_nets)}
        self.y = snap(max(self.bottom_track.values(), default=y_tie + 0.25) + 1.52)
        self.devices = []
        self.stubs = []
        self.x = ROW_X

    def add(self, name, kind, w, l, ng=1, gate=None, source=None, drain=None, source_up=False, drain_up=True, gap=0.7):
        device = Mos(name, kind, w, l, ng, self.x, self.y)
        device.nets = {"gate": gate, "source": source, "drain": drain}
        device.sides = {"source": source_up, "drain": drain_up}
        self.devices.append(device)
        self.x = device.right + gap
        return device

    def finish(self, tie_above=None):
        self.tie_above = tie_above
        self.y_top = max(d.top for d in self.devices)
        self.top_track = {net: self.y_top + 1.52 + PITCH * i for i, net in enumerate(self.top_nets)}
        self.y_tie_above = snap(max(self.top_track.values(), default=self.y_top + 1.1) + 0.55)
        for device in self.devices:
            self.wire(device)
        self.tracks()
        self.oxide()
        return self.y_tie_above

    def wire(self, device):
        top, bottom = device.top, device.bottom
        gate_x = (device.gates[0].left + device.gates[0].right) / 2

        # join the gate fingers above the active area, contact over the first
        rect("GatPoly", device.gates[0].left, top + 0.18, device.gates[-1].right, top + 0.48)
        rect("Cont", gate_x - 0.08, top + 0.25, gate_x + 0.08, top + 0.41)
        rect("Metal1", gate_x - 0.13, top + 0.25, gate_x + 0.13, top + 0.41)

        # comb the source and drain strips
        strips = device.strips
        groups = {"source": strips[0::2], "drain": strips[1::2]} if device.ng > 1 else \
            {"source": [strips[0]], "drain": [strips[1]]}
        diode = device.nets["gate"] == device.nets["drain"] and device.sides["drain"]
        combs = {}
        for terminal, members in groups.items():
            up = device.sides[terminal]
            level = top + 0.66 if up else bottom - 0.92
            for strip in members:
                rect("Metal1", strip.left, top if up else bottom, strip.right, top + 0.92 if up else bottom - 0.92)
            left = gate_x - STUB / 2 if diode and terminal == "drain" else members[0].left
            if len(members) > 1 or members[-1].right - left > 0.2:
                rect("Metal1", left, level, members[-1].right, level + 0.26)
            middle = members[len(members) // 2]
            combs[terminal] = ((middle.left + middle.right) / 2, level + 0.26 if up else level, up)

        # drop the stubs, a diode's gate straight onto its drain comb
        if diode:
            rect("Metal1", gate_x - STUB / 2, top + 0.25, gate_x + STUB / 2, top + 0.92)
        else:
            self.stub(device.nets["gate"], gate_x, top + 0.25, True)
        for terminal, (x, y, up) in combs.items():
            self.stub(device.nets[terminal], x, y, up)

    def stub(self, net, x, y, up):
        if net == (self.tie_above if up else self.tie_below):
            rect("Metal1", x - STUB / 2, y, x + STUB / 2, self.y_tie_above + 0.3 if up else self.y_tie_below - 0.3)
            return
        track = (self.top_track if up else self.bottom_track)[net]
        rect("Metal1", x - STUB / 2, y, x + STUB / 2, track + 0.145 if up else track - 0.145)
        rect("Via1", x - 0.095, track - 0.095, x + 0.095, track + 0.095)
        self.stubs.append((net, up, x))

    def tracks(self):
        for up, table in ((True, self.top_track), (False, self.bottom_track)):
            for net, y in table.items():
                xs = [x for name, side, x in self.stubs if name == net and side == up]
                if not xs:
                    raise SystemExit(f"burl_core: track {net} has no stub")
                left = min(xs) - 0.16
                if net in SPINES:
                    left = spine_x(net) - 0.15
                    rect("Via2", spine_x(net) - 0.095, y - 0.095, spine_x(net) + 0.095, y + 0.095)
                    reach(net, y)
                rect("Metal2", left, y - TRACK / 2, max(xs) + 0.16, y + TRACK / 2)

    def oxide(self):
        # One oxide box over the row: the cells' own boxes leave gaps under TGO.e's 0.86 um.
        # The PMOS cell's box reaches 0.62 um past its active area, the NMOS cell's 0.52 um.
        margin = 0.62 if self.pmos else 0.52
        left = min(d.left for d in self.devices) - margin
        right = max(d.right for d in self.devices) + margin
        rect("ThickGateOx", left, self.y - margin, right, self.y_top + 0.82)
        if self.pmos:
            rect("pSD", left + 0.44, self.y - 0.4, right - 0.44, self.y_top + 0.78)


def tie(y, width, net):
    if net == "VSS":
        place("ptap1", {"w": f"{width}u", "l": "0.78u"}, ROW_X, y)
        height = 0.78
    else:
        place("ntap1", {"w": f"{width}u", "l": "1u"}, ROW_X, y)
        height = 1.0
    rect("Metal1", spine_x(net) - 0.2, y, ROW_X + width, y + height)
    via_stack(spine_x(net), y + height / 2, 0, 2)
    reach(net, y + height / 2)
    return y + height


def stack_row(y, pair, diode_net, single_gate, single_drain, source):
    row = Row(y, "VSS", sorted({diode_net, single_gate, single_drain}, key=SPINES.index), [source])
    units = ["dummy"] + [f"{pair[0]}_{i:02d}" for i in range(1, 7)] + [pair[1]] + \
        [f"{pair[0]}_{i:02d}" for i in range(7, 13)] + ["dummy"]
    for name in units:
        if name == "dummy":
            nets = {"gate": "VSS", "source": "VSS", "drain": "VSS"}
        elif name == pair[1]:
            nets = {"gate": single_gate, "source": source, "drain": single_drain}
        else:
            nets = {"gate": diode_net, "source": source, "drain": diode_net}
        row.add(name, "nmos", "2.4u", "1.5u", 8, **nets, gap=0.66)
    return row


# ---- MN18 base device
# Drawn as eight 4-finger parts in parallel, two to a row; LVS merges them into the schematic's 32 fingers.
print("burl_core: placing MN18")
y = tie(0.0, WIDTH, "VSS")
for part in range(4):
    row = Row(y, "VSS", ["A", "B"], [])
    row.add(f"MN18_{2 * part + 1}", "nmos", "1.2u", "32u", 4, gate="A", source="VSS", drain="B", gap=1.2)
    row.add(f"MN18_{2 * part + 2}", "nmos", "1.2u", "32u", 4, gate="A", source="VSS", drain="B")
    y = tie(row.finish("VSS"), WIDTH, "VSS")

# ---- 12:1 pairs, 6 + 1 + 6 between dummies
print("burl_core: placing the 12:1 pairs")
for pair, diode_net, single_gate, single_drain, source in [
        (("MN12", "MN13"), "A", "C", "D", "B"),
        (("MN14", "MN15"), "C", "E", "F", "D"),
        (("MN16", "MN17"), "E", "VREF_RAW", "VREF_RAW", "F")]:
    row = stack_row(y, pair, diode_net, single_gate, single_drain, source)
    y = tie(row.finish("VSS"), WIDTH, "VSS")

# ---- bias NMOS: MN5 inside MN6 (4 + 1 + 4), between dummies
print("burl_core: placing the bias generator")
row = Row(y, "VSS", ["VSS", "VB", "VN", "VP", "VREF_RAW", "VD", "ENLB", "S7C"], ["S7", "S7B", "S7D", "CS", "VN"])
dummy = {"gate": "VSS", "source": "VSS", "drain": "VSS"}
row.add("MN6_dummy_left", "nmos", "4u", "4u", **dummy)
for name in ["MN6A", "MN6B", "MN6C", "MN6D", "MN5", "MN6E", "MN6F", "MN6G", "MN6H"]:
    if name == "MN5":
        row.add(name, "nmos", "4u", "4u", gate="VN", source="VSS", drain="VN")
    else:
        row.add(name, "nmos", "4u", "4u", gate="VN", source="S7", drain="VP")
row.add("MN6_dummy_right", "nmos", "4u", "4u", **dummy, gap=2.0)

# MN7 string S7, S7B, S7C, S7D, VSS
row.add("MN7A", "nmos", "0.5u", "11.25u", gate="VREF_RAW", source="S7", drain="S7B", drain_up=False)
row.add("MN7B", "nmos", "0.5u", "11.25u", gate="VREF_RAW", source="S7B", drain="S7C")
row.add("MN7C", "nmos", "0.5u", "11.25u", gate="VREF_RAW", source="S7C", drain="S7D", source_up=True, drain_up=False)
row.add("MN7D", "nmos", "0.5u", "11.25u", gate="VREF_RAW", source="S7D", drain="VSS", drain_up=False, gap=2.0)

# OTA pair 1-2-2-1 between dummies, then the tail
# XM1 and XM2 are drawn as single 8 um fingers so that they interleave; LVS merges each pair of fingers.
row.add("XM_dummy_left", "nmos", "8u", "0.5u", **dummy)
row.add("XM1A", "nmos", "8u", "0.5u", gate="VP", source="CS", drain="VD")
row.add("XM2A", "nmos", "8u", "0.5u", gate="VN", source="CS", drain="VB")
row.add("XM2B", "nmos", "8u", "0.5u", gate="VN", source="CS", drain="VB")
row.add("XM1B", "nmos", "8u", "0.5u", gate="VP", source="CS", drain="VD")
row.add("XM_dummy_right", "nmos", "8u", "0.5u", **dummy, gap=1.2)
row.add("XM0", "nmos", "1u", "16u", gate="VN", source="VSS", drain="CS", drain_up=False, gap=1.2)

# off switches and the VP clamp
row.add("XMS1", "nmos", "0.5u", "1u", gate="ENLB", source="VSS", drain="VP")
row.add("XMN1", "nmos", "0.5u", "1u", gate="ENLB", source="VSS", drain="VN")
row.add("XMNOFF", "nmos", "0.5u", "1u", gate="ENLB", source="VSS", drain="VREF_RAW")
row.add("XMCL", "nmos", "0.5u", "1u", gate="VP", source="VN", drain="VP")
y = row.finish(None)

# ---- PMOS: MP10, MP11 and the four legs interleaved between dummies, OTA load, VB switch
print("burl_core: placing the PMOS mirrors")
y_well = y + 1.6
row = Row(y_well + 1.6, "VDD", ["VDD", "VB", "ENH", "VN", "VP", "VREF_RAW", "VD", "A", "C", "E"], [], pmos=True)
dummy = {"gate": "VDD", "source": "VDD", "drain": "VDD"}
row.add("MP_dummy_left", "pmos", "4u", "4u", **dummy, gap=0.8)
for name, drain in [("MP16", "A"), ("MP10", "VN"), ("MP17", "C"), ("MP18", "E"), ("MP11", "VP"), ("MP19", "VREF_RAW")]:
    row.add(name, "pmos", "4u", "4u", gate="VB", source="VDD", drain=drain, gap=0.8)
row.add("MP_dummy_right", "pmos", "4u", "4u", **dummy, gap=2.0)
row.add("XM3", "pmos", "0.5u", "4u", gate="VD", source="VDD", drain="VD", gap=0.8)
row.add("XM4", "pmos", "0.5u", "4u", gate="VD", source="VDD", drain="VB", gap=2.0)
row.add("XMP1", "pmos", "0.5u", "1u", gate="ENH", source="VDD", drain="VB")
well_right = row.devices[-1].right + 1.0
tie(y_well + 0.6, well_right - ROW_X, "VDD")
rect("NWell", ROW_X - 0.6, y_well, well_right + 0.6, max(d.top for d in row.devices) + 1.0)
y = row.finish(None)

# ---- Metal4 straps under and over the capacitors
print("burl_core: placing CDD, Cm and Rz")
y_strap = y + 1.0
straps = {"VB": y_strap, "VP": y_strap + 2.6}
y_cap = y_strap + 5.6
y_vdd = y_cap + 0.6 + 45 + 0.6 + 3.4
straps["VDD"] = y_vdd
for net, level in straps.items():
    rect("Metal4", spine_x(net) - 0.2, level, ROW_X + WIDTH, level + 2.0)
    via(2, spine_x(net), level + 1.0)
    reach(net, level + 1.0)

# CDD: top plate up to the VDD strap, bottom plate down to the VB strap
x = ROW_X + 0.6
for name in ["CDD1", "CDD2"]:
    place("cmim", {"w": "45u", "l": "45u"}, x, y_cap + 0.6)
    rect("Metal5", x + 5, y_strap, x + 40, y_cap + 1)
    via4_array(x + 5.2, y_strap + 0.2, x + 39.8, y_strap + 1.8)
    top_plate(x + 10, x + 35, y_cap + 40, y_vdd)
    x += 48.2

# Cm: top plate down to the VB strap, bottom plate across to Rz
place("cmim", {"w": "26u", "l": "26u"}, x, y_cap + 0.6)
top_plate(x + 8, x + 18, y_cap + 10, y_strap)
cm_right = x + 26.6

# Rz turned so that both ends face Cm (the kit's l is one of its 34 segments)
x = cm_right + 3.0
rz = place("rhigh", {"w": "0.5u", "l": "100u", "b": "33"}, x + 0.75, y_cap + 24, 3)
vp_end, vz_end = sorted(boxes(rz, "Metal1", x + 0.75, y_cap + 24, 3), key=lambda b: b.bottom)
vz, vp = vz_end.center(), vp_end.center()
via_stack(vz.x, vz.y, 0, 4)
rect("Metal5", cm_right - 1.0, vz.y - 0.6, vz.x + 0.3, vz.y + 0.6)
via_stack(vp.x, vp.y, 0, 3)
rect("Metal4", vp.x - 0.3, straps["VP"], vp.x + 0.3, vp.y + 0.2)

# ---- spines and port labels
print("burl_core: drawing spines and labels")
y_top = y_vdd + 3.0
for net in SPINES:
    low, high = spine_reach[net]
    rect("Metal3", spine_x(net) - 0.15, low - 0.3, spine_x(net) + 0.15, y_top + 0.3 if net in PORTS else high + 0.3)
for net in PORTS:
    x = spine_x(net)
    rect("Metal3.pin", x - 0.15, y_top - 1.0, x + 0.15, y_top + 0.3)
    top.shapes(index["Metal3.pin"]).insert(pya.DText(net, pya.DTrans(pya.DVector(x, y_top - 0.35))))

# ---- write
out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/burl_core.gds"
os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
layout.write(out)
box = top.dbbox()
print(f"burl_core: {box.width():.1f} x {box.height():.1f} um written to {out}")
