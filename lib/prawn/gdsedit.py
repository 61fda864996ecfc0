# Edits of a GDS's top cell, one operation a line of an operations file
# (run by prawn::opamplayout through prawn::sim with the kit's Python):
# the shield markers the op-amp's layout carries, and the planted faults
# of its tests, each drawn on a copy of the layout. Coordinates in um.
#   text L/D X Y STRING...   a text (the rest of the line) at X Y
#   add L/D X1 Y1 X2 Y2      a rectangle on layer L/D
#   cut L/D X1 Y1 X2 Y2      the box taken out of the top cell's shapes of
#                            L/D (the shapes merged where they are cut)
#   delinst X1 Y1 X2 Y2      every instance of the top cell whose box lies
#                            inside the box
#   moveinst X1 Y1 X2 Y2 DX DY  every such instance moved by DX DY
#   clear L/D                every shape and text of L/D in the top cell
#   cell NAME                the operations after it edit cell NAME (a
#                            block inside the layout, its own coordinates)
#                            instead of the top cell
#   retext L/D OLD NEW       every text OLD on L/D becomes NEW (several
#                            pairs may follow: all are read before any
#                            is applied, so "retext 67/25 a b b a"
#                            exchanges two labels)
#   untext L/D NAME...       every text NAME on L/D deleted (a pin taken
#                            away, its metal left as it is)
#   unpin                    every text, and every shape on a pin datatype
#                            (2), of every cell below the top: a block's
#                            pins become plain metal inside a larger one
#                            (else the kit's LVS makes them pins of the top)
# IN may be new:NAME: an empty layout (dbu 1 nm) with one cell NAME, which
# the operations draw (a test cell from a list of boxes).
# Usage: python3 gdsedit.py IN.gds OUT.gds OPSFILE ; prints one line per
# operation ("op N ...: K shapes"), then "done N". An operation that
# touches nothing is an error: a fault that plants nothing must not pass
# for one.
import os
import sys
import klayout.db as db


def main(src, dst, opsfile):
    ly = db.Layout()
    if src.startswith("new:"):
        ly.dbu = 0.001
        top = ly.create_cell(src[4:])
    else:
        ly.read(src)
        top = ly.top_cell()
    dbu = ly.dbu

    def box(vals):
        x1, y1, x2, y2 = (float(v) for v in vals)
        return db.DBox(x1, y1, x2, y2).to_itype(dbu)

    def layer(spec):
        lnum, dt = (int(v) for v in spec.split("/"))
        return ly.layer(lnum, dt)

    n = 0
    with open(opsfile) as f:
        lines = [ln.strip() for ln in f if ln.strip() and not ln.startswith("#")]
    for line in lines:
        w = line.split()
        op = w[0]
        if op == "cell":
            c = ly.cell(w[1]) if len(w) == 2 else None
            if c is None:
                sys.exit("gdsedit.py: no cell '%s'" % " ".join(w[1:]))
            top = c
            k = 1
        elif op == "text":
            x, y = float(w[2]), float(w[3])
            top.shapes(layer(w[1])).insert(db.DText(" ".join(w[4:]), db.DTrans(db.DVector(x, y))))
            k = 1
        elif op == "add":
            top.shapes(layer(w[1])).insert(box(w[2:6]))
            k = 1
        elif op == "cut":
            li = layer(w[1])
            b = box(w[2:6])
            shapes = top.shapes(li)
            hit = [s for s in shapes.each_overlapping(b) if not s.is_text()]
            k = len(hit)
            if k:
                r = db.Region()
                for s in hit:
                    r.insert(s.polygon)
                    shapes.erase(s)
                r.merge()
                shapes.insert(r - db.Region(b))
        elif op == "retext":
            pairs = dict(zip(w[2::2], w[3::2]))
            if len(w) < 4 or len(w) % 2:
                sys.exit("gdsedit.py: retext wants L/D and pairs OLD NEW: '%s'" % line)
            shapes = top.shapes(layer(w[1]))
            hit = [s for s in shapes.each() if s.is_text() and s.text_string in pairs]
            k = len(hit)
            for s in hit:
                s.text_string = pairs[s.text_string]
        elif op == "untext":
            if len(w) < 3:
                sys.exit("gdsedit.py: untext wants L/D and names: '%s'" % line)
            shapes = top.shapes(layer(w[1]))
            hit = [s for s in shapes.each() if s.is_text() and s.text_string in w[2:]]
            k = len(hit)
            for s in hit:
                shapes.erase(s)
        elif op == "clear":
            shapes = top.shapes(layer(w[1]))
            k = shapes.size()
            shapes.clear()
        elif op == "unpin":
            k = 0
            for ci in top.called_cells():
                c = ly.cell(ci)
                for li in ly.layer_indexes():
                    info = ly.get_info(li)
                    shapes = c.shapes(li)
                    hit = [s for s in shapes.each() if s.is_text() or info.datatype == 2]
                    k += len(hit)
                    for s in hit:
                        shapes.erase(s)
        elif op == "delinst":
            b = box(w[1:5])
            hit = [i for i in top.each_inst() if i.bbox().inside(b)]
            k = len(hit)
            for i in hit:
                i.delete()
        elif op == "moveinst":
            b = box(w[1:5])
            d = db.Vector(int(round(float(w[5]) / dbu)), int(round(float(w[6]) / dbu)))
            hit = [i for i in top.each_inst() if i.bbox().inside(b)]
            k = len(hit)
            for i in hit:
                i.transform(db.Trans(d))
        else:
            sys.exit("gdsedit.py: unknown operation '%s'" % op)
        if k == 0:
            sys.exit("gdsedit.py: '%s' touches nothing" % line)
        n += 1
        print("op %d %s: %d shapes" % (n, op, k))
    tmp = dst + ".tmp.gds"
    ly.write(tmp)
    os.replace(tmp, dst)
    print("done %d" % n)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: gdsedit.py IN.gds OUT.gds OPSFILE")
    main(*sys.argv[1:])
