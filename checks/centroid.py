"""centroid: matched units of an array share one centroid.

Own placement check of kouri-cells. LVS merges parallel units and the
kit's mismatch ignores position, so an array whose units are swapped
between nets keeps its counts and passes every other check. This check reads the streamed GDS, finds every instance
of the device cell, traces the net of each unit's terminal through the
metal and via layers to a port label, and requires that the centroid (the
mean of the unit centres) of every listed net is the same point.

    python3 checks/centroid.py GDS --device CELL --probe X,Y --nets A,B [--tol 0.01]

--probe is a point of the unit's terminal on met1, in um from the device
cell's origin. It prints one line a net ("net E1: 1 units, centroid (x, y)")
and a verdict, 'centroid PASS' or 'centroid FAIL: reason', and exits 0 on
PASS and 1 on FAIL. A missing or unreadable GDS, no unit, a unit whose
terminal reaches no label or a net not listed, a listed net with no unit,
or fewer than two nets is a FAIL: nothing unread passes.

Runs in a Python that has the klayout module ($PYTHON_EXE).
"""
import argparse
import os
import sys

# sky130 GDS layers (layer, datatype): drawing and label of each metal,
# and the cuts between them.
METALS = [("met1", (68, 20), (68, 5)), ("met2", (69, 20), (69, 5)),
          ("met3", (70, 20), (70, 5)), ("met4", (71, 20), (71, 5)),
          ("met5", (72, 20), (72, 5))]
CUTS = [(68, 44), (69, 44), (70, 44), (71, 44)]


def fail(reason):
    print("centroid FAIL: " + reason)
    return 1


def unit_nets(path, device, probe):
    """[(net name or None, (cx, cy))] for each instance of device."""
    import klayout.db as db
    layout = db.Layout()
    layout.read(path)
    # The array is the one top cell that is not the device cell itself
    # (a device cell left unplaced is a top cell too).
    tops = [c for c in layout.top_cells() if c.name != device]
    if len(tops) != 1:
        raise ValueError("%s has %d top cells besides %s, not one" % (path, len(tops), device))
    top = tops[0]
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    drawn, texts = [], []
    for name, dr, lb in METALS:
        drawn.append(l2n.make_layer(layout.layer(*dr), name))
        texts.append(l2n.make_text_layer(layout.layer(*lb), name + "_label"))
    cuts = [l2n.make_layer(layout.layer(*c), "cut%d" % i) for i, c in enumerate(CUTS)]
    for i, m in enumerate(drawn):
        l2n.connect(m)
        l2n.connect(m, texts[i])
        if i < len(cuts):
            l2n.connect(m, cuts[i])
            l2n.connect(cuts[i], drawn[i + 1])
    l2n.extract_netlist()
    units = []
    for inst in top.each_inst():
        if inst.cell.name != device:
            continue
        trans = inst.dcplx_trans
        box = inst.cell.dbbox()
        centre = trans * box.center()
        net = l2n.probe_net(drawn[0], trans * db.DPoint(*probe))
        name = net.name if net is not None and net.name else None
        units.append((name, (centre.x, centre.y)))
    return units


def judge(units, nets, tol):
    """Print the per-net lines and return the exit status."""
    if not units:
        return fail("no instance of the device cell")
    if len(nets) < 2:
        return fail("fewer than two nets to compare")
    groups = {n: [] for n in nets}
    for name, centre in units:
        if name is None:
            return fail("a unit at (%.3f, %.3f) reaches no port label" % centre)
        if name not in groups:
            return fail("a unit at (%.3f, %.3f) is on net %s, which is not listed" % (centre + (name,)))
        groups[name].append(centre)
    cents = {}
    for n in nets:
        pts = groups[n]
        if not pts:
            return fail("net %s has no unit" % n)
        cx = sum(p[0] for p in pts) / len(pts)
        cy = sum(p[1] for p in pts) / len(pts)
        cents[n] = (cx, cy)
        print("net %s: %d units, centroid (%.4f, %.4f)" % (n, len(pts), cx, cy))
    worst, pair = 0.0, None
    for i, a in enumerate(nets):
        for b in nets[i + 1:]:
            d = ((cents[a][0] - cents[b][0]) ** 2 + (cents[a][1] - cents[b][1]) ** 2) ** 0.5
            if d > worst:
                worst, pair = d, (a, b)
    if worst > tol:
        return fail("centroids of %s and %s lie %.4f um apart (at most %.4f)" % (pair + (worst, tol)))
    print("centroid PASS: %d nets, centroids within %.4f um" % (len(nets), worst))
    return 0


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("--device", required=True)
    ap.add_argument("--probe", required=True, help="x,y in um from the device cell's origin")
    ap.add_argument("--nets", required=True, help="comma-separated net names")
    ap.add_argument("--tol", type=float, default=0.01, help="um")
    a = ap.parse_args(argv)
    try:
        probe = tuple(float(v) for v in a.probe.split(","))
        if len(probe) != 2:
            raise ValueError
    except ValueError:
        return fail("--probe must be x,y in um, got %r" % a.probe)
    nets = [n for n in a.nets.split(",") if n]
    if not os.path.isfile(a.gds):
        return fail("no GDS at %s" % a.gds)
    try:
        units = unit_nets(a.gds, a.device, probe)
    except Exception as e:  # an unreadable layout is a failure, never a pass
        return fail("can't read %s: %s" % (a.gds, e))
    return judge(units, nets, a.tol)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
