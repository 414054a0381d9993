"""VBIAS check of a block database: opens to the block pin, shorts to other nets' fixed metal."""
import argparse
import math
import os
import sys
from collections import defaultdict
from dataclasses import dataclass

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import odb_shapes  # noqa: E402

NET = "VBIAS"
BIN = 5000  # dbu per bin of the neighbour search


@dataclass(frozen=True)
class Shape:
    layer: str
    x1: int
    y1: int
    x2: int
    y2: int
    owner: str

    def width(self):
        return min(self.x2 - self.x1, self.y2 - self.y1)


@dataclass
class SpacingRule:
    """Least space on one layer; lookup(width, run) reads a PARALLELRUNLENGTH table where there is one."""
    least: int
    lookup: object = None

    def needed(self, width, run):
        if self.lookup is None:
            return self.least
        return max(self.least, self.lookup(width, run))


@dataclass
class Block:
    pins: dict        # instance: [Shape] of its VBIAS pin; [] if unplaced or on another net
    wires: list       # VBIAS special wires, vias split into their layers
    block_pins: list  # shapes of the block pin VBIAS
    others: list      # other nets' special wires and pins, every obstruction
    rules: dict       # layer: SpacingRule
    cuts: dict        # cut layer: (metal below, metal above)
    dbu: int


def gaps(a, b):
    """Separation of two boxes in x and in y; negative where their projections overlap."""
    return max(a.x1, b.x1) - min(a.x2, b.x2), max(a.y1, b.y1) - min(a.y2, b.y2)


def distance(a, b):
    dx, dy = gaps(a, b)
    return math.hypot(max(dx, 0), max(dy, 0))


def parallel_run(a, b):
    """Length over which two boxes face each other; 0 for boxes that lie corner to corner."""
    dx, dy = gaps(a, b)
    if dx >= 0 and dy < 0:
        return -dy
    if dy >= 0 and dx < 0:
        return -dx
    return 0


def touching(a, b):
    """Same-layer boxes that overlap or share an edge of some length (a corner alone joins nothing)."""
    dx, dy = gaps(a, b)
    return dx <= 0 and dy <= 0 and (dx < 0 or dy < 0)


def too_close(rule, a, b):
    """(True, needed) when two boxes overlap or lie closer than the rule asks."""
    dx, dy = gaps(a, b)
    needed = rule.needed(max(a.width(), b.width()), parallel_run(a, b))
    if dx < 0 and dy < 0:
        return True, needed
    return distance(a, b) < needed, needed


class Groups:
    def __init__(self, count):
        self.parent = list(range(count))

    def find(self, i):
        while self.parent[i] != i:
            self.parent[i] = self.parent[self.parent[i]]
            i = self.parent[i]
        return i

    def join(self, i, j):
        self.parent[self.find(i)] = self.find(j)


def bins(shape, grow=0):
    for bx in range((shape.x1 - grow) // BIN, (shape.x2 + grow) // BIN + 1):
        for by in range((shape.y1 - grow) // BIN, (shape.y2 + grow) // BIN + 1):
            yield bx, by


def find_opens(block):
    """Instances whose VBIAS pin does not reach the block pin, with the reason."""
    if not block.block_pins:
        return [("(block)", f"the block has no pin {NET}")] + [(name, f"the block has no pin {NET}") for name in sorted(block.pins)]
    shapes = list(block.block_pins) + list(block.wires)
    owners = {}
    for name, pins in block.pins.items():
        owners[name] = list(range(len(shapes), len(shapes) + len(pins)))
        shapes += pins
    groups = Groups(len(shapes))
    grid = defaultdict(list)
    for i, shape in enumerate(shapes):
        for key in bins(shape):
            grid[shape.layer, key].append(i)
    for i, shape in enumerate(shapes):
        below_above = block.cuts.get(shape.layer)
        layers = [shape.layer] + list(below_above or ())
        for layer in layers:
            for key in bins(shape):
                for j in grid.get((layer, key), ()):
                    if j == i:
                        continue
                    other = shapes[j]
                    if layer == shape.layer:
                        joined = touching(shape, other)
                    else:
                        dx, dy = gaps(shape, other)
                        joined = dx < 0 and dy < 0
                    if joined:
                        groups.join(i, j)
    root = {groups.find(i) for i in range(len(block.block_pins))}
    opens = []
    for name in sorted(block.pins):
        if not block.pins[name]:
            opens.append((name, f"it is not placed, or its {NET} pin is on no net {NET}"))
        elif not any(groups.find(i) in root for i in owners[name]):
            shape = block.pins[name][0]
            opens.append((name, f"its VBIAS pin at ({shape.x1 / block.dbu:.3f}, {shape.y1 / block.dbu:.3f}) does not reach the block pin"))
    return opens


def find_shorts(block):
    """(VBIAS shape, other shape, needed space) for every pair that overlaps or lies too close."""
    mine = list(block.block_pins) + list(block.wires) + [shape for pins in block.pins.values() for shape in pins]
    reach = max((rule.needed(10 ** 9, 10 ** 9) for rule in block.rules.values()), default=0)
    grid = defaultdict(list)
    for j, other in enumerate(block.others):
        for key in bins(other, reach):
            grid[other.layer, key].append(j)
    shorts = []
    for shape in mine:
        rule = block.rules.get(shape.layer)
        if rule is None:
            raise ValueError(f"no spacing rule for layer {shape.layer}")
        seen = set()
        for key in bins(shape):
            for j in grid.get((shape.layer, key), ()):
                if j in seen:
                    continue
                seen.add(j)
                other = block.others[j]
                if other.owner.split("/")[0] == shape.owner.split("/")[0] and "/" in shape.owner:
                    continue  # a cell's own obstruction next to its own rail
                close, needed = too_close(rule, shape, other)
                if close:
                    shorts.append((shape, other, needed))
    return shorts


def read_block(path):
    """The shapes that the check needs, from an OpenROAD database."""
    db, block = odb_shapes.open_block(path)
    tech = db.getTech()
    dbu = block.getDbUnitsPerMicron()

    rules, cuts = {}, {}
    for layer in tech.getLayers():
        name = layer.getName()
        if layer.getType() == "ROUTING":
            rules[name] = routing_rule(layer)
        elif layer.getType() == "CUT" and layer.getLowerLayer() and layer.getUpperLayer():
            rules[name] = SpacingRule(layer.getSpacing())
            cuts[name] = (layer.getLowerLayer().getName(), layer.getUpperLayer().getName())

    def box_shape(box, owner):
        return Shape(*odb_shapes.rect(box), owner)

    def wire_shapes(net):
        return [Shape(*part, net.getName()) for _via, rects, _kind in odb_shapes.special_wiring(net)
                for part in rects]

    def placed(inst, box, owner):
        return Shape(*odb_shapes.placed(inst, box), owner)

    vbias = block.findNet(NET)
    if vbias is None:
        raise ValueError(f"{path}: the block has no net {NET}")
    wires = wire_shapes(vbias)
    block_pins = [box_shape(box, f"pin {NET}") for term in vbias.getBTerms() if term.getName() == NET
                  for pin in term.getBPins() for box in pin.getBoxes()]

    others, pins = [], {}
    for net in block.getNets():
        if net.isSpecial() and net.getName() != NET:
            others += wire_shapes(net)
        if net.getName() != NET:
            others += [box_shape(box, f"pin {term.getName()}") for term in net.getBTerms()
                       for pin in term.getBPins() for box in pin.getBoxes()]
    for inst in block.getInsts():
        name = inst.getName()
        if not inst.isPlaced():
            if inst.findITerm(NET) is not None:
                pins[name] = []
            continue
        for box in inst.getMaster().getObstructions():
            if box.getTechLayer() is not None:
                others.append(placed(inst, box, f"{name}/obstruction"))
        for term in inst.getITerms():
            mterm = term.getMTerm()
            shapes = [placed(inst, box, f"{name}/{mterm.getName()}") for mpin in mterm.getMPins()
                      for box in mpin.getGeometry() if box.getTechLayer() is not None]
            if mterm.getName() == NET:
                net = term.getNet()
                pins[name] = shapes if net is not None and net.getName() == NET else []
            else:
                others += shapes
    if not any(inst.isPlaced() for inst in block.getInsts()):
        raise ValueError(f"{path}: no instance is placed")
    return Block(pins, wires, block_pins, others, rules, cuts, dbu)


def routing_rule(layer):
    if not layer.hasV55SpacingRules():
        return SpacingRule(layer.getSpacing())
    return SpacingRule(layer.getSpacing(), layer.findV55Spacing)


def describe(shape, dbu):
    return (f"{shape.owner} {shape.layer} ({shape.x1 / dbu:.3f}, {shape.y1 / dbu:.3f})"
            f"-({shape.x2 / dbu:.3f}, {shape.y2 / dbu:.3f})")


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Checks VBIAS in an OpenROAD database: every instance's VBIAS pin must reach the "
                    "block pin VBIAS (opens), and no VBIAS shape may overlap, or lie closer than the "
                    "layer's spacing rule to, another net's special wire or pin or any obstruction "
                    "(shorts). Exits 0 when clean, 1 on any open or short, 2 when the database cannot "
                    "be read.")
    parser.add_argument("odb", help="the block's .odb, after fillers and global_connect")
    args = parser.parse_args(argv)

    try:
        block = read_block(args.odb)
        opens = find_opens(block)
        shorts = find_shorts(block)
    except (ValueError, RuntimeError, OSError) as error:
        print(f"VBIAS check: cannot read {args.odb}: {error}", file=sys.stderr)
        return 2

    stacks = sum(1 for shape in block.wires if shape.layer in block.cuts) // 2
    print(f"VBIAS check: {len(block.pins)} instance pins, {len(block.wires)} wire shapes "
          f"({stacks} stacks), {len(block.block_pins)} block pin shapes, {len(block.others)} other shapes")
    for name, reason in opens:
        print(f"  open: {name}: {reason}")
    for shape, other, needed in shorts[:50]:
        print(f"  short: {describe(shape, block.dbu)} against {describe(other, block.dbu)}, "
              f"needs {needed / block.dbu:.3f}")
    print(f"VBIAS check: {len(opens)} opens, {len(shorts)} shorts")
    if opens or shorts:
        print("VBIAS check FAILED", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
