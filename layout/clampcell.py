"""bu_clamp: the kit's nmoscl_2 rail clamp placed as a subcell, with our own supply buses."""
import math
import os
import sys
from dataclasses import dataclass, field

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, ".."))
sys.path.insert(0, os.path.join(HERE, "..", "block"))
import template as T  # noqa: E402
import esdcells as E  # noqa: E402
import esd_rule  # noqa: E402

CELL = "bu_clamp"
MODEL = "nmoscl_2"
PORTS = ("VDD", "VSS")
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
TEXT = (63, 0)
NWELL = (31, 0)

# Each bus is a horizontal bar of Metal3 across the cell, laid over the
# PCell's own terminal bar and reaching past it on the outer side. 4.00 um
# is the pad bars' width in bu_esdin_diff: above the strike rule's 2.52 um
# of Metal3 (doc/block.md), and room for eight rows of Via3 from the block.
BUS = 4.00
EDGE = 0.40         # device and buses to the cell's left and right sides
EDGE_Y = 0.20       # buses to the cell's lower and upper sides, so that it takes six rows

# The substrate tie under the VSS bus, from the bus's lower edge up: a P+ tap
# with its contacts and Via2 to the bus, then Via1 above them on the same
# Metal1 and Metal2 (Magic keeps one contact type per place on a plane).
TAP = 0.60          # P+ Activ strip height
TAP_GAP = 0.20      # between the tap's contacts and the Via1 strip
TAP_INSET = 0.12    # contacts inside the tap: Cnt.c and the pSD of Cnt.g2


@dataclass
class Device:
    """The PCell's extent, its NWell ring's and its two Metal3 terminals, in its own coordinates."""
    model: str
    bbox: db.DBox
    well: db.DBox
    vdd: db.DBox
    vss: db.DBox


@dataclass
class Clamp:
    name: str
    width: float
    height: float
    device: Device
    x: float                                       # where the PCell's origin lies in the cell
    y: float
    shapes: list = field(default_factory=list)     # (magic type, DBox, net)
    labels: list = field(default_factory=list)     # (net, magic type, DBox)

    def to_cell(self, box):
        return db.DBox(box.left + self.x, box.bottom + self.y, box.right + self.x, box.top + self.y)


def read_device(path, model=MODEL):
    """The PCell's bbox and terminals; ValueError unless it has one VDD and one VSS Metal3 pin."""
    layout = db.Layout()
    layout.read(path)
    cell = layout.cell(model)
    if cell is None:
        raise ValueError(f"{path}: no cell {model}")
    pin_index = layout.find_layer(*METAL3_PIN)
    text_index = layout.find_layer(*TEXT)
    well_index = layout.find_layer(*NWELL)
    if pin_index is None or text_index is None or well_index is None:
        raise ValueError(f"{path}: {model} has no Metal3 pins (30/2), no text (63/0) or no NWell (31/0)")
    pins = [s.dbbox() for s in cell.shapes(pin_index).each() if s.is_box() or s.is_polygon()]
    texts = [(s.text.string, s.dtext.trans.disp) for s in cell.shapes(text_index).each() if s.is_text()]
    found = {}
    for name in PORTS:
        inside = [b for b in pins for text, at in texts if text == name and b.contains(at)]
        if len(inside) != 1:
            raise ValueError(f"{path}: {model} has {len(inside)} Metal3 pins labelled {name}, not one")
        found[name] = inside[0]
    if found["VDD"].bottom <= found["VSS"].top:
        raise ValueError(f"{path}: {model}'s VDD terminal does not lie above its VSS terminal")
    return Device(model, cell.dbbox(), cell.dbbox_per_layer(well_index), found["VDD"], found["VSS"])


def check_bus(width):
    """ValueError for a bus narrower than the strike rule's Metal3."""
    if width < esd_rule.least_width("Metal3"):
        raise ValueError(f"a bus of {width} um is narrower than the strike rule's "
                         f"{esd_rule.least_width('Metal3')} um of Metal3")


def build(pcells, model=MODEL):
    """The PCell in the middle, a VSS bus along the bottom and a VDD bus along the top."""
    check_bus(BUS)
    device = read_device(os.path.join(pcells, f"{model}.gds"), model)
    low = min(device.bbox.bottom, device.vss.top - BUS)
    high = max(device.bbox.top, device.vdd.bottom + BUS)
    sites = math.ceil(round((device.bbox.width() + 2 * EDGE) / T.SITE_W, 6))
    rows = math.ceil(round((high - low + 2 * EDGE_Y) / T.HEIGHT, 6))
    width = E.snap(sites * T.SITE_W)
    height = E.snap(rows * T.HEIGHT)
    x = E.snap((width - device.bbox.width()) / 2 - device.bbox.left)
    y = E.snap((height - (high - low)) / 2 - low)
    cell = Clamp(CELL, width, height, device, x, y)

    vss = cell.to_cell(device.vss)
    vdd = cell.to_cell(device.vdd)
    buses = {"VSS": E.box(EDGE, min(vss.bottom, vss.top - BUS), width - EDGE, vss.top),
             "VDD": E.box(EDGE, vdd.bottom, width - EDGE, max(vdd.top, vdd.bottom + BUS))}
    for net, bus in buses.items():
        if bus.bottom < 0 or bus.top > height:
            raise ValueError(f"{net} bus {bus} leaves the cell of {height} um")
        cell.shapes.append(("metal3", bus, net))
        cell.labels.append((net, "metal3", bus))

    # The PCell's well ring is VDD, and nothing in it reaches the substrate
    # around it; a block ties its own substrate, so the tie joins it to VSS.
    bus = buses["VSS"]
    tap = E.box(bus.left, bus.bottom, bus.right, bus.bottom + TAP)
    via1 = E.box(bus.left, tap.top + TAP_GAP, bus.right, tap.top + TAP_GAP + TAP)
    metal = E.box(bus.left, tap.bottom, bus.right, via1.top)
    well = cell.to_cell(device.well)
    if metal.top >= well.bottom:
        raise ValueError(f"substrate tie reaches y = {metal.top:.3f} um, the device starts at {well.bottom:.3f} um")
    contacts = E.box(tap.left + TAP_INSET, tap.bottom + TAP_INSET, tap.right - TAP_INSET, tap.top - TAP_INSET)
    cell.shapes += [("ptap", tap, "VSS"), ("metal1", metal, "VSS"), ("metal2", metal, "VSS"),
                    ("ptapc", contacts, "VSS"), ("via2", tap, "VSS"), ("via1", via1, "VSS")]
    return cell


def um(v):
    return f"{v:.3f}um"


def script(cell, pcells):
    """Magic Tcl: read the PCell read-only, place it, paint the buses, make the ports."""
    out = ["if {[catch {",
           'if {[tech name] ne "ihp-sg13g2"} {error "technology is [tech name], not ihp-sg13g2"}',
           "drc off", "snap internal", "gds readonly true",
           f"gds read {os.path.join(pcells, cell.device.model + '.gds')}",
           f"load {cell.name}", "select top cell", "erase *",
           "box 0 0 0 0",
           f"getcell {cell.device.model} child 0 0 parent 0um 0um"]
    placed = cell.to_cell(cell.device.bbox)
    out += [f"move to {um(placed.left)} {um(placed.bottom)}", "select clear"]
    for typ, b, _net in cell.shapes:
        out += [f"box {um(b.left)} {um(b.bottom)} {um(b.right)} {um(b.top)}", f"paint {typ}"]
    out.append(f'property FIXED_BBOX "0 0 {cell.width:.3f} {cell.height:.3f}"')
    for net, typ, b in cell.labels:
        out += [f"box {um(b.left)} {um(b.bottom)} {um(b.right)} {um(b.top)}",
                f"label {net} FreeSans 0.5um 0 0 0 center {typ}",
                "select clear", "select area label", f"port make {PORTS.index(net) + 1}",
                "port class inout", f"port use {'power' if net == 'VDD' else 'ground'}"]
    out += ["select clear", f"save {cell.name}", f"gds write {cell.name}.gds",
            '} err]} { puts stderr "magic_tcl error: $err"; exit 3 }',
            "quit -noprompt"]
    return "\n".join(out) + "\n"
