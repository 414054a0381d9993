"""A copy of the kit's nmoscl_4 PCell whose VDD and VSS Metal3 pins carry labels the kit's LVS deck reads."""
import argparse
import os
import sys

import klayout.db as db

CELL = "nmoscl_4"
PORTS = ("VDD", "VSS")
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
TEXT = (63, 0)


class LabelError(Exception):
    """The PCell's GDS cannot be read or lacks a labelled pin (exit 2)."""


def pin_labels(cell, layout):
    """{port: Point} of the TEXT labels on a Metal3 pin (its edge included), exactly one per port."""
    pin_index = layout.find_layer(*METAL3_PIN)
    text_index = layout.find_layer(*TEXT)
    if pin_index is None or text_index is None:
        raise LabelError(f"{cell.name} has no Metal3 pins (30/2) or no TEXT (63/0)")
    pins = list(db.Region(cell.begin_shapes_rec(pin_index)).merged().each())
    found = {port: [] for port in PORTS}
    for shape in cell.shapes(text_index).each():
        if shape.is_text() and shape.text_string in found:
            at = shape.text_pos
            if any(pin.inside(at) for pin in pins):
                found[shape.text_string].append(at)
    for port, points in found.items():
        if len(points) != 1:
            raise LabelError(f"{cell.name} has {len(points)} TEXT labels {port} on a Metal3 pin, not one")
    return {port: points[0] for port, points in found.items()}


def label(source, target):
    layout = db.Layout()
    try:
        layout.read(source)
    except RuntimeError as error:
        raise LabelError(f"cannot read {source}: {error}")
    cell = layout.cell(CELL)
    if cell is None:
        raise LabelError(f"{source} has no cell {CELL}")
    labels = pin_labels(cell, layout)

    # The PCell writes its port names on TEXT, which the deck does not take as Metal3 net
    # names, so each name is copied onto Metal3.text at the same point to make a pin.
    text_index = layout.layer(*METAL3_TEXT)
    for port, at in labels.items():
        cell.shapes(text_index).insert(db.Text(port, db.Trans(at)))

    folder = os.path.dirname(os.path.abspath(target))
    os.makedirs(folder, exist_ok=True)
    partial = target + ".tmp.gds"
    layout.write(partial)
    os.replace(partial, target)
    return {port: at.to_dtype(layout.dbu) for port, at in labels.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Copy the nmoscl_4 PCell drawn by layout/pcells.py to OUT with Metal3.text (30/25) "
                    "labels VDD and VSS at the points of its TEXT (63/0) labels on its Metal3 pins, so "
                    "the kit's LVS deck finds top-level pins. Exit 2 when the input cannot be read or "
                    "has not exactly one such label per port.")
    parser.add_argument("gds", metavar="PCELL_GDS")
    parser.add_argument("out", metavar="OUT")
    args = parser.parse_args(argv)
    if not os.path.isfile(args.gds):
        print(f"kit_nmoscl4_line: cannot label: {args.gds} does not exist", file=sys.stderr)
        return 2
    try:
        labels = label(args.gds, args.out)
    except LabelError as error:
        print(f"kit_nmoscl4_line: cannot label: {error}", file=sys.stderr)
        return 2
    for port, at in sorted(labels.items()):
        print(f"{port}_um = {at.x:.3f} {at.y:.3f}")
    print(f"out = {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
