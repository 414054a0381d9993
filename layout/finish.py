"""Finish a cell's GDS from Magic: the pSD band, bu_tap's tie markers, block checks."""
import argparse
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import template as T  # noqa: E402
import clampcell  # noqa: E402
import esdcells  # noqa: E402

PSD = (14, 0)
NWELL = (31, 0)
SUBSTRATE = (40, 0)
TEXT = (63, 0)
BLOCKS = {esdcells.CELL: ["diodevdd_2kv", "diodevss_2kv"], clampcell.CELL: [clampcell.MODEL]}


def finish(cell, src, dst):
    ly = db.Layout()
    ly.read(src)
    tops = ly.top_cells()
    if len(tops) != 1 or tops[0].name != cell:
        raise ValueError(f"{src}: expected one top cell {cell}, found {[c.name for c in tops]}")
    top = tops[0]
    if cell in BLOCKS:
        check_block(ly, top, src)
        write(ly, dst)
        return
    w = T.width(cell)
    um = lambda v: int(round(v / ly.dbu))  # noqa: E731
    psd = ly.layer(*PSD)

    # Magic grows pSD around each P+ diffusion and gate. We replace it by one
    # band from edge to edge, so implant edges match on both sides of a cell.
    if cell != "bu_tap":
        top.shapes(psd).clear()
        top.shapes(psd).insert(db.Box(um(0), um(T.PSD_Y[0]), um(w), um(T.PSD_Y[1])))
    else:
        # The kit deck extracts ntap1 and ptap1 only under these markers
        nw = top.bbox_per_layer(ly.layer(*NWELL))
        sub = top.bbox_per_layer(ly.layer(*SUBSTRATE))
        if nw.empty() or sub.empty():
            raise ValueError(f"{src}: bu_tap lacks NWell or Substrate (40/0)")
        txt = ly.layer(*TEXT)
        top.shapes(txt).insert(db.Text("well", db.Trans(nw.center())))
        top.shapes(txt).insert(db.Text("sub!", db.Trans(sub.center())))
    write(ly, dst)


def check_block(ly, top, src):
    """Magic keeps read-only subcells as read: every kit device must still be there."""
    children = sorted(ly.cell(i).name for i in top.each_child_cell())
    if children != sorted(BLOCKS[top.name]):
        raise ValueError(f"{src}: {top.name} holds {children}, not {sorted(BLOCKS[top.name])}")
    recog = ly.find_layer(*esdcells.RECOG_ESD)
    if recog is None or top.dbbox_per_layer(recog).empty():
        raise ValueError(f"{src}: {top.name} has no Recog.esd (99/30) in its devices")


def write(ly, dst):
    tmp = dst + ".tmp.gds"
    ly.write(tmp)
    os.replace(tmp, dst)


def main(argv):
    parser = argparse.ArgumentParser(
        description="Replace pSD by the template's band (every cell but bu_tap) or add "
                    "bu_tap's well and sub! markers; OUT is written only if every step succeeds.")
    parser.add_argument("cell", metavar="CELL")
    parser.add_argument("src", metavar="IN.gds")
    parser.add_argument("dst", metavar="OUT.gds")
    args = parser.parse_args(argv[1:])
    finish(args.cell, args.src, args.dst)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
