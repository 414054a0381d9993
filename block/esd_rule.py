"""The 2 kV strike rule for the pad and supply wiring, and its measurement on the kit's input pad cell."""
import argparse
import math
import os
import sys

MEASURE = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "measure")

STRIKE_VOLTS = 2000
HBM_OHMS = 1500
CURRENT = STRIKE_VOLTS / HBM_OHMS

# What sg13g2_IOPadIn gives its pad on the way to its diodes, as --measure
# finds it in the kit's IO GDS: the least Metal2 cross-section (two 1.26 um
# fingers to sg13g2_DCPDiode) and the fewest Via1 cuts into one diode
# (sg13g2_DCNDiode). We take that path as sized for the same 1.33 A.
KIT_CELL = "sg13g2_IOPadIn"
KIT_WIDTH_UM = 2.52
KIT_CUTS = 342

# Layer thickness in nm, SG13G2 Process Specification Rev. 1.2, section 2.16
THICKNESS_NM = {"Metal1": 420, "Metal2": 490, "Metal3": 490, "Metal4": 490, "Metal5": 490,
                "TopMetal1": 2000, "TopMetal2": 3000}
# DC limit per cut in mA, section 2.15 of the same document
CUT_LIMIT_MA = {"Cont": 0.3, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4, "TopVia2": 10}

GRID_UM = 0.005
GDS_LAYERS = {"Metal1": 8, "Via1": 19, "Metal2": 10, "Via2": 29, "Metal3": 30, "Via3": 49, "Metal4": 50,
              "Via4": 66, "Metal5": 67, "TopVia1": 125, "TopMetal1": 126, "TopVia2": 133, "TopMetal2": 134}
STACK = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1",
         "TopMetal1", "TopVia2", "TopMetal2")
KIT_DIODES = ("sg13g2_DCNDiode", "sg13g2_DCPDiode")
ESD_PCELLS = ("diodevdd_2kv", "diodevss_2kv")
# Which terminals carry a strike from a pad, and which from a supply
TERMINAL_KINDS = {"PADP": "pad", "PADN": "pad", "VDD": "supply", "VSS": "supply"}
PIN_PURPOSE = 2
TEXT_PURPOSE = 25


class RuleError(ValueError):
    pass


def density(layer):
    """Strike current per um of width on a metal layer, in A/um. A thicker layer carries more in
    proportion, because heating in a short pulse goes with the current per cross-section."""
    if layer not in THICKNESS_NM:
        raise RuleError(f"no thickness for {layer}")
    return CURRENT / KIT_WIDTH_UM * THICKNESS_NM[layer] / THICKNESS_NM["Metal2"]


def least_width(layer):
    """Least width in um that carries the strike, up to the next grid step."""
    width = CURRENT / density(layer)
    return math.ceil(round(width / GRID_UM, 6)) * GRID_UM


def cut_current(layer):
    """Strike current per cut in A. Cuts of other kinds scale with their DC limits."""
    if layer not in CUT_LIMIT_MA:
        raise RuleError(f"no current limit for {layer}")
    return CURRENT / KIT_CUTS * CUT_LIMIT_MA[layer] / CUT_LIMIT_MA["Via1"]


def least_cuts(layer):
    return math.ceil(round(CURRENT / cut_current(layer), 6))


# Measurement on the kit's IO cell

def pad_net(layout, cell):
    """(LayoutToNetlist, {layer: region handle}, net) of the pad, traced from the middle of its pin."""
    import klayout.db as db

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    regions = {}
    for name in STACK:
        index = layout.find_layer(GDS_LAYERS[name], 0)
        if index is None:
            raise RuleError(f"{cell.name}: no {name} ({GDS_LAYERS[name]}/0)")
        regions[name] = l2n.make_layer(index, name)
        l2n.connect(regions[name])
    for lower, cut, upper in zip(STACK[0::2], STACK[1::2], STACK[2::2]):
        l2n.connect(regions[lower], regions[cut])
        l2n.connect(regions[cut], regions[upper])
    l2n.extract_netlist()
    top = db.Region(cell.begin_shapes_rec(layout.find_layer(GDS_LAYERS["TopMetal2"], 0)))
    pin = [polygon.bbox() for polygon in top.each() if polygon.bbox().bottom == cell.bbox().bottom]
    if len(pin) != 1:
        raise RuleError(f"{cell.name}: {len(pin)} TopMetal2 shapes on the lower edge, not one pad pin")
    net = l2n.probe_net(regions["TopMetal2"], pin[0].center())
    if net is None:
        raise RuleError(f"{cell.name}: nothing under the pad pin")
    return l2n, regions, net, pin[0]


def least_cross_section(region, x1, x2, y1, y2):
    """Least summed width of region on a horizontal line between y1 and y2, within x1 to x2."""
    import klayout.db as db

    inside = region & db.Region(db.Box(x1, y1, x2, y2))
    ys = sorted({point.y for polygon in inside.each() for point in polygon.each_point_hull()} | {y1, y2})
    least = None
    for low, high in zip(ys, ys[1:]):
        if high <= low:
            continue
        middle = (low + high) // 2
        line = inside & db.Region(db.Box(x1, middle, x2, middle + 1))
        width = sum(polygon.bbox().width() for polygon in line.merged().each())
        least = width if least is None else min(least, width)
    return least or 0


def measure(gds, cell_name=KIT_CELL):
    """Per layer, what the pad net gives each diode: {layer: {diode: um or cuts}}, from the pad
    pin on the cell's lower edge to the diode's lowest Via1."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(gds)
    cell = layout.cell(cell_name)
    if cell is None:
        raise RuleError(f"{gds}: no cell {cell_name}")
    l2n, regions, net, pin = pad_net(layout, cell)
    dbu = layout.dbu
    diodes = {inst.cell.name: inst.bbox() for inst in cell.each_inst() if inst.cell.name in KIT_DIODES}
    if sorted(diodes) != sorted(KIT_DIODES):
        raise RuleError(f"{cell_name}: diodes {sorted(diodes)}, not {list(KIT_DIODES)}")
    via1 = l2n.shapes_of_net(net, regions["Via1"], True)
    found = {}
    for layer in STACK:
        shapes = l2n.shapes_of_net(net, regions[layer], True)
        found[layer] = {"reach": shapes.bbox().top * dbu if not shapes.is_empty() else 0.0}
        for diode, box in diodes.items():
            cuts = via1 & db.Region(box)
            if cuts.is_empty():
                raise RuleError(f"{cell_name}: no Via1 of the pad over {diode}")
            if layer.startswith(("Via", "TopVia")):
                found[layer][diode] = (shapes & db.Region(box)).count()
                continue
            top = cuts.bbox().bottom
            found[layer][diode] = least_cross_section(shapes, box.left, box.right, pin.bottom, top) * dbu
    return found


# Via1 under the terminals of the kit's ESD PCells in a cell of ours

def open_cell(gds, cell_name):
    """(layout, cell, index) of a GDS, where index(layer name, purpose=0) finds a layer or raises RuleError."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(gds)
    cell = layout.cell(cell_name)
    if cell is None:
        raise RuleError(f"{gds}: no cell {cell_name}")

    def index(name, purpose=0):
        found = layout.find_layer(GDS_LAYERS[name], purpose)
        if found is None:
            raise RuleError(f"{cell_name}: no {name} ({GDS_LAYERS[name]}/{purpose})")
        return found

    return layout, cell, index


def placed_region(device, index, name, purpose=0):
    """A device's shapes on one layer, copied, because count() on a Region over the cell counts every
    placement of it."""
    import klayout.db as db

    region = db.Region()
    region.insert(device.begin_shapes_rec(index(name, purpose)))
    return region

def terminal_cuts(gds, cell_name):
    """[(net, device, x, PCell cuts, our cuts)] for every Metal2 terminal of every ESD PCell placed
    in the cell. A cut counts when it joins the terminal's Metal2 to the Metal1 that the PCell's
    own cuts under the terminal land on. x is the device's left edge in um."""
    import klayout.db as db

    layout, cell, index = open_cell(gds, cell_name)

    # Net names from the port labels on Metal3
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    names = ("Metal1", "Via1", "Metal2", "Via2", "Metal3")
    regions = {name: l2n.make_layer(index(name), name) for name in names}
    labels = l2n.make_text_layer(index("Metal3", TEXT_PURPOSE), "labels")
    for name in names:
        l2n.connect(regions[name])
    for lower, cut, upper in zip(names[0::2], names[1::2], names[2::2]):
        l2n.connect(regions[lower], regions[cut])
        l2n.connect(regions[cut], regions[upper])
    l2n.connect(regions["Metal3"], labels)
    l2n.extract_netlist()

    via1 = db.Region(cell.begin_shapes_rec(index("Via1")))
    found = []
    for instance in cell.each_inst():
        device = instance.cell
        if device.name not in ESD_PCELLS:
            continue

        def own(name, purpose=0):
            return placed_region(device, index, name, purpose)

        kit_via1 = own("Via1")
        metal2 = own("Metal2").merged()
        metal1 = own("Metal1").merged()
        pins = own("Metal2", PIN_PURPOSE)
        if pins.count() != 2:
            raise RuleError(f"{cell_name}: {device.name} has {pins.count()} Metal2 terminals, not two")
        for pin in pins.each():
            terminal = metal2.interacting(db.Region(pin))
            under = kit_via1.inside(terminal)
            if under.is_empty():
                raise RuleError(f"{cell_name}: no Via1 under a terminal of {device.name}")
            landing = (terminal & metal1.interacting(under)).transformed(instance.cplx_trans)
            cuts = via1.inside(landing).count()
            inside = next(under.transformed(instance.cplx_trans).each()).bbox().center()
            net = l2n.probe_net(regions["Metal2"], inside)
            if net is None or not net.name:
                raise RuleError(f"{cell_name}: a terminal of {device.name} reaches no labelled net")
            left = instance.bbox().left * layout.dbu
            found.append((net.name, device.name, round(left, 3), under.count(), cuts - under.count()))
    if not found:
        raise RuleError(f"{cell_name}: no {' or '.join(ESD_PCELLS)} placed")
    return sorted(found, key=lambda row: (row[2], row[0]))


# The clamp's strike path in a cell of ours

CLAMP_PCELLS = ("nmoscl_2", "nmoscl_4")


def least_bar_width(region):
    """Least width in dbu of a region made of rectangles; RuleError for any other shape."""
    least = None
    for polygon in region.merged().each():
        if not polygon.is_box():
            raise RuleError(f"bus {polygon.bbox()} is not a rectangle")
        box = polygon.bbox()
        least = min(box.width(), box.height()) if least is None else min(least, box.width(), box.height())
    if least is None:
        raise RuleError("no bus")
    return least


def clamp_path(gds, cell_name):
    """[(net, device, x, bus um, Via2, Via1)] for every Metal3 terminal of every clamp PCell placed in
    the cell: the least width of our own Metal3 over the terminal, the PCell's Via2 under the terminal
    and its Via1 under the Metal2 that those Via2 land on. x is the device's left edge in um."""
    import klayout.db as db

    layout, cell, index = open_cell(gds, cell_name)

    ours = db.Region(cell.shapes(index("Metal3"))).merged()
    labels = [(s.text.string, s.text.trans.disp) for s in cell.shapes(index("Metal3", TEXT_PURPOSE)).each()
              if s.is_text()]
    found = []
    for instance in cell.each_inst():
        device = instance.cell
        if device.name not in CLAMP_PCELLS:
            continue

        def own(name, purpose=0):
            return placed_region(device, index, name, purpose)

        metal3, metal2 = own("Metal3").merged(), own("Metal2").merged()
        via2, via1 = own("Via2"), own("Via1")
        pins = own("Metal3", PIN_PURPOSE)
        if pins.count() != 2:
            raise RuleError(f"{cell_name}: {device.name} has {pins.count()} Metal3 terminals, not two")
        for pin in pins.each():
            terminal = metal3.interacting(db.Region(pin))
            under = via2.inside(terminal)
            landing = metal2.interacting(under)
            below = via1.inside(landing)
            if under.is_empty() or below.is_empty():
                raise RuleError(f"{cell_name}: no Via2 or no Via1 under a terminal of {device.name}")
            bus = ours.interacting(terminal.transformed(instance.cplx_trans))
            names = {text for text, at in labels if bus.interacting(db.Region(db.Box(at, at).enlarged(1))).count()}
            if len(names) != 1:
                raise RuleError(f"{cell_name}: a terminal of {device.name} lies under our Metal3 of "
                                f"{len(names)} labelled nets, not one")
            left = instance.bbox().left * layout.dbu
            found.append((names.pop(), device.name, round(left, 3), round(least_bar_width(bus) * layout.dbu, 3),
                          under.count(), below.count()))
    if not found:
        raise RuleError(f"{cell_name}: no {' or '.join(CLAMP_PCELLS)} placed")
    return sorted(found, key=lambda row: (row[2], row[0]))


def short_clamp_rows(found):
    """The rows of clamp_path whose bus is narrower than the rule's Metal3 or whose cuts are fewer than its."""
    short = []
    for row in found:
        if len(row) != 6 or not all(isinstance(count, int) and count >= 0 for count in row[4:]):
            raise RuleError(f"garbled clamp row {row!r}")
        _net, _device, _left, bus, via2, via1 = row
        if (bus < least_width("Metal3") - GRID_UM / 2 or via2 < least_cuts("Via2")
                or via1 < least_cuts("Via1")):
            short.append(row)
    return short


def checked_rows(found):
    """The rows of terminal_cuts; RuleError for none or a garbled one."""
    if not found:
        raise RuleError("no terminals to judge")
    for row in found:
        if len(row) != 5 or not all(isinstance(count, int) and count >= 0 for count in row[3:]):
            raise RuleError(f"garbled terminal row {row!r}")
    return found


def short_terminals(found, layer="Via1"):
    """The rows of terminal_cuts whose cuts, the PCell's and ours, fall below the rule's count."""
    short = []
    for row in checked_rows(found):
        if row[3] + row[4] < least_cuts(layer):
            short.append(row)
    return short


def least_by_kind(found):
    """{'pad': n, 'supply': n}: the fewest Via1, the PCell's and ours, under a terminal of each kind."""
    least = {}
    for row in checked_rows(found):
        kind = TERMINAL_KINDS.get(row[0])
        if kind is None:
            raise RuleError(f"terminal on net {row[0]}, which is neither a pad nor a supply")
        least[kind] = min(least.get(kind, row[3] + row[4]), row[3] + row[4])
    missing = sorted(set(TERMINAL_KINDS.values()) - set(least))
    if missing:
        raise RuleError(f"no {' or '.join(missing)} terminal")
    return least


def netlist_agrees(found, netlist, cell_name):
    """Raises RuleError unless the netlist's cell holds, per kind, as many ESD diodes as the GDS places."""
    sys.path.insert(0, MEASURE)
    import junction_area

    try:
        counts = junction_area.netlist_diodes(netlist, cell_name)
    except (junction_area.CannotRun, junction_area.BadLayout) as error:
        raise RuleError(str(error)) from None
    for pcell in ESD_PCELLS:
        kind = pcell[len("diode"):-len("_2kv")]
        listed = sum(m for (_, each), m in counts.items() if each == kind)
        placed = sum(1 for row in found if row[1] == pcell) // 2
        if listed != placed:
            raise RuleError(f"netlist {netlist} holds {listed} {pcell} in {cell_name}, the GDS places {placed}")


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Prints the strike current, and per layer the density, least width and least cut count "
                    "of the rule. With --measure GDS, also what the kit's input pad cell gives each of its "
                    "diodes per layer (the least Metal2 cross-section within the diode's width, between the "
                    "pad pin and the diode's lowest Via1, and the Via1 cuts over the diode), and exits 1 "
                    "if the figures that the rule takes from it differ. With --cell GDS, the Via1 cuts under "
                    "each terminal of the kit's ESD PCells in CELL, and exits 1 if one falls short. With "
                    "--figures as well, only the fewest per terminal kind as 'pad_via1_cuts = N' and "
                    "'supply_via1_cuts = N' (the lines of signoff's bench esd_strike), exit 0 once counted. With "
                    "--clamp GDS, for each terminal of the kit's clamp PCells in CELL, the least width of our "
                    "Metal3 bus over it and the PCell's Via2 and Via1 under it, and exits 1 if one falls short.")
    parser.add_argument("--measure", metavar="GDS", help="the kit's sg13g2_io.gds")
    parser.add_argument("--cell", metavar="GDS", help="a GDS that places diodevdd_2kv or diodevss_2kv")
    parser.add_argument("--name", default="bu_esdin_diff", help="its cell (default %(default)s)")
    parser.add_argument("--clamp", metavar="GDS", help="a GDS that places nmoscl_2 or nmoscl_4 (--name bu_clamp)")
    parser.add_argument("--figures", action="store_true", help="with --cell: the fewest cuts per terminal kind")
    parser.add_argument("--netlist", metavar="SPICE",
                        help="with --figures: the cell's netlist, which must hold the ESD diodes the GDS places")
    args = parser.parse_args(argv)
    if args.netlist and not args.figures:
        parser.error("--netlist goes with --figures")
    if args.figures:
        if not args.cell or args.measure:
            parser.error("--figures goes with --cell alone")
        try:
            found = terminal_cuts(args.cell, args.name)
            if args.netlist:
                netlist_agrees(found, args.netlist, args.name)
            least = least_by_kind(found)
        except (RuleError, RuntimeError, OSError) as error:
            print(f"esd rule: {error}", file=sys.stderr)
            return 2
        for kind in ("pad", "supply"):
            print(f"{kind}_via1_cuts = {least[kind]}")
        return 0
    if args.clamp:
        if args.cell or args.measure:
            parser.error("--clamp goes alone")
        try:
            found = clamp_path(args.clamp, args.name)
            short = short_clamp_rows(found)
        except (RuleError, RuntimeError, OSError) as error:
            print(f"esd rule: {error}", file=sys.stderr)
            return 2
        for row in found:
            net, device, left, bus, via2, via1 = row
            print(f"{args.name}: {device} at x = {left:g} um, {net} terminal: our Metal3 {bus:g} um "
                  f"(rule {least_width('Metal3'):g}), Via2 {via2} and Via1 {via1} (rule {least_cuts('Via2')})"
                  f"{' SHORT' if row in short else ''}")
        return 1 if short else 0
    print(f"strike: {STRIKE_VOLTS} V / {HBM_OHMS} ohm = {CURRENT:.3f} A")
    for layer in STACK:
        if layer in THICKNESS_NM:
            print(f"rule: {layer} {density(layer):.3f} A/um, least width {least_width(layer):.3f} um")
        else:
            print(f"rule: {layer} {cut_current(layer) * 1e3:.2f} mA per cut, least {least_cuts(layer)} cuts")
    if args.cell:
        try:
            found = terminal_cuts(args.cell, args.name)
        except (RuleError, RuntimeError, OSError) as error:
            print(f"esd rule: {error}", file=sys.stderr)
            return 2
        short = short_terminals(found)
        for row in found:
            net, device, left, kit, ours = row
            print(f"{args.name}: {device} at x = {left:g} um, {net} terminal: {kit} + {ours} = {kit + ours} Via1 "
                  f"cuts, rule {least_cuts('Via1')}{' SHORT' if row in short else ''}")
        if short:
            return 1
    if not args.measure:
        return 0
    try:
        found = measure(args.measure)
    except (RuleError, RuntimeError, OSError) as error:
        print(f"esd rule: {error}", file=sys.stderr)
        return 2
    for layer in STACK:
        unit = "cuts" if layer.startswith(("Via", "TopVia")) else "um"
        figures = ", ".join(f"{diode} {found[layer][diode]:g} {unit}" for diode in KIT_DIODES)
        print(f"{KIT_CELL}: {layer} up to y = {found[layer]['reach']:g} um; {figures}")
    width = min(found["Metal2"][diode] for diode in KIT_DIODES)
    cuts = min(found["Via1"][diode] for diode in KIT_DIODES)
    if not math.isclose(width, KIT_WIDTH_UM, abs_tol=GRID_UM / 2) or cuts != KIT_CUTS:
        print(f"esd rule: measured {width:g} um and {cuts} cuts, the rule takes {KIT_WIDTH_UM} um and "
              f"{KIT_CUTS} cuts", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
