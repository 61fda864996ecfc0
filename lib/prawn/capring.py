# Dummy-ring check of a MIM capacitor array (run by
# prawn::stagelayout::ringCheck through prawn::sim with the kit's Python;
# Tcl parses the printout). A layout check on the GDS alone, generic: it
# knows the kit's layers, not how PRAWN drew the array.
#
#   unit     one MIM (36/0) polygon; its top net: the net of the MIM
#            through Vmim (129/0) and TopMetal1, its bottom net: the
#            Metal5 under its centre (Metal1 to TopMetal2 joined through
#            their vias, nets named by the texts on the metals' text
#            datatype 25)
#   active   a unit with a plate on a net other than DUMMYNET
#   dummy    a unit with both plates on DUMMYNET
#   grid     the units' centres on one lattice (the smallest distinct
#            spacing of the centres in x and in y)
#   block    the lattice rectangle the active units span
#   ring     the lattice positions one step around the block
#   under    layers no MIM may lie over (signoff-notes item 11, kit
#            issues #96 and #958): Activ 1/0, GatPoly 5/0, SalBlock 28/0,
#            HeatRes 52/0, EXTBlock 111/0, PolyRes 128/0
# Rule: every unit on the lattice; every position of the block holds an
# active unit; every position of the ring holds a dummy whose MIM is the
# size of an active unit's; no MIM over a layer of "under".
#
# Usage: python3 capring.py LAYOUT.gds TOPCELL DUMMYNET [X1 Y1 X2 Y2]
#   with a box: the array is the MIM units inside it (an array placed in
#   a larger layout: nets named by the top cell's texts), while the
#   "under" rule holds every MIM of the layout
# Printout, one record a line (coordinates in um):
#   unit X Y w W l L top NET bottom NET
#   units N active A dummies D
#   grid px PX py PY block I0 J0 I1 J1
#   ring positions N held M
#   problem TEXT
#   verdict pass|fail
import sys
import klayout.db as db

METALS = [((8, 0), (8, 25)), ((10, 0), (10, 25)), ((30, 0), (30, 25)), ((50, 0), (50, 25)),
          ((67, 0), (67, 25)), ((126, 0), (126, 25)), ((134, 0), (134, 25))]
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0)]
MIM, VMIM = (36, 0), (129, 0)
UNDER = [("Activ", (1, 0)), ("GatPoly", (5, 0)), ("SalBlock", (28, 0)), ("HeatRes", (52, 0)),
         ("EXTBlock", (111, 0)), ("PolyRes", (128, 0))]
TOL = 0.01


def main(path, top, dummy, *box):
    ly = db.Layout()
    ly.read(path)
    cell = ly.cell(top)
    problems = []
    if cell is None:
        print("problem no cell %s in %s" % (top, path))
        print("verdict fail")
        return 0
    dbu = ly.dbu
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, cell, []))
    chain = []
    metal = []
    for i, (lay, txt) in enumerate(METALS):
        m = l2n.make_layer(ly.layer(*lay), "m%d" % i)
        metal.append(m)
        chain.append(m)
        if i < len(VIAS):
            chain.append(l2n.make_layer(ly.layer(*VIAS[i]), "v%d" % i))
    mim = l2n.make_layer(ly.layer(*MIM), "mim")
    vmim = l2n.make_layer(ly.layer(*VMIM), "vmim")
    for r in chain + [mim, vmim]:
        l2n.connect(r)
    for a, b in zip(chain, chain[1:]):
        l2n.connect(a, b)
    l2n.connect(mim, vmim)
    l2n.connect(vmim, metal[5])
    l2n.extract_netlist()

    names = {}
    for i, (lay, txt) in enumerate(METALS):
        li = ly.find_layer(*txt)
        if li is None:
            continue
        it = cell.begin_shapes_rec(li)
        while not it.at_end():
            s = it.shape()
            if s.is_text():
                t = s.text.transformed(it.trans())
                net = l2n.probe_net(metal[i], db.Point(t.x, t.y))
                if net is not None:
                    names.setdefault(net.cluster_id, set()).add(t.string.lower())
            it.next()

    def netname(layer, pt):
        net = l2n.probe_net(layer, pt)
        if net is None:
            return "-"
        return ",".join(sorted(names.get(net.cluster_id, {"none"})))

    region = db.Region(cell.begin_shapes_rec(ly.layer(*MIM)))
    region.merge()
    inside = region
    if box:
        inside = region.inside(db.Region(db.DBox(*(float(v) for v in box)).to_itype(dbu)))
    units = []
    for p in inside.each():
        b = p.bbox()
        c = b.center()
        units.append({"x": c.x * dbu, "y": c.y * dbu, "w": round(b.width() * dbu, 3), "l": round(b.height() * dbu, 3),
                      "top": netname(mim, c), "bottom": netname(metal[4], c)})
    for u in units:
        u["dummy"] = u["top"] == dummy and u["bottom"] == dummy
        print("unit %.3f %.3f w %.3f l %.3f top %s bottom %s" % (u["x"], u["y"], u["w"], u["l"], u["top"], u["bottom"]))
    active = [u for u in units if not u["dummy"]]
    print("units %d active %d dummies %d" % (len(units), len(active), len(units) - len(active)))
    if not active:
        problems.append("no active MIM unit (every unit has both plates on %s)" % dummy)
        for q in problems:
            print("problem " + q)
        print("verdict fail")
        return 0

    def pitch(vals):
        # distinct centres (within TOL), the smallest step between two,
        # refined over the whole span
        vs = []
        for v in sorted(vals):
            if not vs or v - vs[-1] > TOL:
                vs.append(v)
        d = [b - a for a, b in zip(vs, vs[1:])]
        if not d:
            return None
        n = round((vs[-1] - vs[0]) / min(d))
        return (vs[-1] - vs[0]) / n

    px, py = pitch(u["x"] for u in units), pitch(u["y"] for u in units)
    x0, y0 = min(u["x"] for u in units), min(u["y"] for u in units)
    at = {}
    for u in units:
        i = round((u["x"] - x0) / px) if px else 0
        j = round((u["y"] - y0) / py) if py else 0
        if abs(x0 + i * (px or 0) - u["x"]) > TOL or abs(y0 + j * (py or 0) - u["y"]) > TOL:
            problems.append("the unit at %.3f %.3f is off the array's grid" % (u["x"], u["y"]))
            continue
        at[(i, j)] = u
    ij = [k for k, u in at.items() if not u["dummy"]]
    i0, i1 = min(k[0] for k in ij), max(k[0] for k in ij)
    j0, j1 = min(k[1] for k in ij), max(k[1] for k in ij)
    print("grid px %.3f py %.3f block %d %d %d %d" % (px or 0, py or 0, i0, j0, i1, j1))

    def where(i, j):
        return "%.3f %.3f" % (x0 + i * (px or 0), y0 + j * (py or 0))

    for i in range(i0, i1 + 1):
        for j in range(j0, j1 + 1):
            u = at.get((i, j))
            if u is None:
                problems.append("the array's position %d,%d at %s holds no unit" % (i, j, where(i, j)))
            elif u["dummy"]:
                problems.append("the array's position %d,%d at %s holds a dummy inside the active units" % (i, j, where(i, j)))
    sizes = set((u["w"], u["l"]) for u in active)
    ring = [(i, j) for i in range(i0 - 1, i1 + 2) for j in range(j0 - 1, j1 + 2)
            if not (i0 <= i <= i1 and j0 <= j <= j1)]
    held = 0
    for i, j in ring:
        u = at.get((i, j))
        if u is None:
            problems.append("dummy ring position %d,%d at %s holds no MIM unit" % (i, j, where(i, j)))
        elif not u["dummy"]:
            problems.append("dummy ring position %d,%d at %s holds a unit on %s/%s, not both plates on %s" % (
                i, j, where(i, j), u["top"], u["bottom"], dummy))
        elif (u["w"], u["l"]) not in sizes:
            problems.append("dummy ring position %d,%d at %s holds a %.3f x %.3f unit, not an active unit's size" % (
                i, j, where(i, j), u["w"], u["l"]))
        else:
            held += 1
    print("ring positions %d held %d" % (len(ring), held))
    for lname, lay in UNDER:
        li = ly.find_layer(*lay)
        if li is None:
            continue
        over = region & db.Region(cell.begin_shapes_rec(li))
        if not over.is_empty():
            b = over.bbox()
            problems.append("MIM over %s at %.3f %.3f %.3f %.3f" % (lname, b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu))
    for q in problems:
        print("problem " + q)
    print("verdict " + ("pass" if not problems else "fail"))
    return 0


if __name__ == "__main__":
    if len(sys.argv) not in (4, 8):
        sys.exit("usage: capring.py LAYOUT.gds TOPCELL DUMMYNET [X1 Y1 X2 Y2]")
    sys.exit(main(*sys.argv[1:]))
