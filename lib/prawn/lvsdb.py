# Reads a KLayout LVS database (.lvsdb) and prints its cross-reference as
# tab-separated lines for prawn::signoff::lvs (Tcl) to parse:
#   PAIR  kind status circuit layout-name schematic-name
#         (kind: circuit, subcircuit, net, pin; "" where a side is missing)
#   DEVICE status circuit l-name l-class l-params s-name s-class s-params
#         (params "NAME=VALUE ..." of the class's primary parameters, the
#          ones the compare weighs, and w, l, which the MIM cap's class
#          compares without marking them primary)
#   COUNT class n   devices of the layout (extracted) netlist by class
#   REFERENCE n     circuits of the schematic netlist
#   END             the last line: the database was read to the end
# Usage: python3 lvsdb.py FILE.lvsdb
import sys
import klayout.db as db


def name(obj):
    if obj is None:
        return ""
    # circuits have a name; nets, pins, devices an expanded one ($6 if unnamed)
    return obj.expanded_name() if hasattr(obj, "expanded_name") else obj.name


def params(dev):
    if dev is None:
        return ""
    cls = dev.device_class()
    return " ".join("%s=%.10g" % (p.name, dev.parameter(p.id()))
                    for p in cls.parameter_definitions() if p.is_primary or p.name.lower() in ("w", "l"))


def main(path):
    lvs = db.LayoutVsSchematic()
    lvs.read(path)
    xref = lvs.xref()
    ref = lvs.reference
    print("REFERENCE\t%d" % (0 if ref is None else sum(1 for _ in ref.each_circuit())))
    for cp in xref.each_circuit_pair():
        cname = name(cp.first()) or name(cp.second())
        print("PAIR\tcircuit\t%s\t%s\t%s\t%s" % (cp.status(), cname, name(cp.first()), name(cp.second())))
        for kind, it in (("subcircuit", xref.each_subcircuit_pair), ("net", xref.each_net_pair),
                         ("pin", xref.each_pin_pair)):
            for p in it(cp):
                print("PAIR\t%s\t%s\t%s\t%s\t%s" % (kind, p.status(), cname, name(p.first()), name(p.second())))
        for p in xref.each_device_pair(cp):
            a, b = p.first(), p.second()
            print("DEVICE\t%s\t%s\t%s\t%s\t%s\t%s\t%s\t%s" % (
                p.status(), cname, name(a), a.device_class().name if a else "", params(a),
                name(b), b.device_class().name if b else "", params(b)))
    counts = {}
    for c in lvs.netlist().each_circuit():
        for d in c.each_device():
            counts[d.device_class().name] = counts.get(d.device_class().name, 0) + 1
    for k in sorted(counts):
        print("COUNT\t%s\t%d" % (k, counts[k]))
    print("END")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: lvsdb.py FILE.lvsdb")
    main(sys.argv[1])
