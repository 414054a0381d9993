"""Finish a row cell's GDS written by Magic (KLayout Python).

    python3 layout/finish.py CELL IN.gds OUT.gds

Magic grows pSD around each P+ diffusion and gate; the row template wants
one pSD band (template.PSD_Y) from edge to edge in every cell but bu_tap, so
that implant edges match on both sides of every cell. This replaces pSD
(14/0) by that band. For bu_tap it adds the kit LVS deck's tie markers: a
TEXT (63/0) `well` on the NWell and `sub!` on the Substrate (40/0) of the P+
tie, so that the kit's deck extracts ntap1 and ptap1. OUT is written only if
every step succeeds.
"""
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import template as T  # noqa: E402

PSD = (14, 0)
NWELL = (31, 0)
SUBSTRATE = (40, 0)
TEXT = (63, 0)


def finish(cell, src, dst):
    ly = db.Layout()
    ly.read(src)
    tops = ly.top_cells()
    if len(tops) != 1 or tops[0].name != cell:
        raise ValueError(f"{src}: expected one top cell {cell}, found {[c.name for c in tops]}")
    top = tops[0]
    w = T.width(cell)
    um = lambda v: int(round(v / ly.dbu))  # noqa: E731
    psd = ly.layer(*PSD)
    if cell != "bu_tap":
        top.shapes(psd).clear()
        top.shapes(psd).insert(db.Box(um(0), um(T.PSD_Y[0]), um(w), um(T.PSD_Y[1])))
    else:
        nw = top.bbox_per_layer(ly.layer(*NWELL))
        sub = top.bbox_per_layer(ly.layer(*SUBSTRATE))
        if nw.empty() or sub.empty():
            raise ValueError(f"{src}: bu_tap lacks NWell or Substrate (40/0)")
        txt = ly.layer(*TEXT)
        top.shapes(txt).insert(db.Text("well", db.Trans(nw.center())))
        top.shapes(txt).insert(db.Text("sub!", db.Trans(sub.center())))
    tmp = dst + ".tmp.gds"
    ly.write(tmp)
    os.replace(tmp, dst)


def main(argv):
    if len(argv) != 4:
        sys.stderr.write("usage: finish.py CELL IN.gds OUT.gds\n")
        return 2
    finish(argv[1], argv[2], argv[3])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
