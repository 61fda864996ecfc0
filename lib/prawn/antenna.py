# Antenna ratios of a GDS by the kit's own formula (run by
# prawn::signoff::antenna through prawn::sim with the kit's Python; Tcl
# parses the printout). The kit's deck (rule_decks/antenna.drc) reports a
# gate only when its ratio crosses the limit; this prints the ratio
# itself, so a report can say how far each pin is from the limit.
#
# Formula (antenna.drc, rules Ant.b/e and Ant.d/f), per gate polygon
# (GatPoly and Activ):
#   for each metal M of Metal1 ... TopMetal2, the net is built with the
#   layers up to M only (GatPoly, Cont, Metal1, Via1 ... M: a wire that
#   joins two gates above M does not join them at M), and the term is
#   (area of M on the gate's net) / (area of gate on that net);
#   the metal ratio is the sum of the seven terms, the via ratio the same
#   over Via1 ... TopVia2 (the net built up to that via).
#   diode: the gate's net, built with every layer, holds more than
#   0.16 um2 of contacted diffusion (the deck's own constant) (a drain, a dantenna): the
#   limit is then Ant_e (vias Ant_f), else Ant_b (vias Ant_d).
#   Limits are read from the kit's sg13g2_tech_default.json.
# A pin's ratio: the largest over the gates of the net its text names
# (a text on a metal's pin-text datatype 25, on that metal's net).
#
# Usage: python3 antenna.py LAYOUT.gds TOPCELL RULES.json [THRESHOLD]
# Printout, one record a line (coordinates in um):
#   limits b B d D e E f F
#   gate X Y ratio R vias V diode 0|1    (every gate whose metal ratio is
#                                          at least THRESHOLD; default: none)
#   pin NAME ratio R vias V diode 0|1 limit L gates N at X Y
#                                         (a pin on no gate: ratio 0 gates 0)
#   problem TEXT
#   END
import json
import sys
import klayout.db as db

# layer: (GDS layer, datatype) as antenna.drc reads them
L = {"activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "nsd_block": (7, 21), "psd": (14, 0),
     "nwell": (31, 0), "recog_diode": (99, 31),
     "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
     "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0),
     "topmetal1": (126, 0), "topvia2": (133, 0), "topmetal2": (134, 0)}
# the kit's sequence above Cont, each with its kind (m: metal ratio, v: via)
STACK = [("metal1", "m"), ("via1", "v"), ("metal2", "m"), ("via2", "v"), ("metal3", "m"),
         ("via3", "v"), ("metal4", "m"), ("via4", "v"), ("metal5", "m"), ("topvia1", "v"),
         ("topmetal1", "m"), ("topvia2", "v"), ("topmetal2", "m")]
# the metals' pin texts (datatype 25) and the metal they name
PINTEXT = [((8, 25), "metal1"), ((10, 25), "metal2"), ((30, 25), "metal3"), ((50, 25), "metal4"),
           ((67, 25), "metal5"), ((126, 25), "topmetal1"), ((134, 25), "topmetal2")]


def main(path, top, rules, threshold=None):
    with open(rules) as f:
        r = json.load(f)["drc_rules"]
    lim = {k: float(r["Ant_" + k]) for k in "bdefg"}
    print("limits b %g d %g e %g f %g" % (lim["b"], lim["d"], lim["e"], lim["f"]))
    ly = db.Layout()
    ly.read(path)
    cell = ly.cell(top)
    if cell is None:
        print("problem no cell %s in %s" % (top, path))
        print("END")
        return
    dbu = ly.dbu
    # flat: one circuit, so a gate polygon is one key in every stage
    cell.flatten(True)

    def build(upto):
        """The kit's nets built with the layers of STACK up to index upto
        (-1: none above Cont). Returns (l2n, regions)."""
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, cell, []))
        g = {}
        for name, (ln, dt) in L.items():
            li = ly.find_layer(ln, dt)
            g[name] = l2n.make_layer(li if li is not None else ly.layer(ln, dt), name)
        gate = g["gatpoly"] & g["activ"]
        poly_on_field = g["gatpoly"] - g["activ"]
        nactiv_con = (g["activ"] - g["gatpoly"]) - (g["psd"] + g["nsd_block"])
        pactiv_con = (g["activ"] - g["gatpoly"]) & g["psd"]
        diode = nactiv_con + pactiv_con
        for name, reg in (("gate", gate), ("poly_on_field", poly_on_field), ("diode", diode)):
            l2n.register(reg, name)
            g[name] = reg
        # the kit also joins dantenna and dpantenna to Cont: both are part
        # of diode (contacted diffusion), so diode alone gives the same nets
        chain = [g["cont"]] + [g[n] for n, _ in STACK[:upto + 1]]
        for reg in [gate, poly_on_field, diode] + chain:
            l2n.connect(reg)
        l2n.connect(poly_on_field, gate)
        l2n.connect(gate, g["cont"])
        l2n.connect(poly_on_field, g["cont"])
        l2n.connect(diode, g["cont"])
        for a, b in zip(chain, chain[1:]):
            l2n.connect(a, b)
        l2n.extract_netlist()
        return l2n, g

    def key(p):
        c = p.bbox().center()
        return (c.x, c.y)

    sums = {"m": {}, "v": {}}
    where = {}
    for i, (name, kind) in enumerate(STACK):
        l2n, g = build(i)
        for circ in l2n.netlist().each_circuit():
            for net in circ.each_net():
                gates = l2n.shapes_of_net(net, g["gate"], True)
                if gates.is_empty():
                    continue
                ga = gates.area()
                term = l2n.shapes_of_net(net, g[name], True).area() / ga if ga else 0.0
                for p in gates.merged().each():
                    k = key(p)
                    where[k] = p
                    sums[kind][k] = sums[kind].get(k, 0.0) + term
        l2n._destroy()

    # full connectivity: diode flag and the pins' nets
    l2n, g = build(len(STACK) - 1)
    diodes = {}
    for circ in l2n.netlist().each_circuit():
        for net in circ.each_net():
            gates = l2n.shapes_of_net(net, g["gate"], True)
            if gates.is_empty():
                continue
            d = 1 if l2n.shapes_of_net(net, g["diode"], True).area() * dbu * dbu > 0.16 else 0
            for p in gates.merged().each():
                diodes[key(p)] = (d, net.cluster_id)

    def um(k):
        return k[0] * dbu, k[1] * dbu

    if threshold is not None:
        for k in sorted(sums["m"], key=lambda k: (-sums["m"][k], k)):
            if sums["m"][k] < threshold:
                break
            print("gate %.3f %.3f ratio %.2f vias %.3f diode %d" % (um(k) + (sums["m"][k], sums["v"].get(k, 0.0),
                                                                          diodes.get(k, (0, 0))[0])))

    done = set()
    for (ln, dt), mname in PINTEXT:
        li = ly.find_layer(ln, dt)
        if li is None:
            continue
        for s in cell.shapes(li).each():
            if not s.is_text():
                continue
            name = s.text.string
            net = l2n.probe_net(g[mname], db.Point(s.text.x, s.text.y))
            if net is None:
                print("problem pin text %s finds no %s at %.3f %.3f" % (name, mname, s.text.x * dbu, s.text.y * dbu))
                continue
            if (name.lower(), net.cluster_id) in done:
                continue
            done.add((name.lower(), net.cluster_id))
            ks = [k for k, (d, c) in diodes.items() if c == net.cluster_id]
            if not ks:
                print("pin %s ratio 0 vias 0 diode 0 limit %g gates 0 at - -" % (name, lim["b"]))
                continue
            k = max(ks, key=lambda k: (sums["m"].get(k, 0.0), k))
            d = diodes[k][0]
            print("pin %s ratio %.2f vias %.3f diode %d limit %g gates %d at %.3f %.3f" % (
                name, sums["m"].get(k, 0.0), max(sums["v"].get(k, 0.0) for k in ks), d,
                lim["e"] if d else lim["b"], len(ks), *um(k)))
    print("END")


if __name__ == "__main__":
    if len(sys.argv) not in (4, 5):
        sys.exit("usage: antenna.py LAYOUT.gds TOPCELL RULES.json [THRESHOLD]")
    main(*sys.argv[1:4], *(float(a) for a in sys.argv[4:]))
