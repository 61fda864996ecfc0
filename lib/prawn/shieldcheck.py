# Supply-shield check of a GDS (run by prawn::opamplayout::shieldCheck
# through prawn::sim with the kit's Python; Tcl parses the printout). A
# layout check, not a simulation: the layout states where its shields are
# by markers, texts on TEXT 63/0 of the form
#   prawn_shield NAME KIND LAYER X1 Y1 X2 Y2 NETS [| NETS2] [@ CX1 CY1 CX2 CY2]
# (NETS comma-separated; the clip box: a block's marker inside a larger
# layout, where "between" reads the nets' shapes inside the block only),
# and this script holds the metal to them:
#   present  the rectangle X1 Y1 X2 Y2 is covered by LAYER's metal
#   vss      that metal is on the net labelled vss (Metal1 to TopMetal2
#            joined through their vias, nets named by the pin texts)
#   KIND beside   a shape of one of NETS lies on LAYER within 0.7 um of
#                 the rectangle (the shield runs next to what it guards)
#   KIND under    a shape of one of NETS on the metal above LAYER lies
#                 over the rectangle
#   KIND over     a shape of one of NETS on a metal below LAYER lies
#                 under the rectangle
#   KIND between  every shape of NETS lies above the rectangle and every
#                 shape of NETS2 below it (the shield parts the two)
# Usage: python3 shieldcheck.py LAYOUT.gds TOPCELL
# Printout, one record a line (coordinates in um):
# Texts "prawn_net NAME LAYER X Y" on 63/0 name the net of LAYER's metal
# at X Y (a net inside a block that carries no label).
#   shield NAME kind K layer L present 0|1 net N guard 0|1
#     (N: the net's labels joined by commas, none when it has no label,
#     - when the metal is not there)
#   problem TEXT
#   verdict pass|fail
import sys
import klayout.db as db

METALS = [("Metal1", (8, 0), (8, 25), (8, 2)), ("Metal2", (10, 0), (10, 25), (10, 2)),
          ("Metal3", (30, 0), (30, 25), (30, 2)), ("Metal4", (50, 0), (50, 25), (50, 2)),
          ("Metal5", (67, 0), (67, 25), (67, 2)), ("TopMetal1", (126, 0), (126, 25), (126, 2)),
          ("TopMetal2", (134, 0), (134, 25), (134, 2))]
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0)]
MARKER = (63, 0)
BESIDE = 0.7


def main(path, top):
    ly = db.Layout()
    ly.read(path)
    cell = ly.cell(top)
    if cell is None:
        print("problem no cell %s in %s" % (top, path))
        print("verdict fail")
        return 0
    dbu = ly.dbu
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, cell, []))
    metal = {}
    chain = []
    for i, (name, lay, txt, pin) in enumerate(METALS):
        metal[name] = l2n.make_layer(ly.layer(*lay), name)
        chain.append(metal[name])
        if i < len(VIAS):
            chain.append(l2n.make_layer(ly.layer(*VIAS[i]), "via%d" % (i + 1)))
    for r in chain:
        l2n.connect(r)
    for a, b in zip(chain, chain[1:]):
        l2n.connect(a, b)
    l2n.extract_netlist()

    def texts(lay):
        li = ly.find_layer(*lay)
        out = []
        if li is None:
            return out
        it = cell.begin_shapes_rec(li)
        while not it.at_end():
            s = it.shape()
            if s.is_text():
                t = s.text.transformed(it.trans())
                out.append((t.string, t.x, t.y))
            it.next()
        return out

    # nets by label: cluster id -> names; name -> list of (metal, net)
    names = {}
    byname = {}
    for name, lay, txt, pin in METALS:
        for s, x, y in texts(txt):
            net = l2n.probe_net(metal[name], db.Point(x, y))
            if net is None:
                continue
            names.setdefault(net.cluster_id, set()).add(s.lower())
            byname.setdefault(s.lower(), []).append(net)

    # nets named by markers too: "prawn_net NAME LAYER X Y" on 63/0 names
    # the net of LAYER's metal at X Y (a block's inner net, which carries
    # no label lest the kit's LVS make it a pin)
    unnamed = []
    for s, x, y in texts(MARKER):
        w = s.split()
        if len(w) != 5 or w[0] != "prawn_net" or w[2] not in metal:
            continue
        net = l2n.probe_net(metal[w[2]], db.DPoint(float(w[3]), float(w[4])).to_itype(dbu))
        if net is None:
            unnamed.append("net marker %s finds no %s at %s %s" % (w[1], w[2], w[3], w[4]))
            continue
        names.setdefault(net.cluster_id, set()).add(w[1].lower())
        byname.setdefault(w[1].lower(), []).append(net)

    def shapes_of(netname, mname):
        r = db.Region()
        seen = set()
        for net in byname.get(netname, []):
            if net.cluster_id in seen:
                continue
            seen.add(net.cluster_id)
            r += l2n.shapes_of_net(net, metal[mname], True)
        return r.merged()

    markers = [t for t in texts(MARKER) if t[0].startswith("prawn_shield ")]
    problems = list(unnamed)
    if not markers:
        problems.append("no shield markers (prawn_shield texts on 63/0) in %s" % top)
    order = [m[0] for m in METALS]
    for s, x, y in markers:
        w = s.split()
        if len(w) < 9 or w[3] not in metal:
            problems.append("unreadable shield marker '%s'" % s)
            continue
        name, kind, lname = w[1], w[2], w[3]
        x1, y1, x2, y2 = (float(v) for v in w[4:8])
        rest = " ".join(w[8:])
        clip = None
        if "@" in rest:
            rest, cb = rest.split("@")
            clip = db.Region(db.DBox(*(float(v) for v in cb.split())).to_itype(dbu))
        rest = rest.split("|")
        guards = [n for n in rest[0].strip().split(",") if n]
        other = [n for n in rest[1].strip().split(",") if n] if len(rest) > 1 else []
        b = db.DBox(x1, y1, x2, y2).to_itype(dbu)
        rb = db.Region(b)
        m = db.Region(cell.begin_shapes_rec(ly.layer(*METALS[order.index(lname)][1])))
        m.merge()
        present = (rb - m).is_empty()
        netname = "-"
        if present:
            net = l2n.probe_net(metal[lname], b.center())
            if net is not None:
                netname = ",".join(sorted(names.get(net.cluster_id, {"none"})))
        guard = False
        if kind == "beside":
            near = rb.sized(int(round(BESIDE / dbu)))
            guard = any(not (shapes_of(g, lname) & near).is_empty() for g in guards)
        elif kind == "under":
            i = order.index(lname)
            guard = i + 1 < len(order) and any(not (shapes_of(g, order[i + 1]) & rb).is_empty() for g in guards)
        elif kind == "over":
            i = order.index(lname)
            guard = any(not (shapes_of(g, order[k]) & rb).is_empty() for g in guards for k in range(i))
        elif kind == "between":
            def allside(nets, above):
                found = False
                for g in nets:
                    for mn in order:
                        r = shapes_of(g, mn)
                        if clip is not None:
                            r = r & clip
                        if r.is_empty():
                            continue
                        found = True
                        bb = r.bbox()
                        if (above and bb.bottom < b.top) or (not above and bb.top > b.bottom):
                            return False
                return found
            guard = allside(guards, True) and allside(other, False)
        else:
            problems.append("shield %s: unknown kind '%s'" % (name, kind))
        print("shield %s kind %s layer %s present %d net %s guard %d" % (name, kind, lname, present, netname, guard))
        where = "%s at %.3f %.3f %.3f %.3f" % (lname, x1, y1, x2, y2)
        if not present:
            problems.append("shield %s: no %s covers its place" % (name, where))
        elif "vss" not in netname.split(","):
            on = "no named net" if netname in ("none", "-") else netname
            problems.append("shield %s: the %s is on %s, not vss" % (name, where, on))
        if present and not guard:
            what = {"beside": "has none of %s beside it" % ",".join(guards),
                    "under": "has none of %s over it" % ",".join(guards),
                    "over": "has none of %s under it" % ",".join(guards),
                    "between": "does not part %s (above) from %s (below)" % (",".join(guards), ",".join(other))}
            problems.append("shield %s: the %s %s" % (name, where, what.get(kind, "guards nothing")))
    for p in problems:
        print("problem " + p)
    print("verdict " + ("pass" if not problems else "fail"))
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: shieldcheck.py LAYOUT.gds TOPCELL")
    sys.exit(main(sys.argv[1], sys.argv[2]))
