#!/usr/bin/env python3
"""Types out the README's table of results from a signoff run.

Reads the run's spec/values.csv (every row's figure at every corner) and the
configuration's rows (limits, units), and prints a markdown table: row,
limit, figure at tt, slow and fast, and where it comes from. Usage:

  python3 scripts/results_table.py build/signoff/burl/spec/values.csv RUN_NAME

Where a row has several values at a corner (mismatch samples, supplies or
held states), the worst against its limit is printed; a two-sided row
prints its highest. A row with no value at a corner prints 'not measured'; a
row that the run does not judge at a corner prints a dash.
"""
import csv
import sys
import tomllib

CORNERS = ("tt", "slow", "fast")

# benches that simulate schematics only: the loop-break copy of the core and
# the block benches; every other bench runs the extracted core in the macro
SCHEMATIC_BENCHES = {"stab", "blk_bias", "blk_stack", "blk_start", "blk_filt", "blk_ls", "blk_buf", "blk_trim",
                     "blk_trim_settle"}


def rows_of(paths):
    rows = []
    for path in paths:
        with open(path, "rb") as fh:
            rows += tomllib.load(fh).get("spec", [])
    return rows


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append("at least %g" % row["min"])
    if "max" in row:
        parts.append("at most %g" % row["max"])
    unit = row.get("unit", "")
    text = ", ".join(parts) + ("" if unit in ("", "1") else " " + unit)
    return text + (" (stretch)" if row.get("stretch") else "")


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: results_table.py VALUES.csv RUN_NAME")
    rows = rows_of(["signoff/burl.limits.toml", "signoff/burl.toml"])
    sense = {row["name"]: (-1 if "min" in row and "max" not in row else 1) for row in rows}
    # keep the worst value of a row at a corner (samples, supplies, states)
    values = {}
    with open(argv[1]) as fh:
        for rec in csv.DictReader(fh):
            corner = rec["where"].split(",")[0].split()[0]
            key = (rec["row"], corner)
            v = float(rec["value"])
            old = values.get(key)
            if old is None or sense.get(rec["row"], 1) * v > sense.get(rec["row"], 1) * old[0]:
                values[key] = (v, rec["netlist"])
    print("| row | limit | tt | slow | fast | from |")
    print("|---|---|---|---|---|---|")
    for row in rows:
        corners = row.get("corners", list(CORNERS))
        cells, measured = [], False
        for c in CORNERS:
            if c not in corners:
                cells.append("-")
            elif (row["name"], c) in values:
                cells.append("%.4g" % values[(row["name"], c)][0])
                measured = True
            else:
                cells.append("not measured")
        bench = row["figure"].split(".")[0]
        if not measured:
            where = "not built"
        elif bench in SCHEMATIC_BENCHES:
            where = "schematic"
        else:
            where = "extracted core"
        print("| %s | %s | %s | %s |" % (row["name"], limit_text(row), " | ".join(cells),
                                        "%s, %s" % (where, argv[2])))


if __name__ == "__main__":
    main(sys.argv)
