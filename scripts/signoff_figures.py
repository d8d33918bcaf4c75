# ============================================================================
#  signoff_figures.py -- signoff verdicts and the figures met on the layout
# ============================================================================
"""Signoff verdicts and the figures of the rows met on the layout.

    python3 scripts/signoff_figures.py DIR CONFIG ...

Reads DIR/CONFIG/report.json and DIR/CONFIG/spec/values.csv as signoff
leaves them. Rows measured on the schematic only are not signed off and
are left out. A missing or unreadable report, a report without a verdict,
a spec check that ran without a values table, and a garbled table line
fail (exit 1).
"""
import csv
import re
import json
import os
import sys

HEADER = ["row", "where", "value", "unit", "netlist"]


class Unread(Exception):
    pass


def report(folder, config):
    path = os.path.join(folder, config, "report.json")
    if not os.path.isfile(path):
        raise Unread("no report at %s" % path)
    try:
        with open(path) as f:
            data = json.load(f)
    except (OSError, ValueError) as e:
        raise Unread("can't read %s: %s" % (path, e))
    if not isinstance(data, dict) or not isinstance(data.get("verdict"), str):
        raise Unread("%s has no verdict" % path)
    return data


def values(folder, config):
    path = os.path.join(folder, config, "spec", "values.csv")
    if not os.path.isfile(path):
        raise Unread("no values table at %s" % path)
    with open(path, newline="") as f:
        lines = list(csv.reader(f))
    if not lines or lines[0] != HEADER:
        raise Unread("%s: the header is not %s" % (path, ",".join(HEADER)))
    rows = []
    for n, cells in enumerate(lines[1:], start=2):
        if len(cells) != len(HEADER):
            raise Unread("%s line %d: %d fields, need %d" % (path, n, len(cells), len(HEADER)))
        row = dict(zip(HEADER, cells))
        try:
            float(row["value"])
        except ValueError:
            raise Unread("%s line %d: value %r is not a number" % (path, n, row["value"]))
        rows.append(row)
    return rows


def config_lines(folder, config):
    data = report(folder, config)
    try:
        return figure_lines(folder, config, data)
    except (AttributeError, TypeError) as e:
        raise Unread("%s: garbled report (%s)" % (config, e))


def figure_lines(folder, config, data):
    lines = ["SIGNOFF %s %s" % (data["verdict"], config)]
    spec = data.get("checks", {}).get("spec")
    if spec is None or spec.get("status") == "n/a":
        return lines + ["  no spec row"]
    passed = {i.get("name"): i.get("status") for i in spec.get("items", [])}
    # A stretch row makes no item; signoff names it in a note and prints it
    stretch = set()
    for note in spec.get("notes", []):
        m = re.match(r"stretch row (\S+),", note)
        if m:
            stretch.add(m.group(1))
    figures = {}
    for row in values(folder, config):
        if row["netlist"] != "layout" or row["row"] in stretch:
            continue
        if row["row"] not in passed:
            raise Unread("%s: row %s of the values table has no spec item" % (config, row["row"]))
        if passed[row["row"]] != "pass":
            continue
        figures.setdefault((row["row"], row["unit"]), []).append("%s %s" % (row["where"], row["value"]))
    if not figures:
        return lines + ["  no row is met on the layout yet"]
    for (name, unit), where in figures.items():
        lines.append("  %s  %s  %s" % (name, unit, "  ".join(where)))
    return lines


def main(argv):
    if len(argv) < 2:
        print("signoff_figures: usage: signoff_figures.py DIR CONFIG ...")
        return 1
    folder, configs = argv[0], argv[1:]
    print("---- signoff verdicts and the figures met on the layout")
    status = 0
    for config in configs:
        try:
            lines = config_lines(folder, config)
        except Unread as e:
            lines = ["signoff_figures: %s" % e]
            status = 1
        print("\n".join(lines))
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
