"""Strike check of a block database: least width and cuts on every path from the pads and from the supplies of the ESD cell and the clamp."""
import argparse
import math
import os
import sys
from collections import defaultdict, deque
from dataclasses import dataclass, field

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import esd_rule  # noqa: E402
import odb_shapes  # noqa: E402

ESD = "bu_esdin_diff"
CLAMP = "bu_clamp"
PADS = ("PADP", "PADN")
SUPPLIES = ("VDD", "VSS")
# Each macro and the nets of its pins that a strike runs through
MACROS = ((ESD, PADS + SUPPLIES), (CLAMP, SUPPLIES))
# A supply's strike path is our BLOCKWIRE from the macro's pins to the
# net's STRIPE straps on GRID_LAYER. The rest of the grid is left out, so
# that no path runs on through the rails and back to a strap.
GRID_LAYER = "TopMetal1"
BIN = 5000  # dbu per bin of the neighbour search


@dataclass(frozen=True)
class Box:
    layer: str
    x1: int
    y1: int
    x2: int
    y2: int


@dataclass
class Node:
    """A metal shape, or a via with its cut count and the metal boxes it brings on either side."""
    boxes: list
    owner: str
    cut_layer: str = ""
    cuts: int = 0


@dataclass
class Net:
    name: str             # the pad, or the macro's instance and pin (u_clamp/VDD)
    nodes: list
    source: list          # indices of the nodes where the strike enters
    sink: list            # indices of the nodes it must reach
    judge_source: bool    # the source is our own metal (a block pin), not a macro's
    problems: list = field(default_factory=list)


def touching(a, b):
    """Boxes on one layer that overlap or share an edge of some length."""
    if a.layer != b.layer:
        return False
    dx = max(a.x1, b.x1) - min(a.x2, b.x2)
    dy = max(a.y1, b.y1) - min(a.y2, b.y2)
    return dx <= 0 and dy <= 0 and (dx < 0 or dy < 0)


def neighbours(nodes):
    """Adjacency lists: nodes that share metal on some layer."""
    grid = defaultdict(set)
    for index, node in enumerate(nodes):
        for box in node.boxes:
            for bx in range(box.x1 // BIN, box.x2 // BIN + 1):
                for by in range(box.y1 // BIN, box.y2 // BIN + 1):
                    grid[box.layer, bx, by].add(index)
    links = [set() for _ in nodes]
    for index, node in enumerate(nodes):
        for box in node.boxes:
            for bx in range(box.x1 // BIN, box.x2 // BIN + 1):
                for by in range(box.y1 // BIN, box.y2 // BIN + 1):
                    for other in grid[box.layer, bx, by]:
                        if other != index and other not in links[index] and \
                                any(touching(box, theirs) for theirs in nodes[other].boxes):
                            links[index].add(other)
                            links[other].add(index)
    return links


def on_paths(links, source, sink):
    """Nodes on some simple path from source to sink, the sink nodes apart. The sink nodes count as
    one node, so a path ends at the first of them that it reaches. With an extra edge from source
    to sink, these are the vertices of the biconnected block that holds that edge (Tarjan,
    iterative)."""
    count = len(links)
    start, end = count, count + 1
    sinks = set(sink)

    def merged(index):
        return end if index in sinks else index

    graph = [[] if index in sinks else sorted({merged(other) for other in adjacent})
             for index, adjacent in enumerate(links)]
    graph += [list(source) + [end], sorted({other for index in sinks for other in links[index]} - sinks) + [start]]
    for index in source:
        if index not in sinks:
            graph[index].append(start)
    order = [0] * len(graph)
    low = [0] * len(graph)
    counter = 1
    edges = []
    found = set()
    order[start] = low[start] = counter
    stack = [(start, -1, iter(graph[start]))]
    while stack:
        vertex, parent, adjacent = stack[-1]
        advanced = False
        for other in adjacent:
            if other == parent:
                continue
            if order[other] == 0:
                counter += 1
                order[other] = low[other] = counter
                edges.append((vertex, other))
                stack.append((other, vertex, iter(graph[other])))
                advanced = True
                break
            if order[other] < order[vertex]:
                edges.append((vertex, other))
                low[vertex] = min(low[vertex], order[other])
        if advanced:
            continue
        stack.pop()
        if parent < 0:
            continue
        low[parent] = min(low[parent], low[vertex])
        if low[vertex] >= order[parent]:
            block = set()
            while edges:
                edge = edges.pop()
                block.update(edge)
                if edge == (parent, vertex):
                    break
            if start in block and end in block:
                found = block
    return sorted(index for index in found if index < count)


def boundary_edges(boxes):
    """Edges of the union of boxes, as (x or y, low, high, side), side +1 where the inside lies
    toward higher coordinates. Vertical edges first, then horizontal ones."""
    xs = sorted({v for box in boxes for v in (box.x1, box.x2)})
    ys = sorted({v for box in boxes for v in (box.y1, box.y2)})
    covered = [[False] * (len(ys) - 1) for _ in range(len(xs) - 1)]
    for box in boxes:
        for i in range(xs.index(box.x1), xs.index(box.x2)):
            for j in range(ys.index(box.y1), ys.index(box.y2)):
                covered[i][j] = True

    def inside(i, j):
        return 0 <= i < len(xs) - 1 and 0 <= j < len(ys) - 1 and covered[i][j]

    vertical, horizontal = [], []
    for i in range(len(xs)):
        for j in range(len(ys) - 1):
            left, right = inside(i - 1, j), inside(i, j)
            if left != right:
                side = 1 if right else -1
                if vertical and vertical[-1][0] == xs[i] and vertical[-1][2] == ys[j] and vertical[-1][3] == side:
                    vertical[-1] = (xs[i], vertical[-1][1], ys[j + 1], side)
                else:
                    vertical.append((xs[i], ys[j], ys[j + 1], side))
    for j in range(len(ys)):
        for i in range(len(xs) - 1):
            below, above = inside(i, j - 1), inside(i, j)
            if below != above:
                side = 1 if above else -1
                if horizontal and horizontal[-1][0] == ys[j] and horizontal[-1][2] == xs[i] and horizontal[-1][3] == side:
                    horizontal[-1] = (ys[j], horizontal[-1][1], xs[i + 1], side)
                else:
                    horizontal.append((ys[j], xs[i], xs[i + 1], side))
    return vertical, horizontal


def least_width(boxes):
    """Least width of the union of boxes, as a DRC width check measures it: the shortest distance
    between two edges that face each other across the inside, corner to corner where their
    spans do not overlap."""
    least = math.inf
    for edges in boundary_edges(boxes):
        for at, low, high, side in edges:
            if side < 0:
                continue
            for other_at, other_low, other_high, other_side in edges:
                if other_side > 0 or other_at <= at:
                    continue
                gap = max(0, max(low, other_low) - min(high, other_high))
                least = min(least, math.hypot(other_at - at, gap))
    return least


def least_cuts(nodes, links, source, sink, cut_layer):
    """The fewest cuts of one layer that separate source from sink (a maximum flow, in which only
    vias of that layer limit the flow); None where a path crosses no such via."""
    unlimited = sum(node.cuts for node in nodes) + 1
    count = len(nodes)
    start, end = 2 * count, 2 * count + 1
    capacity = defaultdict(int)
    graph = defaultdict(set)

    def arc(a, b, value):
        capacity[a, b] += value
        graph[a].add(b)
        graph[b].add(a)

    for index, node in enumerate(nodes):
        arc(2 * index, 2 * index + 1, node.cuts if node.cut_layer == cut_layer else unlimited)
        for other in links[index]:
            arc(2 * index + 1, 2 * other, unlimited)
    for index in source:
        arc(start, 2 * index, unlimited)
    for index in sink:
        arc(2 * index + 1, end, unlimited)

    flow = 0
    while flow < unlimited:
        parent = {start: None}
        queue = deque([start])
        while queue and end not in parent:
            here = queue.popleft()
            for there in graph[here]:
                if there not in parent and capacity[here, there] > 0:
                    parent[there] = here
                    queue.append(there)
        if end not in parent:
            break
        bottleneck, here = unlimited, end
        while parent[here] is not None:
            bottleneck = min(bottleneck, capacity[parent[here], here])
            here = parent[here]
        here = end
        while parent[here] is not None:
            capacity[parent[here], here] -= bottleneck
            capacity[here, parent[here]] += bottleneck
            here = parent[here]
        flow += bottleneck
    return None if flow >= unlimited else flow


def judge(net, dbu):
    """Lines of the net's figures and the list of its failures."""
    lines, failures = [], list(net.problems)
    if failures:
        return lines, failures
    links = neighbours(net.nodes)
    path = on_paths(links, net.source, net.sink)
    if not path:
        return lines, [f"{net.name}: no path from {net.nodes[net.source[0]].owner} to {net.nodes[net.sink[0]].owner}"]
    judged = set(path) - (set() if net.judge_source else set(net.source))
    by_layer = defaultdict(list)
    for index in judged:
        for box in net.nodes[index].boxes:
            by_layer[box.layer].append(box)
    cut_layers = sorted({net.nodes[index].cut_layer for index in path if net.nodes[index].cut_layer})
    for layer in sorted(by_layer):
        if layer in cut_layers or layer in esd_rule.CUT_LIMIT_MA:
            continue
        width = least_width(by_layer[layer]) / dbu
        needed = esd_rule.least_width(layer)
        lines.append(f"{net.name}: {layer} least width {width:.3f} um, needs {needed:.3f} um")
        if width < needed - esd_rule.GRID_UM / 2:
            failures.append(f"{net.name}: {layer} least width {width:.3f} um, needs {needed:.3f} um")
    for layer in cut_layers:
        cuts = least_cuts(net.nodes, links, net.source, net.sink, layer)
        if cuts is None:
            continue
        needed = esd_rule.least_cuts(layer)
        lines.append(f"{net.name}: {layer} {cuts} cuts on every path, needs {needed}")
        if cuts < needed:
            failures.append(f"{net.name}: {layer} {cuts} cuts on every path, needs {needed}")
    return lines, failures


def read_nets(path):
    """The strike nets of an OpenROAD database, each pad once and each macro's supplies, as Net objects."""
    import odb

    db, block = odb_shapes.open_block(path)
    tech = db.getTech()
    cut_layers = {layer.getName() for layer in tech.getLayers() if layer.getType() == "CUT"}

    def box_of(box, dx=0, dy=0):
        return Box(*odb_shapes.rect(box, dx, dy))

    def via_node(parts, owner):
        cuts = [part for part in parts if part.layer in cut_layers]
        metal = [part for part in parts if part.layer not in cut_layers]
        layers = {part.layer for part in cuts}
        if len(layers) != 1:
            raise ValueError(f"{owner}: a via with cuts on {sorted(layers) or 'no layer'}")
        return Node(metal, owner, layers.pop(), len(cuts))

    def wiring(net):
        """Nodes of the net's special wiring, then of its regular wiring."""
        nodes = []
        for is_via, rects, kind in odb_shapes.special_wiring(net):
            if is_via:
                nodes.append(via_node([Box(*part) for part in rects], f"{net.getName()} {kind} via"))
            else:
                nodes.append(Node([Box(*rects[0])], f"{net.getName()} {kind}"))
        wire = net.getWire()
        if wire is not None:
            paths = odb.dbWirePathItr()
            paths.begin(wire)
            path_item = odb.dbWirePath()
            while paths.getNextPath(path_item):
                shape = odb.dbWirePathShape()
                while paths.getNextShape(shape):
                    item = shape.shape
                    if item.isVia():
                        via = item.getTechVia() or item.getVia()
                        outline = via.getBBox()
                        dx, dy = item.xMin() - outline.xMin(), item.yMin() - outline.yMin()
                        nodes.append(via_node([box_of(part, dx, dy) for part in via.getBoxes()],
                                              f"{net.getName()} routed via"))
                    else:
                        nodes.append(Node([box_of(item)], f"{net.getName()} routed"))
        return nodes

    def placed(inst, box):
        return Box(*odb_shapes.placed(inst, box))

    read = {}
    nets = []
    for master, names in MACROS:
        macros = [inst for inst in block.getInsts() if inst.getMaster().getName() == master]
        here = [inst for inst in macros if inst.isPlaced()]
        for name in names:
            label = name if name in PADS else f"{macros[0].getName() if len(macros) == 1 else master}/{name}"
            net = block.findNet(name)
            if net is None:
                nets.append(Net(label, [], [], [], False, [f"{label}: the block has no net {name}"]))
                continue
            if len(macros) != 1 or len(here) != 1:
                nets.append(Net(label, [], [], [], False, [f"{label}: {len(here)} placed {master}, not one"]))
                continue
            macro = here[0]
            if name not in read:
                read[name] = wiring(net)
            nodes = list(read[name])
            if name in SUPPLIES:
                nodes = [node for node in nodes if node.owner in (f"{name} BLOCKWIRE", f"{name} BLOCKWIRE via")
                         or node.owner == f"{name} STRIPE" and node.boxes[0].layer == GRID_LAYER]
            term = macro.findITerm(name)
            cell_pin = [] if term is None or term.getNet() is None or term.getNet().getName() != name else \
                [placed(macro, box) for mpin in term.getMTerm().getMPins() for box in mpin.getGeometry()
                 if box.getTechLayer() is not None]
            problems = [] if cell_pin else [f"{label}: {macro.getName()}/{name} is not on net {name}"]
            pin_nodes = list(range(len(nodes), len(nodes) + len(cell_pin)))
            nodes += [Node([box], f"{macro.getName()}/{name}") for box in cell_pin]
            if name in PADS:
                block_pin = [Box(*r) for r in odb_shapes.pin_rects(t for t in net.getBTerms() if t.getName() == name)]
                others = [Box(*r) for r in odb_shapes.pin_rects(t for t in net.getBTerms() if t.getName() != name)]
                if not block_pin:
                    problems.append(f"{label}: no block pin {name}")
                source = list(range(len(nodes), len(nodes) + len(block_pin)))
                nodes += [Node([box], f"pin {name}") for box in block_pin] + \
                    [Node([box], "other pin") for box in others]
                nets.append(Net(label, nodes, source, pin_nodes, True, problems))
            else:
                grid = [index for index, node in enumerate(nodes) if node.owner == f"{name} STRIPE"]
                if not grid:
                    problems.append(f"{label}: no {GRID_LAYER} strap")
                nets.append(Net(label, nodes, pin_nodes, grid, False, problems))
    return nets, block.getDbUnitsPerMicron()


def main(argv=None):
    parser = argparse.ArgumentParser(
        description=f"Checks the strike paths of a block database: from the block pins PADP and PADN to "
                    f"the pins of {ESD}, and from the VDD and VSS pins of {ESD} and of {CLAMP} to the nets' "
                    f"{GRID_LAYER} straps. On every such path each metal layer must be as wide, and each cut "
                    f"layer hold as many cuts, as block/esd_rule.py asks. Exits 0 when all hold, 1 on any "
                    f"failure or missing net or macro, 2 when the database cannot be read.")
    parser.add_argument("odb", help="the block's .odb")
    args = parser.parse_args(argv)
    try:
        nets, dbu = read_nets(args.odb)
    except (ValueError, RuntimeError, OSError) as error:
        print(f"pad check: cannot read {args.odb}: {error}", file=sys.stderr)
        return 2
    failures = []
    for net in nets:
        lines, failed = judge(net, dbu)
        for line in lines:
            print(f"pad check: {line}")
        failures += failed
    for failure in failures:
        print(f"pad check: FAIL {failure}")
    print(f"pad check: {len(nets)} connections, {len(failures)} failures")
    if failures:
        print("pad check FAILED", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
