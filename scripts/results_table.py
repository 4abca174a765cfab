#!/usr/bin/env python3
"""Types out the README's table of results from a signoff run.

Reads the run's spec/values.csv (every row's figure at every corner) and the
configuration's rows (limits, units), and prints a markdown table: row,
limit, figure at tt, slow and fast, and where it comes from. Usage:

  python3 scripts/results_table.py build/signoff/burl/spec/values.csv RUN_NAME

A row with no value at a corner prints 'not measured'; a row that the run
does not judge at a corner prints a dash.
"""
import csv
import sys
import tomllib

CORNERS = ("tt", "slow", "fast")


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
    values = {}
    with open(argv[1]) as fh:
        for rec in csv.DictReader(fh):
            corner = rec["where"].split(",")[0].split()[0]
            values[(rec["row"], corner)] = (float(rec["value"]), rec["netlist"])
    rows = rows_of(["signoff/burl.limits.toml", "signoff/burl.toml"])
    print("| row | limit | tt | slow | fast | from |")
    print("|---|---|---|---|---|---|")
    for row in rows:
        corners = row.get("corners", list(CORNERS))
        cells, source = [], set()
        for c in CORNERS:
            if c not in corners:
                cells.append("-")
            elif (row["name"], c) in values:
                v, netlist = values[(row["name"], c)]
                cells.append("%.4g" % v)
                source.add(netlist)
            else:
                cells.append("not measured")
        where = ", ".join(sorted(source)) if source else "not built"
        print("| %s | %s | %s | %s |" % (row["name"], limit_text(row), " | ".join(cells),
                                        "%s, %s" % (where, argv[2])))


if __name__ == "__main__":
    main(sys.argv)
