"""Draw a test layout for checks/centroid.py from a case file.

    python3 tests/centroid_case.py CASE.txt OUT.gds

A case file holds lines 'unit X Y NET' (um; NET '-' for no label). Each
unit is an instance of cell 'unit' (a 2 um x 2 um met1 pad at its origin,
its terminal); each labelled unit gets a met1 label of its net at its pad,
in the top cell. The check is then run with --device unit --probe 1,1.
Test code only: the layouts it writes live under build/.
"""
import sys
import klayout.db as db


def main(case, out):
    layout = db.Layout()
    layout.dbu = 0.001
    m1 = layout.layer(68, 20)
    m1l = layout.layer(68, 5)
    unit = layout.create_cell("unit")
    unit.shapes(m1).insert(db.DBox(0, 0, 2, 2))
    top = layout.create_cell("case")
    with open(case) as f:
        for line in f:
            w = line.split()
            if not w or w[0].startswith("#"):
                continue
            if w[0] != "unit" or len(w) != 4:
                raise SystemExit("bad case line: %r" % line)
            x, y, net = float(w[1]), float(w[2]), w[3]
            top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(x, y)))
            if net != "-":
                top.shapes(m1l).insert(db.DText(net, db.DTrans(x + 1, y + 1)))
    layout.write(out)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
