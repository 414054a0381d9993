"""Shapes of an OpenROAD database in block coordinates, as (layer, x1, y1, x2, y2)."""
import os

# First bytes of every OpenDB file
MAGIC = b"EHTABDAN"


def open_design(path):
    """An openroad.Design holding the database at path; ValueError if it can't be read."""
    import openroad

    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    if os.path.getsize(path) == 0:
        raise ValueError(f"{path}: empty file")
    try:
        with open(path, "rb") as handle:
            head = handle.read(len(MAGIC))
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None
    if head != MAGIC:
        raise ValueError(f"{path} is not an OpenDB database (it begins {head!r})")
    # readDb takes a UTF-8 string only, and raises TypeError on any other name
    try:
        os.fsencode(path).decode("utf-8")
    except UnicodeDecodeError:
        raise ValueError(f"{path!r}: the file name is not UTF-8, which OpenROAD cannot open") from None

    # We read through Design.readDb, which raises on a file cut short where
    # odb.read_db aborts the process (signal 6). A failed read leaves a half
    # built database whose destructor aborts as well, so we disown the Tech
    # and Design and let them live until the process ends.
    tech = openroad.Tech()
    design = openroad.Design(tech)
    tech.thisown = design.thisown = False
    try:
        design.readDb(path)
    except RuntimeError as error:
        raise ValueError(f"{path} is not a whole OpenDB database ({error})") from None
    except TypeError as error:
        raise ValueError(f"{path!r}: OpenROAD cannot take the file name ({error})") from None
    return design


def block_of(design, path):
    """The design's block; ValueError if its database holds none, or one without units."""
    chip = design.getDb().getChip()
    if chip is None or chip.getBlock() is None:
        raise ValueError(f"{path} holds no block")
    if chip.getBlock().getDbUnitsPerMicron() <= 0:
        raise ValueError(f"{path} holds a block without database units")
    return chip.getBlock()


def open_block(path):
    """The database and its block; ValueError if the file holds none."""
    design = open_design(path)
    return design.getDb(), block_of(design, path)


def rect(box, dx=0, dy=0):
    return (box.getTechLayer().getName(), box.xMin() + dx, box.yMin() + dy, box.xMax() + dx, box.yMax() + dy)


def placed(inst, box):
    """A master's box where the instance puts it."""
    import odb

    low, high = odb.Point(box.xMin(), box.yMin()), odb.Point(box.xMax(), box.yMax())
    transform = inst.getTransform()
    transform.apply(low)
    transform.apply(high)
    return (box.getTechLayer().getName(), min(low.getX(), high.getX()), min(low.getY(), high.getY()),
            max(low.getX(), high.getX()), max(low.getY(), high.getY()))


def special_wiring(net):
    """(is_via, rects, shape type) for every special wire shape; a via brings the boxes of all its layers."""
    for wire in net.getSWires():
        for box in wire.getWires():
            if box.isVia():
                via = box.getBlockVia() or box.getTechVia()
                x, y = box.getViaXY()
                yield True, [rect(part, x, y) for part in via.getBoxes()], box.getWireShapeType()
            else:
                yield False, [rect(box)], box.getWireShapeType()


def pin_rects(terms):
    """Boxes of block terminals."""
    return [rect(box) for term in terms for pin in term.getBPins() for box in pin.getBoxes()]
