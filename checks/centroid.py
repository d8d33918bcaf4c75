# ============================================================================
#  centroid.py -- matched units of an array share one centroid
# ============================================================================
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

With --strings the units are two-terminal resistors joined in series
(the interdigitation rule):

    python3 checks/centroid.py GDS --device GLOB --strings A1:A2,B1:B2 [--dummy VSS]
                               [--tol-pitch 0.01] [--report]

Each unit's two terminals are the two met1 pieces of its cell. Units
joined through nets that carry no port label form one string, named by
the two labelled nets at its ends; a unit with both ends on the --dummy
net is a dummy. Each listed string's centroid is given in unit pitches
from the array's centre (the middle of all unit centres, dummies too),
along x and y, and must lie within --tol-pitch of it on both axes. A
string that is not listed, a listed one not found or found twice, a unit
end that reaches no label and no other unit, a branch, or a shorted unit
is a FAIL. --report prints the offsets and ends on 'centroid REPORT'
without judging them, but fails on the same faults.

With --mos the units are MOS transistors, each the drain of one device:

    python3 checks/centroid.py GDS --device GLOB --mos N3,N4,N5 [--dummy VDD]
                               [--shared] [--tol 0.01]

Every met1 piece of a unit cell is one of its terminals, traced to a port
label. A unit belongs to the one listed net that one of its terminals
reaches (its drain), and a unit whose terminals all reach the --dummy net
is a dummy. A unit's centre is the middle of its channel (poly over
diffusion), not of its cell, whose gate contact lies on one side, and its
weight is the channel's W/L (its share of the device's current), W being
half the length of the channel's edges on source and drain diffusion.
Each listed net's centroid, weighted so, is given in um from the array's
centre (the middle of all unit centres, dummies
too), along x and y, and must lie within --tol of it on both axes.
With --shared the centroids need only coincide: no two may lie more than
--tol apart along x or along y, wherever they lie in the array (for a
device whose units cannot split evenly over the rows). A terminal that
reaches no label, a unit on no listed net that is not a
dummy, a unit on two listed nets, a listed net with no unit, fewer than
two nets, or a unit cell with no channel or a channel with no source or
drain edge is a FAIL.

Runs in a Python that has the klayout module ($PYTHON_EXE).
"""
import argparse
import fnmatch
import os
import statistics
import sys

# sky130 GDS layers (layer, datatype): drawing and label of each metal,
# and the cuts between them.
METALS = [("met1", (68, 20), (68, 5)), ("met2", (69, 20), (69, 5)),
          ("met3", (70, 20), (70, 5)), ("met4", (71, 20), (71, 5)),
          ("met5", (72, 20), (72, 5))]
CUTS = [(68, 44), (69, 44), (70, 44), (71, 44)]
# li1 and its contact to met1, traced too in string mode, where a strap
# may be drawn in li1
LI = ("li1", (67, 20), (67, 5))
MCON = (67, 44)
# A MOS unit's channel, poly over diffusion
POLY = (66, 20)
DIFF = (65, 20)



def traced(path, device, layers, cut_layers):
    """The GDS at path read, its one top cell besides the device cells
    (a name or a glob; a device cell left unplaced is a top cell too),
    and the nets of layers joined through cut_layers. Returns (layout,
    top, l2n, the drawn layers)."""
    import klayout.db as db
    layout = db.Layout()
    layout.read(path)
    tops = [c for c in layout.top_cells() if not fnmatch.fnmatchcase(c.name, device)]
    if len(tops) != 1:
        raise ValueError("%s has %d top cells besides %s, not one" % (path, len(tops), device))
    top = tops[0]
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    drawn, texts = [], []
    for name, dr, lb in layers:
        drawn.append(l2n.make_layer(layout.layer(*dr), name))
        texts.append(l2n.make_text_layer(layout.layer(*lb), name + "_label"))
    connect(l2n, layout, drawn, texts, cut_layers)
    return layout, top, l2n, drawn


def connect(l2n, layout, drawn, texts, cut_layers):
    """Joins each drawn layer to its labels and, through the cut above
    it, to the next layer, then extracts the nets."""
    cuts = [l2n.make_layer(layout.layer(*c), "cut%d" % i) for i, c in enumerate(cut_layers)]
    for i, m in enumerate(drawn):
        l2n.connect(m)
        l2n.connect(m, texts[i])
        if i < len(cuts):
            l2n.connect(m, cuts[i])
            l2n.connect(cuts[i], drawn[i + 1])
    l2n.extract_netlist()

def fail(reason):
    print("centroid FAIL: " + reason)
    return 1


def unit_nets(path, device, probe):
    """[(net name or None, (cx, cy))] for each instance of device."""
    import klayout.db as db
    layout, top, l2n, drawn = traced(path, device, METALS, CUTS)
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


def string_units(path, device):
    """[(net name or None, net name or None, (cx, cy))] for each unit."""
    import klayout.db as db
    layout, top, l2n, drawn = traced(path, device, [LI] + METALS, [MCON] + CUTS)
    met1 = layout.layer(*METALS[0][1])
    ends = {}
    units = []
    for inst in top.each_inst():
        cell = inst.cell
        if not fnmatch.fnmatchcase(cell.name, device):
            continue
        if cell.cell_index() not in ends:
            pieces = list(db.Region(cell.begin_shapes_rec(met1)).merged().each())
            if len(pieces) != 2:
                raise ValueError("the unit cell %s has %d met1 pieces, not two ends" % (cell.name, len(pieces)))
            points = []
            for poly in pieces:
                centre = poly.bbox().center()
                if not poly.inside(centre):
                    raise ValueError("an end of the unit cell %s holds no point at its middle" % cell.name)
                points.append(db.DPoint(centre.x * layout.dbu, centre.y * layout.dbu))
            ends[cell.cell_index()] = points
        trans = inst.dcplx_trans
        centre = trans * cell.dbbox().center()
        names = []
        for point in ends[cell.cell_index()]:
            net = l2n.probe_net(drawn[1], trans * point)
            if net is None:
                raise ValueError("a unit end at (%.3f, %.3f) has no met1" % ((trans * point).x, (trans * point).y))
            names.append((net.cluster_id, net.name or None))
        units.append((names[0], names[1], (centre.x, centre.y)))
    return units


def pitch(values):
    """Median spacing of distinct coordinates, or None for one line."""
    distinct = sorted(set(round(v, 3) for v in values))
    gaps = [b - a for a, b in zip(distinct, distinct[1:]) if b - a > 1e-3]
    return statistics.median(gaps) if gaps else None


def judge_strings(units, wanted, dummy, tol, report):
    """Group units into strings, print each offset, return the exit status."""
    if not units:
        return fail("no instance of the device cell")
    if not wanted:
        return fail("no string to compare")
    # Units that share an unlabelled net are one string
    parent = list(range(len(units)))

    def root(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    joints = {}
    for i, (a, b, centre) in enumerate(units):
        for cluster, name in (a, b):
            if name is None:
                joints.setdefault(cluster, []).append(i)
    for cluster, members in joints.items():
        if len(members) == 1:
            return fail("a unit at (%.3f, %.3f) ends on a net that reaches no label and no other unit"
                        % units[members[0]][2])
        if len(members) > 2:
            return fail("%d unit ends meet at one unlabelled net near (%.3f, %.3f), a branch"
                        % ((len(members),) + units[members[0]][2]))
        parent[root(members[0])] = root(members[1])
    groups = {}
    for i in range(len(units)):
        groups.setdefault(root(i), []).append(i)

    strings = {}
    for members in groups.values():
        labelled = [name for i in members for cluster, name in units[i][:2] if name is not None]
        first = units[members[0]][2]
        if dummy is not None and all(n == dummy for n in labelled) and len(labelled) == 2 * len(members):
            continue
        if len(labelled) != 2:
            return fail("a string at (%.3f, %.3f) has %d labelled ends, not two" % (first + (len(labelled),)))
        if labelled[0] == labelled[1]:
            return fail("a string at (%.3f, %.3f) has both ends on %s, shorted" % (first + (labelled[0],)))
        key = frozenset(labelled)
        name = wanted.get(key)
        if name is None:
            return fail("a string from %s to %s at (%.3f, %.3f) is not listed" % (tuple(sorted(key)) + first))
        if name in strings:
            return fail("string %s is found twice" % name)
        strings[name] = members
    for name in wanted.values():
        if name not in strings:
            return fail("string %s has no unit" % name)

    xs = [u[2][0] for u in units]
    ys = [u[2][1] for u in units]
    x0 = (min(xs) + max(xs)) / 2
    y0 = (min(ys) + max(ys)) / 2
    px, py = pitch(xs), pitch(ys)
    worst, where = -1.0, None
    for name in wanted.values():
        members = strings[name]
        cx = sum(xs[i] for i in members) / len(members)
        cy = sum(ys[i] for i in members) / len(members)
        dx = (cx - x0) / px if px else 0.0
        dy = (cy - y0) / py if py else 0.0
        print("string %s: %d units, centroid offset (%+.4f, %+.4f) pitches" % (name, len(members), dx, dy))
        for axis, d in (("x", dx), ("y", dy)):
            if abs(d) > worst:
                worst, where = abs(d), (name, d, axis)
    if report:
        print("centroid REPORT: %d strings, offsets up to %.4f pitches" % (len(wanted), worst))
        return 0
    if worst > tol:
        return fail("string %s lies %+.4f pitches from the centre along %s (at most %.4f)" % (where + (tol,)))
    print("centroid PASS: %d strings, offsets within %.4f pitches" % (len(wanted), worst))
    return 0


def main_strings(a):
    wanted = {}
    for item in a.strings.split(","):
        ends = item.split(":")
        if len(ends) != 2 or not all(ends) or ends[0] == ends[1]:
            return fail("--strings must list FROM:TO pairs of two nets, got %r" % a.strings)
        key = frozenset(ends)
        if key in wanted:
            return fail("--strings lists %s twice" % item)
        wanted[key] = item
    if not os.path.isfile(a.gds):
        return fail("no GDS at %s" % a.gds)
    try:
        units = string_units(a.gds, a.device)
    except Exception as e:  # an unreadable layout is a failure, never a pass
        return fail("can't read %s: %s" % (a.gds, e))
    return judge_strings(units, wanted, a.dummy, a.tol_pitch, a.report)


# ---- MOS units: each unit on the drain net of one device -------------------

def piece_point(poly, cell_name):
    """A point inside a met1 piece, its middle where the piece holds it."""
    centre = poly.bbox().center()
    if poly.inside(centre):
        return centre
    for box in poly.decompose_trapezoids():
        inner = box.bbox().center()
        if box.inside(inner):
            return inner
    raise ValueError("a met1 piece of the unit cell %s holds no point to probe" % cell_name)


def mos_units(path, device):
    """[(terminal net names, (cx, cy), W/L)] for each MOS unit, None for
    a terminal that reaches no label."""
    import klayout.db as db
    layout, top, l2n, drawn = traced(path, device, [LI] + METALS, [MCON] + CUTS)
    met1 = layout.layer(*METALS[0][1])
    poly = layout.layer(*POLY)
    diff = layout.layer(*DIFF)
    seen = {}
    units = []
    for inst in top.each_inst():
        cell = inst.cell
        if not fnmatch.fnmatchcase(cell.name, device):
            continue
        index = cell.cell_index()
        if index not in seen:
            pieces = list(db.Region(cell.begin_shapes_rec(met1)).merged().each())
            if not pieces:
                raise ValueError("the unit cell %s has no met1 terminal" % cell.name)
            points = [piece_point(p, cell.name) for p in pieces]
            channel = db.Region(cell.begin_shapes_rec(poly)) & db.Region(cell.begin_shapes_rec(diff))
            if channel.is_empty():
                raise ValueError("the unit cell %s has no channel (poly over diffusion)" % cell.name)
            middle = channel.bbox().center()
            # W/L of each channel piece from its edges on source and drain
            sd_edges = (db.Region(cell.begin_shapes_rec(diff)) - db.Region(cell.begin_shapes_rec(poly))).edges()
            weight = 0.0
            for piece in channel.merged().each():
                width = (db.Region(piece).edges() & sd_edges).length() / 2.0
                if width == 0:
                    raise ValueError("a channel of the unit cell %s has no source or drain edge" % cell.name)
                weight += width * width / piece.area()
            seen[index] = ([db.DPoint(p.x * layout.dbu, p.y * layout.dbu) for p in points],
                           db.DPoint(middle.x * layout.dbu, middle.y * layout.dbu), weight)
        points, middle, weight = seen[index]
        trans = inst.dcplx_trans
        names = []
        for point in points:
            net = l2n.probe_net(drawn[1], trans * point)
            names.append(net.name if net is not None and net.name else None)
        centre = trans * middle
        units.append((names, (centre.x, centre.y), weight))
    return units


def judge_mos(units, nets, dummy, tol, shared=False):
    """Group units by drain net, print each offset, return the exit status."""
    if not units:
        return fail("no instance of the device cell")
    if len(nets) < 2:
        return fail("fewer than two nets to compare")
    groups = {n: [] for n in nets}
    for names, centre, weight in units:
        if None in names:
            return fail("a unit at (%.3f, %.3f) has a terminal that reaches no port label" % centre)
        listed = sorted(set(n for n in names if n in groups))
        if len(listed) > 1:
            return fail("a unit at (%.3f, %.3f) is on the listed nets %s" % (centre + (" and ".join(listed),)))
        if listed:
            groups[listed[0]].append((centre, weight))
            continue
        if dummy is not None and all(n == dummy for n in names):
            continue
        return fail("a unit at (%.3f, %.3f) is on no listed net (its terminals reach %s) and is no dummy"
                    % (centre + (", ".join(sorted(set(names))),)))
    for n in nets:
        if not groups[n]:
            return fail("net %s has no unit" % n)
    xs = [u[1][0] for u in units]
    ys = [u[1][1] for u in units]
    x0 = (min(xs) + max(xs)) / 2
    y0 = (min(ys) + max(ys)) / 2
    worst, where = -1.0, None
    offsets = {}
    for n in nets:
        pts = groups[n]
        total = sum(w for c, w in pts)
        # Rounded far below any tolerance, so that a sum's last bit
        # prints no -0.0000
        dx = round(sum(c[0] * w for c, w in pts) / total - x0, 9) + 0.0
        dy = round(sum(c[1] * w for c, w in pts) / total - y0, 9) + 0.0
        offsets[n] = (dx, dy)
        print("net %s: %d units of W/L %.4f in all, centroid offset (%+.4f, %+.4f) um from the array's centre"
              % (n, len(pts), total, dx, dy))
        for axis, d in (("x", dx), ("y", dy)):
            if abs(d) > worst:
                worst, where = abs(d), (n, d, axis)
    if shared:
        worst, pair = -1.0, None
        for i, a in enumerate(nets):
            for b in nets[i + 1:]:
                for k, axis in enumerate("xy"):
                    d = abs(offsets[a][k] - offsets[b][k])
                    if d > worst:
                        worst, pair = d, (a, b, d, axis)
        if worst > tol:
            return fail("centroids of %s and %s lie %.4f um apart along %s (at most %.4f)" % (pair + (tol,)))
        print("centroid PASS: %d nets, centroids within %.4f um of each other" % (len(nets), worst))
        return 0
    if worst > tol:
        return fail("net %s lies %+.4f um from the array's centre along %s (at most %.4f)" % (where + (tol,)))
    print("centroid PASS: %d nets, offsets within %.4f um of the array's centre" % (len(nets), worst))
    return 0


def main_mos(a):
    nets = a.mos.split(",")
    if not all(nets) or len(set(nets)) != len(nets):
        return fail("--mos must list distinct drain nets, comma-separated, got %r" % a.mos)
    if not os.path.isfile(a.gds):
        return fail("no GDS at %s" % a.gds)
    try:
        units = mos_units(a.gds, a.device)
    except Exception as e:  # an unreadable layout is a failure, never a pass
        return fail("can't read %s: %s" % (a.gds, e))
    return judge_mos(units, nets, a.dummy, a.tol, a.shared)


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("--device", required=True)
    ap.add_argument("--probe", help="x,y in um from the device cell's origin")
    ap.add_argument("--nets", help="comma-separated net names")
    ap.add_argument("--tol", type=float, default=0.01, help="um, in PNP and MOS modes")
    ap.add_argument("--strings", help="FROM:TO pairs of the series strings, comma-separated")
    ap.add_argument("--mos", help="drain nets of the MOS devices, comma-separated")
    ap.add_argument("--shared", action="store_true",
                    help="MOS mode: the centroids coincide, wherever they lie")
    ap.add_argument("--dummy", help="net of every terminal of a dummy unit")
    ap.add_argument("--tol-pitch", type=float, default=0.01, help="unit pitches")
    ap.add_argument("--report", action="store_true", help="print the offsets without judging them")
    a = ap.parse_args(argv)
    if a.strings is not None and a.mos is not None:
        return fail("--strings and --mos are two modes, give one")
    if a.mos is not None:
        return main_mos(a)
    if a.shared:
        return fail("--shared is an option of --mos alone")
    if a.strings is not None:
        return main_strings(a)
    if a.probe is None or a.nets is None:
        return fail("--probe and --nets are needed without --strings")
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
