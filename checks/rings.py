"""rings: every array lies in a closed guard ring of its kind.

Own layout check of kouri-cells, read from the streamed GDS by rules and
not from a list that the generator writes. Only shapes drawn outside the
device cells (cells named sky130_fd_pr__*) make rings, so the collector
ring inside the kit's PNP cell never stands in for the array's own ring.

    python3 checks/rings.py GDS --cell NAME

Rings. Each piece of tap drawn outside the device cells is a ring if it
has a hole, a strip if it is a plain rectangle, and a broken ring (FAIL)
otherwise. A ring lies wholly under one implant (p+ makes a p-tap ring
and must keep off n-well, n+ makes an n-well ring and must lie in
n-well). Its li1 and its met1 each hold one piece that runs round its
outer loop, and tap, li1 and met1 are one net that carries exactly one
port label (its rail). Tap bars across a ring (body ties between units)
are part of it and give it more holes.

Arrays. The device instances of one family (PNP, NMOS, PMOS, resistor,
MIM capacitor) placed in one parent cell form an array. Every unit of it
lies in the holes of a ring, clear of its tap, the innermost ring
counting, and all units in the same ring. PNP, NMOS and resistor arrays
want a p-tap ring, PMOS arrays an n-well ring. MIM capacitors have no
ring rule and are listed.

It prints one line a ring and an array and a verdict, 'rings PASS' or
'rings FAIL: reason', and exits 0 on PASS and 1 on FAIL. A missing or
unreadable GDS, a cell not in it, a device cell of no known family, or a
cell with neither ring nor device is a FAIL: nothing unread passes.

Runs in a Python that has the klayout module ($PYTHON_EXE).
"""
import argparse
import os
import sys

# ---- sky130 GDS layers ------------------------------------------------------
NWELL = (64, 20)
TAP   = (65, 44)
NSDM  = (93, 44)
PSDM  = (94, 20)
# Conductors from tap up, each with its label layer, and the cut above it
STACK = [("tap",  (65, 44), None,     (66, 44)),
         ("li1",  (67, 20), (67, 5),  (67, 44)),
         ("met1", (68, 20), (68, 5),  (68, 44)),
         ("met2", (69, 20), (69, 5),  (69, 44)),
         ("met3", (70, 20), (70, 5),  (70, 44)),
         ("met4", (71, 20), (71, 5),  (71, 44)),
         ("met5", (72, 20), (72, 5),  None)]

DEVICE_PREFIX = "sky130_fd_pr__"
# Family of a device cell by a word of its name, and the ring it wants
FAMILIES = [("pnp",  "PNP",           "p-tap"),
            ("nfet", "NMOS",          "p-tap"),
            ("pfet", "PMOS",          "n-well"),
            ("res",  "resistor",      "p-tap"),
            ("mim",  "MIM capacitor", None)]


class Fail(Exception):
    pass


def family(name):
    """(family, wanted ring kind) of a device cell, from its name."""
    words = name[len(DEVICE_PREFIX):].split("_")
    for word, fam, kind in FAMILIES:
        if word in words:
            return fam, kind
    raise Fail("device cell %s is of no known family" % name)


def um(layout, box):
    d = layout.dbu
    return "(%.3f, %.3f; %.3f, %.3f)" % (box.left * d, box.bottom * d, box.right * d, box.top * d)


# ---- reading ------------------------------------------------------------------

def drawn(layout, cell, layer):
    """Merged shapes of a layer in cell and below it, device cells left out."""
    import klayout.db as db
    it = db.RecursiveShapeIterator(layout, cell, layout.layer(*layer))
    it.unselect_cells(DEVICE_PREFIX + "*")
    return db.Region(it).merged()


def units(layout, cell):
    """[(parent path, device cell name, Box)] for every device instance."""
    import klayout.db as db
    found = []

    def walk(parent, trans, path):
        for inst in parent.each_inst():
            child = inst.cell
            for t in inst.cell_inst.each_cplx_trans():
                full = trans * t
                if child.name.startswith(DEVICE_PREFIX):
                    found.append((path, child.name, child.bbox().transformed(full)))
                else:
                    place = "%s@%.3f,%.3f" % (child.name, full.disp.x * layout.dbu, full.disp.y * layout.dbu)
                    walk(child, full, path + (place,))

    walk(cell, db.ICplxTrans(), (cell.name,))
    return found


def inside_point(poly):
    """A point inside a polygon: the vertex mean of its first convex part."""
    import klayout.db as db
    part = poly.decompose_convex()[0]
    points = list(part.each_point())
    return db.Point(sum(p.x for p in points) // len(points), sum(p.y for p in points) // len(points))


def nets(layout, cell):
    """Connectivity of the whole cell, device cells included."""
    import klayout.db as db
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    conductors = []
    for name, layer, label, cut in STACK:
        conductors.append(l2n.make_layer(layout.layer(*layer), name))
    for i, (name, layer, label, cut) in enumerate(STACK):
        l2n.connect(conductors[i])
        if label is not None:
            text = l2n.make_text_layer(layout.layer(*label), name + "_label")
            l2n.connect(conductors[i], text)
        if cut is not None:
            via = l2n.make_layer(layout.layer(*cut), name + "_cut")
            l2n.connect(conductors[i], via)
            l2n.connect(via, conductors[i + 1])
    l2n.extract_netlist()
    return l2n, dict((s[0], c) for s, c in zip(STACK, conductors))


# ---- rings --------------------------------------------------------------------

def closing_piece(region, hole):
    """The piece of region whose outer loop holds the hole, or None."""
    import klayout.db as db
    for piece in region.each():
        hull = db.Region(db.Polygon(list(piece.each_point_hull())))
        if (hole - hull).is_empty():
            return piece
    return None


def rings(layout, cell):
    """[{number, kind, inside, area}] of the closed rings, or Fail."""
    import klayout.db as db
    tap = drawn(layout, cell, TAP)
    psdm = drawn(layout, cell, PSDM)
    nsdm = drawn(layout, cell, NSDM)
    nwell = drawn(layout, cell, NWELL)
    li1 = drawn(layout, cell, STACK[1][1])
    met1 = drawn(layout, cell, STACK[2][1])
    l2n, conductors = None, None
    found = []
    for poly in tap.each():
        where = um(layout, poly.bbox())
        if poly.holes() == 0:
            if poly.is_box():
                print("tap strip at %s: not a ring" % where)
                continue
            raise Fail("the tap figure at %s has no hole, a broken ring" % where)
        band = db.Region(poly)

        # Kind by implant
        in_p = (band - psdm).is_empty() and (band & nsdm).is_empty()
        in_n = (band - nsdm).is_empty() and (band & psdm).is_empty()
        if in_p:
            kind = "p-tap"
            if not (band & nwell).is_empty():
                raise Fail("the p-tap ring at %s overlaps n-well" % where)
        elif in_n:
            kind = "n-well"
            if not (band - nwell).is_empty():
                raise Fail("the n-tap ring at %s is not wholly in n-well" % where)
        else:
            raise Fail("the tap ring at %s is not wholly under one implant, p+ or n+" % where)

        # Closed in li1 and met1 round the outer loop. Tap bars across the
        # ring (body ties between units) make more holes, all of them inside.
        hull = db.Region(db.Polygon(list(poly.each_point_hull())))
        inside = hull - band
        pieces = {}
        for name, region in (("li1", li1 & band), ("met1", met1 & band)):
            piece = closing_piece(region.merged(), inside)
            if piece is None:
                raise Fail("the %s ring at %s is closed in tap but not in %s" % (kind, where, name))
            pieces[name] = piece

        # One net, one rail
        if l2n is None:
            l2n, conductors = nets(layout, cell)
        ids, names = set(), set()
        for name, piece in (("tap", poly), ("li1", pieces["li1"]), ("met1", pieces["met1"])):
            net = l2n.probe_net(conductors[name], inside_point(piece))
            if net is None:
                raise Fail("the %s ring at %s has no net on %s" % (kind, where, name))
            ids.add(net.cluster_id)
            if net.name:
                names.update(net.name.split(","))
        if len(ids) != 1:
            raise Fail("the %s ring at %s is not one net in tap, li1 and met1" % (kind, where))
        if not names:
            raise Fail("the %s ring at %s reaches no port label" % (kind, where))
        if len(names) > 1:
            raise Fail("the %s ring at %s joins labels %s, a short" % (kind, where, ", ".join(sorted(names))))
        rail = names.pop()
        number = len(found) + 1
        print("ring %d: %s at %s um, %d hole%s, closed in tap, li1 and met1, on %s"
              % (number, kind, where, poly.holes(), "" if poly.holes() == 1 else "s", rail))
        found.append({"number": number, "kind": kind, "inside": inside, "area": hull.area()})
    return found


# ---- arrays -------------------------------------------------------------------

def judge_arrays(layout, found, rings_found):
    """Prints each array's line; Fail on the first array out of rule."""
    import klayout.db as db
    groups = {}
    for path, name, box in found:
        fam, kind = family(name)
        groups.setdefault((path, fam), []).append((name, box))
    arrays = 0
    for (path, fam), members in sorted(groups.items()):
        arrays += 1
        wanted = dict((f, k) for w, f, k in FAMILIES)[fam]
        cells = ", ".join(sorted(set(n for n, b in members)))
        homes = []
        for name, box in members:
            unit = db.Region(box)
            around = [r for r in rings_found if (unit - r["inside"]).is_empty()]
            homes.append(min(around, key=lambda h: h["area"]) if around else None)
        label = "%d %s unit%s (%s) in %s" % (len(members), fam, "" if len(members) == 1 else "s",
                                              cells, "/".join(path))
        if wanted is None:
            where = "in ring %d" % homes[0]["number"] if homes[0] else "in no ring"
            print("array %d: %s, %s, no ring rule for its family" % (arrays, label, where))
            continue
        for (name, box), home in zip(members, homes):
            if home is None:
                raise Fail("array %d, %s: the unit at %s lies in no closed ring"
                           % (arrays, label, um(layout, box)))
        if len(set(id(h) for h in homes)) != 1:
            raise Fail("array %d, %s: its units lie in %d different rings, not one"
                       % (arrays, label, len(set(id(h) for h in homes))))
        ring = homes[0]
        if ring["kind"] != wanted:
            article = {"p-tap": "a p-tap ring", "n-well": "an n-well ring"}
            raise Fail("array %d, %s: it lies in ring %d, %s, not %s"
                       % (arrays, label, ring["number"], article[ring["kind"]], article[wanted]))
        print("array %d: %s, inside ring %d (%s)" % (arrays, label, ring["number"], ring["kind"]))
    return arrays


def check(path, name):
    import klayout.db as db
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as e:  # an unreadable layout is a failure, never a pass
        raise Fail("can't read %s: %s" % (path, e))
    cell = layout.cell(name)
    if cell is None:
        raise Fail("%s holds no cell %s" % (path, name))
    if name.startswith(DEVICE_PREFIX):
        raise Fail("%s is a device cell, not an array" % name)
    found_rings = rings(layout, cell)
    found_units = units(layout, cell)
    if not found_rings and not found_units:
        raise Fail("%s holds neither a guard ring nor a device" % name)
    arrays = judge_arrays(layout, found_units, found_rings)
    count = len(found_rings)
    print("rings PASS: %d ring%s, %d array%s" % (count, "" if count == 1 else "s", arrays, "" if arrays == 1 else "s"))


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("--cell", required=True)
    a = ap.parse_args(argv)
    try:
        if not os.path.isfile(a.gds):
            raise Fail("no GDS at %s" % a.gds)
        check(a.gds, a.cell)
    except Fail as e:
        print("rings FAIL: %s" % e)
        return 1
    except Exception as e:  # a crash is a failure, never a pass
        print("rings FAIL: the check stopped on %s: %s" % (type(e).__name__, e))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
