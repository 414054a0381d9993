"""bu_esdin_diff: the kit's ESD diodes placed as subcells, with our own wiring."""
import os
import sys
from dataclasses import dataclass, field

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import template as T  # noqa: E402

RECOG_ESD = (99, 30)
ACTIV = (1, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)

# Our wiring of the discharge path is never narrower than the PCells' own
# Metal2 terminals (3.60 um), the kit's width for a 2 kV device.
TERMINAL_WIDTH = 3.60

CELL = "bu_esdin_diff"
PORTS = ("PADP", "PADN", "VDD", "VSS")
PAD_GAP = 1.00      # between the two diodes of a leg, under the pad bar
CENTRE_GAP = 1.00   # between the two diodevss_2kv, under the VSS bar
EDGE = 0.40         # outer VDD bars to the cell's sides
WIDTH_SITES = 94
HEIGHT_ROWS = 10
VIA_INSET = 0.10    # via fields inside a ring strip

# Our own Via1 under the PCells' terminals. Columns keep V1.b1 apart and the
# cuts of a column V1.b, which the kit allows in an array of any size.
VIA1_CUT = 0.19
VIA1_SPACE = 0.22         # V1.b, along a column
VIA1_ARRAY_SPACE = 0.29   # V1.b1, between columns
VIA1_ENCLOSURE = 0.05     # V1.c1 and M2.c1, kept on every side
VIA1_BORDER = 0.005       # Magic paints a cut with this border round it


@dataclass
class Device:
    """Where a PCell's terminals lie, in its own coordinates."""
    model: str
    recog: db.DBox
    bbox: db.DBox
    pad: db.DBox
    rail: db.DBox
    ring: db.DBox
    pad_diffusion_um2: float
    pad_via1: list = field(default_factory=list)    # our cuts, as DBoxes
    rail_via1: list = field(default_factory=list)


def layer_region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        raise ValueError(f"{cell.name}: no layer {spec[0]}/{spec[1]}")
    return db.Region(cell.begin_shapes_rec(index)).merged()


def pad_diffusion(layout, cell, pad):
    """Activ area that the pad terminal reaches through Via1, Metal1 and Cont."""
    def region(spec):
        return layer_region(layout, cell, spec)

    pin = db.Region(pad.to_itype(layout.dbu))
    metal2 = region(METAL2).interacting(pin)
    metal1 = region(METAL1).interacting(region(VIA1) & metal2)
    activ = region(ACTIV).interacting(region(CONT) & metal1)
    return activ.area() * layout.dbu ** 2


def free_via1(metal2, metal1, cuts, dbu):
    """Via1 cuts, as DBoxes, that fit where metal2 lies over metal1 and clear of cuts.
    The leftmost column is filled first, each from the bottom up."""
    size = round(VIA1_CUT / dbu)
    pitch_x = size + round(VIA1_ARRAY_SPACE / dbu)
    pitch_y = size + round(VIA1_SPACE / dbu)
    grid = round(T.GRID / dbu)

    def keepout(centre):
        return db.Region(db.Box(centre.x - pitch_x + 1, centre.y - pitch_y + 1,
                                centre.x + pitch_x - 1, centre.y + pitch_y - 1))

    # Centres are tracked one unit outside their true bounds, so that a strip
    # exactly one cut wide keeps an area. Every true bound lies on the grid.
    room = (metal2 & metal1).merged().sized(-round(VIA1_ENCLOSURE / dbu)).sized(-(size // 2 - 1))
    for cut in cuts.each():
        room -= keepout(cut.bbox().center())
    placed = []
    while not room.is_empty():
        corner = min((point for polygon in room.each() for point in polygon.each_point_hull()),
                     key=lambda point: (point.x, point.y))
        centre = db.Point(corner.x + 1, corner.y + 1)
        if centre.x % grid or centre.y % grid:
            raise ValueError(f"Via1 centre {centre} off the {T.GRID} um grid")
        placed.append(db.Box(centre.x - size // 2, centre.y - size // 2, centre.x + size // 2, centre.y + size // 2))
        room -= keepout(centre)
    return [b.to_dtype(dbu) for b in placed]


def terminal_via1(layout, cell, pin):
    """Our cuts under one terminal, over the Metal1 that the PCell's own cuts there land on."""
    dbu = layout.dbu
    via1 = layer_region(layout, cell, VIA1)
    metal2 = layer_region(layout, cell, METAL2).interacting(db.Region(pin.to_itype(dbu)))
    metal1 = layer_region(layout, cell, METAL1).interacting(via1.inside(metal2))
    return free_via1(metal2, metal1, via1, dbu)


def read_device(path, model):
    layout = db.Layout()
    layout.read(path)
    cell = layout.cell(model)
    if cell is None:
        raise ValueError(f"{path}: no cell {model}")

    def boxes(spec):
        index = layout.find_layer(*spec)
        if index is None:
            return []
        return sorted((s.dbbox() for s in cell.shapes(index).each() if s.is_box() or s.is_polygon()),
                      key=lambda b: b.left)

    recog = boxes(RECOG_ESD)
    metal2 = boxes(METAL2_PIN)
    metal1 = boxes(METAL1_PIN)
    if len(recog) != 1 or len(metal2) != 2 or len(metal1) != 1:
        raise ValueError(f"{path}: expected one Recog.esd box, two Metal2 pins and one Metal1 pin, "
                         f"found {len(recog)}, {len(metal2)}, {len(metal1)}")
    pad, rail = metal2
    for name, box in (("pad", pad), ("rail", rail)):
        if abs(box.width() - TERMINAL_WIDTH) > 1e-6:
            raise ValueError(f"{path}: {name} terminal is {box.width():.3f} um wide, not {TERMINAL_WIDTH}")
    return Device(model, recog[0], cell.dbbox(), pad, rail, metal1[0], pad_diffusion(layout, cell, pad),
                  terminal_via1(layout, cell, pad), terminal_via1(layout, cell, rail))


@dataclass
class Placement:
    model: str
    mirrored: bool
    x: float        # left edge of Recog.esd in the cell
    y: float        # bottom edge of Recog.esd in the cell

    def to_cell(self, device, box):
        """A box of the device in cell coordinates."""
        if self.mirrored:
            x1 = self.x + device.recog.right - box.right
            x2 = self.x + device.recog.right - box.left
        else:
            x1 = self.x + box.left - device.recog.left
            x2 = self.x + box.right - device.recog.left
        y1 = self.y + box.bottom - device.recog.bottom
        y2 = self.y + box.top - device.recog.bottom
        return db.DBox(x1, y1, x2, y2)


@dataclass
class Layout:
    name: str
    width: float
    height: float
    devices: dict = field(default_factory=dict)
    placements: list = field(default_factory=list)
    shapes: list = field(default_factory=list)     # (magic type, DBox, net)
    labels: list = field(default_factory=list)     # (net, magic type, DBox)


def snap(value):
    return T.on_grid(round(value / T.GRID) * T.GRID, "esd edge")


def box(x1, y1, x2, y2):
    return db.DBox(snap(x1), snap(y1), snap(x2), snap(y2))


def build(pcells):
    """Two legs, mirror images about the vertical centre line."""
    vdd = read_device(os.path.join(pcells, "diodevdd_2kv.gds"), "diodevdd_2kv")
    vss = read_device(os.path.join(pcells, "diodevss_2kv.gds"), "diodevss_2kv")
    devices = {d.model: d for d in (vdd, vss)}
    width = snap(WIDTH_SITES * T.SITE_W)
    height = snap(HEIGHT_ROWS * T.HEIGHT)
    cell = Layout(CELL, width, height, devices)
    recog_w = vdd.recog.width()
    if abs(vss.recog.width() - recog_w) > 1e-6 or abs(vss.recog.height() - vdd.recog.height()) > 1e-6:
        raise ValueError("diodevdd_2kv and diodevss_2kv differ in size")

    # Each bus is one terminal wide and lies partly over the ring strips
    bus = TERMINAL_WIDTH
    ring = vdd.ring.height()
    y0 = snap((height - vdd.recog.height()) / 2)
    if y0 + ring - bus < 0:
        raise ValueError(f"{HEIGHT_ROWS} rows leave no room for a {bus} um bus")

    # Devices, left to right: VDD bar, diodevdd, PADP, diodevss, VSS bar, mirror
    overhang = vdd.rail.right - vdd.recog.right
    x = snap(EDGE + overhang)
    left = []
    for model, mirrored, gap in (("diodevdd_2kv", True, PAD_GAP), ("diodevss_2kv", False, CENTRE_GAP)):
        left.append(Placement(model, mirrored, x, y0))
        x = snap(x + recog_w + gap)
    centre = width / 2
    right = [Placement(p.model, not p.mirrored, snap(width - p.x - recog_w), y0) for p in reversed(left)]
    cell.placements = left + right
    if abs((left[-1].x + recog_w + CENTRE_GAP / 2) - centre) > 1e-6:
        raise ValueError(f"{WIDTH_SITES} sites do not centre the legs: change EDGE or the gaps")

    def terminal(placement, name):
        device = devices[placement.model]
        return placement.to_cell(device, getattr(device, name))

    # The buses take their vias outside the devices, where no ring via lies
    bottom = box(EDGE, y0 + ring - bus, width - EDGE, y0 + ring)
    top = box(EDGE, y0 + vdd.recog.height() - ring, width - EDGE, y0 + vdd.recog.height() - ring + bus)
    for net, bar, cuts in (("VSS", bottom, box(bottom.left, bottom.bottom, bottom.right, y0)),
                           ("VDD", top, box(top.left, y0 + vdd.recog.height(), top.right, top.top))):
        cell.shapes += [("metal2", bar, net), ("metal3", bar, net), ("via2", cuts, net)]
        cell.labels.append((net, "metal3", bar))

    # Pads: the two pad terminals of a leg meet under one bar
    for leg, pad in ((left, "PADP"), (right, "PADN")):
        pads = [terminal(p, "pad") for p in leg]
        bar = box(min(b.left for b in pads), min(b.bottom for b in pads),
                  max(b.right for b in pads), max(b.top for b in pads))
        if bar.width() > sum(b.width() for b in pads) + 1e-6:
            raise ValueError(f"{pad}: the two pad terminals do not meet")
        cell.shapes.append(("via2", bar, pad))
        cell.labels.append((pad, "metal3", bar))

    # Rails: the outer diodevdd_2kv terminals up to VDD, the centre diodevss_2kv pair down to VSS
    outer = [terminal(p, "rail") for p in cell.placements if p.model == "diodevdd_2kv"]
    inner = [terminal(p, "rail") for p in cell.placements if p.model == "diodevss_2kv"]
    centre_bar = box(min(b.left for b in inner), min(b.bottom for b in inner),
                     max(b.right for b in inner), max(b.top for b in inner))
    if centre_bar.width() > sum(b.width() for b in inner) + 1e-6:
        raise ValueError("VSS: the two centre terminals do not meet")
    for rail in outer:
        riser = box(rail.left, rail.top, rail.right, top.bottom)
        cell.shapes += [("metal2", riser, "VDD"), ("metal3", riser, "VDD"), ("via2", rail, "VDD")]
    riser = box(centre_bar.left, bottom.top, centre_bar.right, centre_bar.bottom)
    cell.shapes += [("metal2", riser, "VSS"), ("metal3", riser, "VSS"), ("via2", centre_bar, "VSS")]

    # Guard rings: diodevdd_2kv's ring is VSS, diodevss_2kv's is VDD
    for p in cell.placements:
        strip = terminal(p, "ring")
        cuts = box(strip.left + VIA_INSET, strip.bottom + VIA_INSET, strip.right - VIA_INSET, strip.top - VIA_INSET)
        cell.shapes.append(("via1", cuts, "VSS" if p.model == "diodevdd_2kv" else "VDD"))

    # Our Via1 beside the PCells' own under their terminals
    for p in cell.placements:
        device = devices[p.model]
        supply = "VDD" if p.model == "diodevdd_2kv" else "VSS"
        for net, cuts in ((leg_of(cell, p), device.pad_via1), (supply, device.rail_via1)):
            for cut in cuts:
                b = p.to_cell(device, cut)
                cell.shapes.append(("via1", box(b.left - VIA1_BORDER, b.bottom - VIA1_BORDER,
                                                b.right + VIA1_BORDER, b.top + VIA1_BORDER), net))
    return cell


def leg_of(cell, placement):
    """The pad whose half of the cell holds the device."""
    return "PADP" if placement.x < cell.width / 2 else "PADN"


def um(v):
    return f"{v:.3f}um"


def script(cell, pcells):
    """Magic Tcl: read the PCells read-only, place them, paint our wiring, make the ports."""
    out = ["if {[catch {",
           'if {[tech name] ne "ihp-sg13g2"} {error "technology is [tech name], not ihp-sg13g2"}',
           "drc off", "snap internal", "gds readonly true"]
    for model in sorted({p.model for p in cell.placements}):
        out.append(f"gds read {os.path.join(pcells, model + '.gds')}")
    out += [f"load {cell.name}", "select top cell", "erase *"]

    # Devices
    for p in cell.placements:
        device = read_device(os.path.join(pcells, f"{p.model}.gds"), p.model)
        bbox = p.to_cell(device, device.bbox)
        out.append("box 0 0 0 0")
        out.append(f"getcell {p.model} child 0 0 parent 0um 0um")
        if p.mirrored:
            out.append("sideways")
        out.append(f"move to {um(bbox.left)} {um(bbox.bottom)}")
        out.append("select clear")

    # Wiring: metal first, because a via painted later keeps both its metals
    for typ, b, _net in sorted(cell.shapes, key=lambda shape: shape[0].startswith("via")):
        out.append(f"box {um(b.left)} {um(b.bottom)} {um(b.right)} {um(b.top)}")
        out.append(f"paint {typ}")
    out.append(f'property FIXED_BBOX "0 0 {cell.width:.3f} {cell.height:.3f}"')

    # Ports, in the schematic's order
    for net, typ, b in cell.labels:
        out.append(f"box {um(b.left)} {um(b.bottom)} {um(b.right)} {um(b.top)}")
        out.append(f"label {net} FreeSans 0.5um 0 0 0 center {typ}")
        out += ["select clear", "select area label", f"port make {PORTS.index(net) + 1}",
                "port class inout", f"port use {'signal' if net.startswith('PAD') else 'power' if net == 'VDD' else 'ground'}"]
    out += ["select clear", f"save {cell.name}", f"gds write {cell.name}.gds",
            '} err]} { puts stderr "magic_tcl error: $err"; exit 3 }',
            "quit -noprompt"]
    return "\n".join(out) + "\n"
