# ============================================================================
#  pnp_symmetry.py -- mirror symmetry of a PNP array's emitter routing
# ============================================================================
"""Symmetry of a PNP array's emitter routing, read from its GDS.

    python3 tests/pnp_symmetry.py GDS --device CELL --pad X1,Y1,X2,Y2 --nets A,B

Test code of the magic suite. It traces the nets as checks/centroid.py
does, prints the top cell's box, and for each net and layer the area that
the net's mirror image about the units' centre lines does not cover. The
via1 and via2 cuts over every unit's pad (--pad, from the unit's origin)
must be the same. A missing or unreadable GDS, no unit, a net with no
met2, or a pad without via1 fails (exit 1).
"""
import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "checks"))
from centroid import METALS, CUTS  # noqa: E402

LAYERS = ["met1", "via1", "met2", "via2", "met3"]


def fail(reason):
    print("symmetry FAIL: " + reason)
    return 1


def read(path, device, pad, nets):
    import klayout.db as db
    layout = db.Layout()
    layout.read(path)
    tops = [c for c in layout.top_cells() if c.name != device]
    if len(tops) != 1:
        raise ValueError("%d top cells besides %s, not one" % (len(tops), device))
    top = tops[0]
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    regions = {}
    texts = []
    for name, dr, lb in METALS:
        regions[name] = l2n.make_layer(layout.layer(*dr), name)
        texts.append(l2n.make_text_layer(layout.layer(*lb), name + "_label"))
    # CUTS from the bottom: via1 (met1 to met2), via2, via3, via4
    cuts = []
    for i, c in enumerate(CUTS):
        cuts.append(l2n.make_layer(layout.layer(*c), "via%d" % (i + 1)))
        regions["via%d" % (i + 1)] = cuts[-1]
    metals = [regions[m[0]] for m in METALS]
    for i, m in enumerate(metals):
        l2n.connect(m)
        l2n.connect(m, texts[i])
        if i < len(cuts):
            l2n.connect(m, cuts[i])
            l2n.connect(cuts[i], metals[i + 1])
    l2n.extract_netlist()
    dbu = layout.dbu
    units = [i for i in top.each_inst() if i.cell.name == device]
    if not units:
        raise ValueError("no instance of %s" % device)
    centres = [i.cplx_trans * i.cell.bbox().center() for i in units]
    sx = min(p.x for p in centres) + max(p.x for p in centres)
    sy = min(p.y for p in centres) + max(p.y for p in centres)
    circuit = l2n.netlist().top_circuit()
    out = {"bbox": top.dbbox(), "nets": {}, "units": []}
    for n in nets:
        net = circuit.net_by_name(n) if circuit is not None else None
        if net is None:
            out["nets"][n] = None
            continue
        rows = {}
        for layer in LAYERS:
            r = l2n.shapes_of_net(net, regions[layer], True)
            r.merge()
            mx = r.transformed(db.Trans(db.Trans.M90, db.Vector(int(sx), 0)))
            my = r.transformed(db.Trans(db.Trans.M0, db.Vector(0, int(sy))))
            rows[layer] = (r.area() * dbu * dbu, (r - mx).area() * dbu * dbu, (r - my).area() * dbu * dbu)
        out["nets"][n] = rows
    # Cuts over each unit's pad, in the unit's own coordinates
    cut_all = {k: db.Region(top.begin_shapes_rec(layout.layer(*c))) for k, c in (("via1", CUTS[0]), ("via2", CUTS[1]))}
    pad_box = db.Box(*[int(round(v / dbu)) for v in pad])
    for inst in units:
        t = inst.cplx_trans
        here = t * pad_box
        local = {}
        for k, r in cut_all.items():
            local[k] = (r & db.Region(here)).transformed(t.inverted())
        c = t * inst.cell.bbox().center()
        out["units"].append(((c.x * dbu, c.y * dbu), local))
    return out


def judge(data, nets):
    b = data["bbox"]
    print("bbox %.3f %.3f %.3f %.3f" % (b.left, b.bottom, b.right, b.top))
    worst = None
    for n in nets:
        rows = data["nets"][n]
        if rows is None:
            return fail("no net named %s" % n)
        if rows["met2"][0] == 0:
            return fail("net %s has no met2" % n)
        for layer in LAYERS:
            area, offx, offy = rows[layer]
            print("net %s %s: %.4f um^2, off its mirror x %.4f, y %.4f" % (n, layer, area, offx, offy))
            if (offx > 0 or offy > 0) and worst is None:
                worst = "net %s on %s is not symmetric (%.4f, %.4f um^2 off)" % (n, layer, offx, offy)
    first = None
    for centre, local in data["units"]:
        if local["via1"].is_empty():
            return fail("the unit at (%.3f, %.3f) has no via1 over its pad" % centre)
        if first is None:
            first = local
            continue
        for k in ("via1", "via2"):
            if not (local[k] ^ first[k]).is_empty():
                return fail("the %s cuts over the unit at (%.3f, %.3f) differ from the first unit's" % ((k,) + centre))
    print("vias %d units" % len(data["units"]))
    if worst:
        return fail(worst)
    print("symmetry PASS: %s" % ", ".join(nets))
    return 0


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("--device", required=True)
    ap.add_argument("--pad", required=True, help="x1,y1,x2,y2 in um from the unit's origin")
    ap.add_argument("--nets", required=True)
    a = ap.parse_args(argv)
    try:
        pad = [float(v) for v in a.pad.split(",")]
        if len(pad) != 4:
            raise ValueError
    except ValueError:
        return fail("--pad must be x1,y1,x2,y2 in um, got %r" % a.pad)
    nets = [n for n in a.nets.split(",") if n]
    if not nets:
        return fail("no net given")
    if not os.path.isfile(a.gds):
        return fail("no GDS at %s" % a.gds)
    try:
        data = read(a.gds, a.device, pad, nets)
    except Exception as e:
        return fail("can't read %s: %s" % (a.gds, e))
    return judge(data, nets)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
