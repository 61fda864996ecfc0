# The rppd repair of a GDS that Magic wrote (run by prawn::layout::fixGds
# through prawn::sim with the kit's Python, which has the klayout module).
# Magic's cifout paints GatPoly only on the two contact heads of an rppd
# and no EXTBlock, so the kit's KLayout LVS, whose rppd is
# PolyRes & EXTBlock & pSD & SalBlock interacting GatPoly, drops it
# without a word. For every PolyRes shape of a cell this adds, in that
# cell, what the kit's own rppd cell (libs.ref sg13g2_pr) carries:
#   GatPoly 5/0 over the body (PolyRes 128/0);
#   EXTBlock 111/0 = (body and its GatPoly heads) sized 0.18 um
#     (Rppd.d: EXTBlock enclosure of GatPoly 0.18) joined with the body's
#     SalBlock 28/0 (0.20 beyond the body across it).
# Usage: python3 gdsfix.py IN.gds OUT.gds ; prints one line per body:
#   rppd CELL X1 Y1 X2 Y2 (um), then "done N".
import sys
import klayout.db as db

GATPOLY, EXTBLOCK, SALBLOCK, POLYRES = (5, 0), (111, 0), (28, 0), (128, 0)
EXT_ENCL = 0.18  # Rppd.d


def main(src, dst):
    ly = db.Layout()
    ly.read(src)
    li = {k: ly.layer(*k) for k in (GATPOLY, EXTBLOCK, SALBLOCK, POLYRES)}
    n = 0
    dbu = ly.dbu
    for cell in ly.each_cell():
        body = db.Region(cell.shapes(li[POLYRES]))
        if body.is_empty():
            continue
        body.merge()
        poly = db.Region(cell.shapes(li[GATPOLY]))
        heads = poly.interacting(body)
        sal = db.Region(cell.shapes(li[SALBLOCK])).interacting(body)
        ext = (body + heads).merged().sized(int(round(EXT_ENCL / dbu))) + sal
        cell.shapes(li[GATPOLY]).insert(body)
        cell.shapes(li[EXTBLOCK]).insert(ext.merged())
        for p in body.each():
            b = p.bbox()
            print("rppd %s %.3f %.3f %.3f %.3f" % (cell.name, b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu))
            n += 1
    tmp = dst + ".tmp.gds"
    ly.write(tmp)
    import os
    os.replace(tmp, dst)
    print("done %d" % n)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: gdsfix.py IN.gds OUT.gds")
    main(sys.argv[1], sys.argv[2])
