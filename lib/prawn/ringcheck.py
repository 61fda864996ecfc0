# Guard-ring check of a GDS (run by prawn::layout::ringCheck through
# prawn::sim with the kit's Python; Tcl parses the printout). A layout
# check, not a simulation, and generic: it knows only the kit's GDS
# layers, not how PRAWN drew the rings.
#
#   p+ tap   = Activ & pSD, outside NWell, no GatPoly (substrate tap)
#   n+ tap   = Activ & NWell, outside pSD, no GatPoly (well tap)
#   gate     = GatPoly & Activ, not a resistor (PolyRes)
#   device   = one Activ island with gates: NMOS outside NWell, PMOS in
#              NWell (pSD over the gate)
#   ring     = one merged tap polygon whose bounding box holds a device:
#              closed when the polygon has a hole; its hole is what it
#              guards. contacts: Cont shapes on the tap; m1closed: a
#              Metal1 polygon over the tap that is itself a closed loop;
#              net: the Metal1 text on that Metal1; wellok (n rings):
#              NWell covers the ring and all of its hole, or, for a band
#              (an n ring whose hole holds NMOS: a guard ring around a
#              mixed block, its well only under it), the ring itself.
#              A band guards no PMOS.
# Rule: every NMOS device lies in the hole of a closed p+ ring with
# contacts and a closed Metal1 ring; every PMOS device in the hole of a
# closed n+ ring with contacts, a closed Metal1 ring and wellok.
#
# Usage: python3 ringcheck.py LAYOUT.gds TOPCELL
# Printout, one record a line (coordinates in um):
#   ring N kind p|n net NAME closed 0|1 contacts C m1closed 0|1 wellok 0|1|- bbox X1 Y1 X2 Y2
#   device N type nmos|pmos fingers F bbox X1 Y1 X2 Y2 ring N|none
#   problem TEXT
#   verdict pass|fail
import sys
import klayout.db as db

L = {"activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0),
     "metal1_text": (8, 25), "psd": (14, 0), "nwell": (31, 0), "polyres": (128, 0)}


def um(v, dbu):
    return "%.3f" % (v * dbu)


def box(b, dbu):
    return " ".join(um(v, dbu) for v in (b.left, b.bottom, b.right, b.top))


def main(path, top):
    ly = db.Layout()
    ly.read(path)
    cell = ly.cell(top)
    if cell is None:
        print("problem no cell %s in %s" % (top, path))
        print("verdict fail")
        return 1
    dbu = ly.dbu

    def region(key):
        li = ly.find_layer(*L[key])
        if li is None:
            return db.Region()
        r = db.Region(cell.begin_shapes_rec(li))
        r.merge()
        return r

    activ, poly, cont, m1 = region("activ"), region("gatpoly"), region("cont"), region("metal1")
    psd, nwell, polyres = region("psd"), region("nwell"), region("polyres")
    texts = []
    li = ly.find_layer(*L["metal1_text"])
    if li is not None:
        it = cell.begin_shapes_rec(li)
        while not it.at_end():
            s = it.shape()
            if s.is_text():
                t = s.text.transformed(it.trans())
                texts.append((t.string, t.x, t.y))
            it.next()

    gates = (activ & poly) - polyres
    ptap = ((activ & psd) - nwell) - poly
    ntap = ((activ & nwell) - psd) - poly
    islands = activ.interacting(gates)
    devices = []
    for p in islands.each():
        pr = db.Region(p)
        g = gates & pr
        kind = "pmos" if not (g & nwell).is_empty() else "nmos"
        devices.append({"poly": p, "region": pr, "type": kind, "fingers": g.count(), "ring": None})

    devices.sort(key=lambda d: (d["poly"].bbox().bottom, d["poly"].bbox().left))
    rings = []
    for kind, taps in (("p", ptap), ("n", ntap)):
        for p in taps.each():
            b = p.bbox()
            inside = [d for d in devices if d["poly"].bbox().inside(b)]
            if not inside:
                continue  # a tap, not a ring around devices
            pr = db.Region(p)
            holes = [db.Polygon(list(p.each_point_hole(i))) for i in range(p.holes())]
            contacts = cont.inside(pr).count()
            m1over = m1.interacting(pr)
            m1closed = any(q.holes() > 0 for q in m1over.each())
            net = "?"
            for s, x, y in texts:
                if m1over.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))).count():
                    net = s
                    break
            hull = db.Region(db.Polygon(list(p.each_point_hull())))
            wellok = "-"
            band = False
            if kind == "n":
                band = any(d["type"] == "nmos" and (d["region"] - db.Region(h)).is_empty()
                           for d in inside for h in holes)
                wellok = "1" if ((pr if band else hull) - nwell).is_empty() else "0"
            rings.append({"kind": kind, "net": net, "closed": bool(holes), "contacts": contacts,
                          "m1closed": m1closed, "wellok": wellok, "bbox": b, "holes": holes,
                          "inside": inside, "band": band})

    problems = []
    for i, r in enumerate(rings, 1):
        print("ring %d kind %s net %s closed %d contacts %d m1closed %d wellok %s bbox %s" % (
            i, r["kind"] + ("band" if r["band"] else ""), r["net"], r["closed"], r["contacts"], r["m1closed"], r["wellok"],
            box(r["bbox"], dbu)))
        name = "%s+ ring %d (%s) at %s" % (r["kind"], i, r["net"], box(r["bbox"], dbu))
        if not r["closed"]:
            problems.append("%s is open (a gap in its tap diffusion): %d devices in its box are not guarded" % (name, len(r["inside"])))
        if r["contacts"] == 0:
            problems.append("%s has no contacts" % name)
        if not r["m1closed"]:
            problems.append("%s has no closed Metal1 ring" % name)
        if r["wellok"] == "0":
            problems.append("%s: NWell does not cover the ring and its hole" % name)
        good = r["closed"] and r["contacts"] > 0 and r["m1closed"] and r["wellok"] != "0" and not r["band"]
        for h in r["holes"]:
            hr = db.Region(h)
            for d in devices:
                want = "p" if d["type"] == "nmos" else "n"
                if want == r["kind"] and good and d["ring"] is None and (d["region"] - hr).is_empty():
                    d["ring"] = i
    for j, d in enumerate(devices, 1):
        print("device %d type %s fingers %d bbox %s ring %s" % (
            j, d["type"], d["fingers"], box(d["poly"].bbox(), dbu), d["ring"] or "none"))
        if d["ring"] is None:
            problems.append("%s device %d at %s is not inside a closed %s ring with contacts" % (
                d["type"].upper(), j, box(d["poly"].bbox(), dbu), "p+" if d["type"] == "nmos" else "n+ (in NWell)"))
    if not devices:
        problems.append("no MOS device in %s" % top)
    for p in problems:
        print("problem " + p)
    print("verdict " + ("pass" if not problems else "fail"))
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: ringcheck.py LAYOUT.gds TOPCELL")
    sys.exit(main(sys.argv[1], sys.argv[2]))
