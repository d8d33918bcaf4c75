"""Draw a test layout of resistor strings for checks/centroid.py --strings.

    python3 tests/tcl/string_case.py CASE.txt OUT.gds

A case file holds these lines (um):
    unit X Y               an instance of cell 'res_unit' at (X, Y): two
                           2 um x 2 um met1 end pads, (0, 0) and (0, 10)
    strap LAYER XA XB Y    a 1 um strap on li1, met2 or met3 from x = XA to
                           XB centred on y = Y, with the cuts down to met1
                           in a 0.5 um square at each end
    label NET X Y          a met1 port label of NET at (X, Y)
The check is then run with --device res_unit. Test code only: the layouts
it writes live under build/.
"""
import sys
import klayout.db as db

LAYERS = {"li1": (67, 20), "met1": (68, 20), "met2": (69, 20), "met3": (70, 20)}
# Cuts from met1 up to each strap layer (mcon lies between li1 and met1)
CUTS = {"li1": [(67, 44)], "met2": [(68, 44)], "met3": [(68, 44), (69, 44)]}
STACK = {"li1": [], "met2": [], "met3": ["met2"]}


def main(case, out):
    layout = db.Layout()
    layout.dbu = 0.001
    layer = {k: layout.layer(*v) for k, v in LAYERS.items()}
    label = layout.layer(68, 5)
    unit = layout.create_cell("res_unit")
    unit.shapes(layer["met1"]).insert(db.DBox(0, 0, 2, 2))
    unit.shapes(layer["met1"]).insert(db.DBox(0, 10, 2, 12))
    top = layout.create_cell("case")
    with open(case) as f:
        for line in f:
            w = line.split()
            if not w or w[0].startswith("#"):
                continue
            if w[0] == "unit" and len(w) == 3:
                top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(float(w[1]), float(w[2]))))
            elif w[0] == "strap" and len(w) == 5 and w[1] in CUTS:
                name, xa, xb, y = w[1], float(w[2]), float(w[3]), float(w[4])
                top.shapes(layer[name]).insert(db.DBox(min(xa, xb) - 0.5, y - 0.5, max(xa, xb) + 0.5, y + 0.5))
                for x in (xa, xb):
                    cut = db.DBox(x - 0.25, y - 0.25, x + 0.25, y + 0.25)
                    for c in CUTS[name]:
                        top.shapes(layout.layer(*c)).insert(cut)
                    for m in STACK[name]:
                        top.shapes(layer[m]).insert(cut)
            elif w[0] == "label" and len(w) == 4:
                top.shapes(label).insert(db.DText(w[1], db.DTrans(float(w[2]), float(w[3]))))
            else:
                raise SystemExit("bad case line: %r" % line)
    layout.write(out)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
