# flow/supplies.py -- supply connectivity by metal (KLayout Python, run by flow/lvs.tcl:
#   klayout -b -r supplies.py -rd gds=F -rd top=CELL -rd supplies="VDD VSS ..."
# Magic's extraction (and so LVS) joins every p+ tap to one substrate node and every n+
# tap to its n-well: two pieces of a supply that meet only through the substrate or a
# well extract as one net and LVS passes.  This check extracts the flattened layout twice
#   M (metal): li, mcon, met1, via, met2, via2, met3, via3, met4, via4, met5 only;
#   F (full):  M + licon + taps, p+ taps (tap & psdm outside n-wells) joined to one global
#              substrate net, n+ taps (tap & nsdm) joined to their n-well;
# finds each supply pin's F net from the pin's top-level label, and counts the M nets
# (metal pieces) that make it up.  A supply is connected by metal when it is one piece.
# Prints "SUPPLY piece ..." and "SUPPLY net <name> pieces=<n> ..." lines and one
# "SUPPLY summary ..." line; the Tcl side judges.
try:
    import pya as db
except ImportError:
    import klayout.db as db

g = globals()
gds, top_name = g.get("gds"), g.get("top", "")
supplies = (g.get("supplies") or "").split()
ly = db.Layout()
ly.read(gds)
top = ly.cell(top_name) if top_name and ly.cell(top_name) else ly.top_cell()
um = lambda v: v * ly.dbu

# layer / datatype (sky130 GDS): drawing, and the label purpose of each routing layer
METAL = [("li", 67, 20), ("mcon", 67, 44), ("met1", 68, 20), ("via", 68, 44), ("met2", 69, 20),
         ("via2", 69, 44), ("met3", 70, 20), ("via3", 70, 44), ("met4", 71, 20), ("via4", 71, 44),
         ("met5", 72, 20)]
LABEL = {(67, 5): "li", (68, 5): "met1", (69, 5): "met2", (70, 5): "met3", (71, 5): "met4",
         (72, 5): "met5", (67, 16): "li", (68, 16): "met1", (69, 16): "met2", (70, 16): "met3",
         (71, 16): "met4", (72, 16): "met5"}

# the top cell's own labels (the pins), before flattening
labels = []
for (l, d), mname in LABEL.items():
    li = ly.find_layer(l, d)
    if li is None:
        continue
    for s in top.shapes(li).each():
        if s.is_text():
            t = s.text
            labels.append((t.string, mname, db.Point(t.x, t.y)))

ly.flatten(top.cell_index(), -1, True)

def layer_index(l, d):
    li = ly.find_layer(l, d)
    return li if li is not None else ly.layer(l, d)

def extract(full):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    L = {}
    for name, l, d in METAL:
        L[name] = l2n.make_layer(layer_index(l, d), name)
    for i in range(0, len(METAL) - 1, 2):
        a, v, b = METAL[i][0], METAL[i + 1][0], METAL[i + 2][0]
        l2n.connect(L[a]); l2n.connect(L[v]); l2n.connect(L[b])
        l2n.connect(L[a], L[v]); l2n.connect(L[v], L[b])
    if full:
        tap = l2n.make_layer(layer_index(65, 44), "tap")
        licon = l2n.make_layer(layer_index(66, 44), "licon")
        nwell = l2n.make_layer(layer_index(64, 20), "nwell")
        psdm = l2n.make_layer(layer_index(94, 20), "psdm")
        nsdm = l2n.make_layer(layer_index(93, 44), "nsdm")
        ptap = (tap & psdm) - nwell
        ntap = tap & nsdm
        l2n.register(ptap, "ptap"); l2n.register(ntap, "ntap")
        lcon = licon & tap
        l2n.register(lcon, "tapcon")
        for r in (ptap, ntap, lcon, nwell):
            l2n.connect(r)
        l2n.connect(L["li"], lcon); l2n.connect(lcon, ptap); l2n.connect(lcon, ntap)
        l2n.connect(ntap, nwell)
        l2n.connect_global(ptap, "SUBSTRATE")
    l2n.extract_netlist()
    return l2n, L

M, LM = extract(False)
F, LF = extract(True)
cm = M.netlist().circuit_by_name(top.name) or M.netlist().top_circuits()[0]
cf = F.netlist().circuit_by_name(top.name) or F.netlist().top_circuits()[0]

def inner_point(region):
    """a point inside the first polygon of a region (centre of a convex piece)"""
    for p in region.each():
        for q in p.decompose_convex():
            b = q.bbox()
            return b.center()
    return None

def fnet_at(mname, pt):
    n = F.probe_net(LF[mname], pt)
    return n.cluster_id if n else None

# each metal piece -> the full net it belongs to (probed on the piece's first routing shape)
ROUTING = [(name, l, d) for name, l, d in METAL if not (name.startswith("via") or name == "mcon")]
pieces = {}   # full cluster id -> [M net]
for n in cm.each_net():
    for name, l, d in ROUTING:
        r = M.shapes_of_net(n, LM[name], False)
        if r.is_empty():
            continue
        fid = fnet_at(name, inner_point(r))
        if fid is not None:
            pieces.setdefault(fid, []).append(n)
        break

def bbox_of(n):
    bb = db.Box()
    for name, l, d in METAL:
        bb += M.shapes_of_net(n, LM[name], False).bbox()
    return bb

# labels of the top cell -> metal piece (M net) and full net
def mnet_at(mname, pt):
    n = M.probe_net(LM[mname], pt)
    return n.cluster_id if n else None

checked = 0
split = 0
for sname in supplies:
    hits = [(m, p) for (s, m, p) in labels if s == sname]
    if not hits:
        print("SUPPLY net %s pieces=0 FAIL no top-level label %s on a metal layer" % (sname, sname))
        split += 1
        continue
    fids = set(fnet_at(m, p) for m, p in hits)
    fids.discard(None)
    if not fids:
        print("SUPPLY net %s pieces=0 FAIL its label sits on no metal" % sname)
        split += 1
        continue
    checked += 1
    ps = []
    for f in fids:
        ps += pieces.get(f, [])
    labelled = set(mnet_at(m, p) for m, p in hits)
    ps = [(bbox_of(n), n) for n in ps]
    for i, (bb, n) in enumerate(sorted(ps, key=lambda x: (x[0].left, x[0].bottom)), 1):
        print("SUPPLY piece %s %d (%.3f,%.3f)-(%.3f,%.3f) %s" % (
            sname, i, um(bb.left), um(bb.bottom), um(bb.right), um(bb.top),
            "pin" if n.cluster_id in labelled else "no-pin"))
    verdict = "ok" if len(ps) == 1 else "FAIL"
    why = ""
    if len(ps) > 1:
        split += 1
        why = " %d metal pieces joined only through the substrate or a well" % len(ps)
    print("SUPPLY net %s pieces=%d %s%s" % (sname, len(ps), verdict, why))
print("SUPPLY summary supplies=%d checked=%d split=%d metal_nets=%d" % (len(supplies), checked, split, len(list(cm.each_net()))))
