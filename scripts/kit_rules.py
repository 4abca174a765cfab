# Latch-up and wide-metal spacing rules

import os
import sys

import klayout.db as db

# kit layers (layer, datatype), from sg13g2.lyp
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL1 = (8, 0)
METAL2_TO_5 = [(10, 0), (30, 0), (50, 0), (67, 0)]
TOPMETAL2 = (134, 0)

# LU.b reach (um) and disc facets
LU_B_REACH = 20.0
DISC_POINTS = 128

# width above, parallel run above, minimum space (um)
M1_WIDE = (0.3, 1.0, 0.22)
MX_WIDE = (0.39, 1.0, 0.24)
M_10UM = (10.0, 10.0, 0.6)
TM2_WIDE = (5.0, 50.0, 5.0)


class RuleError(Exception):
    pass


def load_top(path, top_name):
    # read the GDS
    if not os.path.isfile(path):
        raise RuleError("no such file: %s" % path)
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError("cannot read %s: %s" % (path, error))

    # pick and flatten the top cell
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise RuleError("%s has no cell %s" % (path, top_name))
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleError("%s has %d top cells, name one" % (path, len(tops)))
        top = tops[0]

    top.flatten(True)
    return layout, top


def lu_b_violations(regions, layout):
    # derive N+ and ties as the kit deck does
    outside_pwell = regions[NWELL] + regions[PWELL_BLOCK]
    n_plus = regions[ACTIV] - regions[PSD] - regions[NSD_BLOCK] - outside_pwell
    ties = (regions[ACTIV] & regions[PSD]) - outside_pwell

    # Grow the ties by a disc, not by the deck's octagon sizing, which
    # reaches 21.6 um at 22.5 degrees. The disc's corners lie on the 20 um
    # circle, so the reach falls short by at most 6 nm.
    radius = round(LU_B_REACH / layout.dbu)
    disc = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), DISC_POINTS)
    reach = ties.minkowski_sum(disc)

    # Count every N+ area with any part beyond the reach. The deck flags only
    # N+ that no grown tie touches.
    beyond = n_plus - reach
    return n_plus.merged().interacting(beyond).count()


def wide_space_violations(metal, wide_source, rule, layout):
    width, run, space = rule
    half = round(width / 2 / layout.dbu)
    wide = wide_source.sized(-half).sized(half)

    # Check with shielding off. The wide part's edges coincide with the
    # metal's own, so with shielding two wide lines hide each other (the kit
    # deck misses that case). Each pair is then found from both sides, and
    # the markers are merged before counting.
    pairs = metal.separation_check(
        wide,
        round(space / layout.dbu),
        metrics=db.Region.Euclidian,
        min_projection=round(run / layout.dbu) + 1,
        shielded=False,
    )
    return pairs.polygons().merged().count()


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: kit_rules.py GDS [TOPCELL]", file=sys.stderr)
        return 2

    # open the layout
    path = argv[1]
    top_name = argv[2] if len(argv) == 3 else None

    try:
        layout, top = load_top(path, top_name)
    except RuleError as error:
        print("kit_rules: %s" % error, file=sys.stderr)
        return 1
    print("kit_rules: %s, cell %s" % (path, top.name), flush=True)

    # read the flat layers
    pairs = [ACTIV, NSD_BLOCK, PSD, IND, NWELL, PWELL_BLOCK, METAL1] + METAL2_TO_5 + [TOPMETAL2]
    regions = {}
    for layer, datatype in pairs:
        regions[(layer, datatype)] = db.Region(top.shapes(layout.layer(layer, datatype)))
    checked = sum(region.count() for region in regions.values())
    if checked == 0:
        print("kit_rules: %s has no shapes on the checked layers" % top.name, file=sys.stderr)
        return 1
    print("checked_shapes = %d" % checked, flush=True)

    # check LU.b
    print("lu_b_violations = %d" % lu_b_violations(regions, layout), flush=True)

    # check M1.e and M2.e to M5.e
    metal1 = regions[METAL1]
    count = wide_space_violations(metal1, metal1, M1_WIDE, layout)
    print("m1_wide_space_violations = %d" % count, flush=True)
    count = 0
    for pair in METAL2_TO_5:
        count += wide_space_violations(regions[pair], regions[pair], MX_WIDE, layout)
    print("mx_wide_space_violations = %d" % count, flush=True)

    # check M1.f to M5.f
    count = 0
    for pair in [METAL1] + METAL2_TO_5:
        count += wide_space_violations(regions[pair], regions[pair], M_10UM, layout)
    print("m_10um_space_violations = %d" % count, flush=True)

    # check TM2.bR, leaving inductors out of the wide part
    topmetal2 = regions[TOPMETAL2]
    count = wide_space_violations(topmetal2, topmetal2 - regions[IND], TM2_WIDE, layout)
    print("tm2_wide_space_violations = %d" % count, flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
