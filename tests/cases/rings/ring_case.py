"""Draw a test layout for checks/rings.py from a case file.

    python3 tests/cases/rings/ring_case.py CASE.txt OUT.gds

A case file holds these lines (um), drawn into the top cell 'case':
    ring ptap|ntap X1 Y1 X2 Y2 W   a ring W wide round the inner box on tap,
                                   its implant, li1 and met1, a licon and
                                   an mcon in each side's middle; an ntap
                                   ring sits in an n-well box 0.18 um past it
    unit FAMILY X Y                a 2 um x 2 um device cell, lower left at
                                   (X, Y): nfet pfet pnp res mim or odd (of
                                   no known family); the pnp cell holds its
                                   own closed p-tap collector ring
    box LAYER X1 Y1 X2 Y2          a rectangle on LAYER
    cut LAYER X1 Y1 X2 Y2          the box removed from LAYER (or from every
                                   layer, 'all') in the current cell
    label NET X Y                  a met1 port label
    cell NAME X Y                  later lines draw into a new cell NAME,
                                   placed at (X, Y) in the top cell;
                                   'cell top' draws into the top cell again
The check is then run with --cell case. Test code only: the layouts it
writes live under build/.
"""
import sys
import klayout.db as db

LAYERS = {"nwell": (64, 20), "tap": (65, 44), "nsdm": (93, 44), "psdm": (94, 20),
          "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20),
          "poly": (66, 20)}
DEVICES = {"nfet": "sky130_fd_pr__nfet_01v8_case", "pfet": "sky130_fd_pr__pfet_01v8_case",
           "pnp": "sky130_fd_pr__rf_pnp_05v5_case", "res": "sky130_fd_pr__res_xhigh_po_case",
           "mim": "sky130_fd_pr__cap_mim_m3_1_case", "odd": "sky130_fd_pr__diode_pw2nd_05v5_case"}


def sides(x1, y1, x2, y2, w):
    return [db.DBox(x1 - w, y1 - w, x2 + w, y1), db.DBox(x1 - w, y2, x2 + w, y2 + w),
            db.DBox(x1 - w, y1, x1, y2), db.DBox(x2, y1, x2 + w, y2)]


def ring(paint, kind, x1, y1, x2, y2, w):
    implant = "psdm" if kind == "ptap" else "nsdm"
    for s in sides(x1, y1, x2, y2, w):
        for layer in ("tap", implant, "li1", "met1"):
            paint(layer, s)
        c = s.center()
        for layer in ("licon", "mcon"):
            paint(layer, db.DBox(c.x - 0.085, c.y - 0.085, c.x + 0.085, c.y + 0.085))
    if kind == "ntap":
        paint("nwell", db.DBox(x1 - w - 0.18, y1 - w - 0.18, x2 + w + 0.18, y2 + w + 0.18))


def main(case, out):
    layout = db.Layout()
    layout.dbu = 0.001
    layer = {k: layout.layer(*v) for k, v in LAYERS.items()}
    label = layout.layer(68, 5)
    top = layout.create_cell("case")
    devices = {}
    drawing = {top.cell_index(): {}}
    cuts = {top.cell_index(): {}}
    current = top

    def paint(name, box):
        drawing[current.cell_index()].setdefault(name, db.Region()).insert(db.Region(box.to_itype(layout.dbu)))

    def device(family):
        if family not in devices:
            cell = layout.create_cell(DEVICES[family])
            cell.shapes(layer["poly"]).insert(db.DBox(0, 0, 2, 2))
            if family == "pnp":
                for s in sides(0.3, 0.3, 1.7, 1.7, 0.3):
                    for name in ("tap", "psdm", "li1"):
                        cell.shapes(layer[name]).insert(s)
            devices[family] = cell
        return devices[family]

    with open(case) as f:
        for line in f:
            w = line.split()
            if not w or w[0].startswith("#"):
                continue
            if w[0] == "ring" and len(w) == 7 and w[1] in ("ptap", "ntap"):
                ring(paint, w[1], *[float(v) for v in w[2:]])
            elif w[0] == "unit" and len(w) == 4 and w[1] in DEVICES:
                current.insert(db.DCellInstArray(device(w[1]).cell_index(), db.DTrans(float(w[2]), float(w[3]))))
            elif w[0] == "box" and len(w) == 6 and w[1] in LAYERS:
                paint(w[1], db.DBox(*[float(v) for v in w[2:]]))
            elif w[0] == "cut" and len(w) == 6 and (w[1] in LAYERS or w[1] == "all"):
                box = db.DBox(*[float(v) for v in w[2:]])
                for name in (LAYERS if w[1] == "all" else [w[1]]):
                    cuts[current.cell_index()].setdefault(name, []).append(box)
            elif w[0] == "label" and len(w) == 4:
                current.shapes(label).insert(db.DText(w[1], db.DTrans(float(w[2]), float(w[3]))))
            elif w[0] == "cell" and len(w) == 2 and w[1] == "top":
                current = top
            elif w[0] == "cell" and len(w) == 4:
                current = layout.create_cell(w[1])
                drawing[current.cell_index()] = {}
                cuts[current.cell_index()] = {}
                top.insert(db.DCellInstArray(current.cell_index(), db.DTrans(float(w[2]), float(w[3]))))
            else:
                raise SystemExit("bad case line: %r" % line)

    # Cuts after all drawing, so that a later rectangle can't refill one
    for index, layers in drawing.items():
        cell = layout.cell(index)
        for name, region in layers.items():
            for box in cuts[index].get(name, []):
                region -= db.Region(box.to_itype(layout.dbu))
            cell.shapes(layer[name]).insert(region.merged())
    layout.write(out)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
