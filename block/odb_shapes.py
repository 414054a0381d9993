"""Shapes of an OpenROAD database in block coordinates, as (layer, x1, y1, x2, y2)."""


# First bytes of every OpenDB file. odb.read_db aborts the whole process on
# a file without them, so we look before we read.
MAGIC = b"EHTABDAN"


def open_block(path):
    """The database and its block; ValueError if the file holds none."""
    import odb

    try:
        with open(path, "rb") as handle:
            head = handle.read(len(MAGIC))
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None
    if head != MAGIC:
        raise ValueError(f"{path} is not an OpenDB database (it begins {head!r})")
    db = odb.dbDatabase.create()
    odb.read_db(db, path)
    chip = db.getChip()
    if chip is None or chip.getBlock() is None:
        raise ValueError(f"{path} holds no block")
    return db, chip.getBlock()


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
