# flow/guardring.py -- HV guard-ring check on a GDS (KLayout Python, run by
# flow/guardring.tcl:  klayout -b -r guardring.py -rd gds=F -rd top=CELL -rd maxgap=UM).
# An HV device = a merged piece of diff (65/20) inside hvi (75/20).  Each must lie
# in the hole of a CLOSED p+ tap ring (tap 65/44 under psdm 94/20) that is contacted
# (licon 66/44 under li 67/20, no uncontacted stretch longer than maxgap um); when an
# n-well (64/20) holds the device, also in a closed contacted n+ ring (tap under
# nsdm 93/44) that lies inside that well.  A ring with a gap has no hole: it fails.
# Prints "GUARD dev ..." lines and one "GUARD summary ..." line; the Tcl side judges.
try:
    import pya as db
except ImportError:
    import klayout.db as db

g = globals()
gds, top_name = g.get("gds"), g.get("top", "")
maxgap = float(g.get("maxgap", "5.0"))
ly = db.Layout()
ly.read(gds)
top = ly.cell(top_name) if top_name and ly.cell(top_name) else ly.top_cell()
um = lambda v: v * ly.dbu

def layer(l, d):
    return db.Region(top.begin_shapes_rec(ly.layer(l, d))).merged()

diff, tap, poly = layer(65, 20), layer(65, 44), layer(66, 20)
licon, li, hvi = layer(66, 44), layer(67, 20), layer(75, 20)
nwell, psdm, nsdm = layer(64, 20), layer(94, 20), layer(93, 44)
contacts = licon & li

def rings(taps):
    """(ring region, [hole regions]) for every tap polygon that has holes."""
    out = []
    for p in taps.each():
        holes = [db.Region(db.Polygon(list(p.each_point_hole(h)))) for h in range(p.holes())]
        if holes:
            out.append((db.Region(p), holes))
    return out

def contacted(ring):
    """'' if the ring carries contacts with no stretch longer than maxgap, else why."""
    c = contacts & ring
    if c.is_empty():
        return "no licon+li contact on it"
    bare = ring - c.sized(int(maxgap / 2 / ly.dbu))
    if not bare.is_empty():
        b = bare.bbox()
        return "uncontacted stretch > %.2f um near (%.3f,%.3f)" % (maxgap, um(b.left), um(b.bottom))
    return ""

def check(dev, ring_list, kind, open_taps):
    """'' when dev sits in a closed contacted ring of ring_list, else the reason."""
    why = []
    for ring, holes in ring_list:
        if any((dev - h).is_empty() for h in holes):
            c = contacted(ring)
            if not c:
                return ""
            why.append("%s ring around it: %s" % (kind, c))
    if not why:
        # Say "open" when a tap shape without a hole surrounds the device's box.
        near = [p for p in open_taps.each() if p.holes() == 0 and dev.bbox().inside(p.bbox())]
        why.append("no closed %s ring around it%s" % (kind, " (the surrounding %s tap is open)" % kind if near else ""))
    return "; ".join(why)

ptap, ntap = tap & psdm, tap & nsdm
prings, nrings = rings(ptap.merged()), rings(ntap.merged())
devs = (diff & hvi).merged()
bad = 0
n = 0
for p in devs.each():
    n += 1
    dev = db.Region(p)
    b = p.bbox()
    reasons = []
    r = check(dev, prings, "p+", ptap.merged())
    if r:
        reasons.append(r)
    wells = [w for w in nwell.each() if not (dev & db.Region(w)).is_empty()]
    for w in wells:
        wreg = db.Region(w)
        inside = [(ring, holes) for ring, holes in nrings if (ring - wreg).is_empty()]
        r = check(dev, inside, "n+ (in its n-well)", ntap.merged() & wreg)
        if r:
            reasons.append(r)
    gate = not (dev & poly).is_empty()
    if reasons:
        bad += 1
    print("GUARD dev %d (%.3f,%.3f)-(%.3f,%.3f) %s%s %s %s" % (
        n, um(b.left), um(b.bottom), um(b.right), um(b.top), "gate" if gate else "diff",
        "+nwell" if wells else "", "FAIL" if reasons else "ok", "; ".join(reasons)))
print("GUARD summary devices=%d bad=%d pring=%d nring=%d" % (n, bad, len(prings), len(nrings)))
