"""Junction area of each ESD diode of a pad cell, per pad leg, from its GDS."""
import argparse
import os
import re
import sys

DECK = os.path.join("ihp-sg13g2", "libs.tech", "klayout", "tech", "lvs", "rule_decks",
                    "layers_definitions.lvs")
LEGS = (("p", "PADP"), ("n", "PADN"))
KINDS = ("vdd", "vss")
METALS = ("metal1", "metal2", "metal3")
VIAS = ("via1", "via2")

# Every name below is looked up in the kit's layers_definitions.lvs.
DRAWN = (
    "activ_drw", "activ_filler", "psd_drw", "nsd_drw", "nsd_block", "nwell_drw", "pwell_block",
    "nbulay_drw", "digisub_drw", "gatpoly_drw", "gatpoly_filler", "thickgateox_drw",
    "salblock_drw", "trans_drw", "emwind_drw", "emwihv_drw", "polyres_drw", "extblock_drw",
    "res_drw", "ind_drw", "ind_pin", "recog_esd", "cont_drw", "via1_drw", "via2_drw",
) + tuple(f"{metal}_{part}" for metal in METALS for part in ("drw", "filler", "slit", "res"))
LABEL_LAYERS = tuple(f"{metal}_{part}" for metal in METALS for part in ("text", "pin"))

GDS_HEADER = bytes.fromhex("00060002")

DEFINITION = re.compile(r"^\s*(\w+)\s*=\s*(?:get_polygons|labels)\(\s*(\d+)\s*,\s*(\d+)\s*\)")


class CannotRun(Exception):
    """An input, the kit's layer table or the klayout module could not be read (exit 2)."""


class BadLayout(Exception):
    """The layout was read but does not give the four junctions (exit 1)."""


def kit_layers(pdk_root):
    """(layer, datatype) of every name the derivations use, from the kit's LVS deck."""
    if not pdk_root:
        raise CannotRun("PDK_ROOT is not set")
    path = os.path.join(pdk_root, DECK)
    if not os.path.isfile(path):
        raise CannotRun(f"the kit's layer table {path} does not exist (PDK_ROOT={pdk_root})")
    found = {}
    with open(path) as f:
        for line in f:
            match = DEFINITION.match(line)
            if match:
                found[match.group(1)] = (int(match.group(2)), int(match.group(3)))
    missing = [name for name in DRAWN + LABEL_LAYERS if name not in found]
    if missing:
        raise CannotRun(f"{path} defines no {', '.join(missing)}")
    return found


def read_layout(path, cell_name):
    """(klayout.db, layout, top cell) of a GDS; the top cell is cell_name, or the one top cell."""
    try:
        import klayout.db as db
    except ImportError as e:
        raise CannotRun(f"python module klayout is missing ({e})")
    if not os.path.isfile(path):
        raise CannotRun(f"GDS {path} does not exist")

    # KLayout reads OASIS, CIF and DXF too, so the GDS header record is checked first
    try:
        with open(path, "rb") as f:
            head = f.read(len(GDS_HEADER))
    except OSError as e:
        raise CannotRun(f"cannot read {path}: {e}")
    if head != GDS_HEADER:
        raise CannotRun(f"cannot read {path}: not a GDS stream (starts with {head.hex() or 'nothing'}, "
                        f"not the HEADER record {GDS_HEADER.hex()})")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as e:
        raise CannotRun(f"cannot read {path} as a layout: {e}")
    if cell_name:
        top = layout.cell(cell_name)
        if top is None:
            names = ", ".join(sorted(c.name for c in layout.each_cell())) or "none"
            raise CannotRun(f"{path} holds no cell {cell_name} (cells: {names})")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(c.name for c in tops) or "none"
            raise CannotRun(f"{path} has {len(tops)} top cells ({names}); name one with --cell")
        top = tops[0]
    return db, layout, top


def where(point, dbu):
    return f"({point.x * dbu:.3f}, {point.y * dbu:.3f})"


def inside_point(db, polygon):
    # The mean of a trapezoid's corners lies on its midline, so inside it.
    piece = polygon.decompose_trapezoids()[0]
    points = list(piece.each_point())
    return db.Point(sum(p.x for p in points) // len(points), sum(p.y for p in points) // len(points))


def measure(path, cell_name, pdk_root):
    """Junction area in um2 by (leg, kind); raises CannotRun or BadLayout."""
    layers = kit_layers(pdk_root)
    db, layout, top = read_layout(path, cell_name)
    dbu = layout.dbu

    # The iterator flattens the diode subcells into the top cell.
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    shapes = {}
    for name in DRAWN:
        shapes[name] = l2n.make_polygon_layer(layout.layer(*layers[name]), name)

    recog_esd = shapes["recog_esd"]
    if recog_esd.is_empty():
        raise BadLayout(f"{top.name} has no Recog.esd shape (layer {layers['recog_esd'][0]}"
                        f"/{layers['recog_esd'][1]})")

    # general_derivations.lvs, flat mode
    chip = db.Region(top.bbox())
    activ = shapes["activ_drw"] + shapes["activ_filler"]
    nactiv = activ - (shapes["psd_drw"] + shapes["nsd_block"])
    pactiv = activ & shapes["psd_drw"]
    gatpoly = shapes["gatpoly_drw"] + shapes["gatpoly_filler"]
    nwell = shapes["nwell_drw"]
    nwell_holes = nwell.holes() - nwell
    digisub = shapes["digisub_drw"]
    digisub_gap = digisub - digisub.sized(-max(1, round(0.001 / dbu)))
    pwell = chip - shapes["pwell_block"] - nwell - digisub_gap

    # esd_derivations.lvs
    esd_exclude = (shapes["nsd_block"] + shapes["nsd_drw"] + shapes["trans_drw"]
                   + shapes["emwind_drw"] + shapes["emwihv_drw"] + shapes["polyres_drw"]
                   + shapes["extblock_drw"] + shapes["res_drw"] + shapes["ind_drw"]
                   + shapes["ind_pin"])
    esd_exc_d = gatpoly + shapes["thickgateox_drw"] + shapes["salblock_drw"] + esd_exclude
    diodevdd_exc = esd_exc_d + nwell_holes + shapes["nbulay_drw"] + shapes["pwell_block"]
    diodevss_exc = (esd_exc_d + nwell.not_interacting(nwell_holes) + shapes["pwell_block"]
                    + shapes["nbulay_drw"])
    nw_diode = nwell.not_interacting(shapes["pwell_block"])
    junctions = {
        "vdd": (pactiv & nw_diode & recog_esd) - diodevdd_exc,
        "vss": (nactiv & pwell & recog_esd) - diodevss_exc,
    }

    # pad nets, up to Metal3
    metal = {}
    for name in METALS:
        drawn = shapes[f"{name}_drw"] + shapes[f"{name}_filler"] - shapes[f"{name}_slit"]
        metal[name] = drawn - shapes[f"{name}_res"]
    cont = shapes["cont_drw"]
    for kind, region in junctions.items():
        l2n.register(region, f"junction_{kind}")
        l2n.connect(region)
        l2n.connect(region, cont)
    for name, region in metal.items():
        l2n.register(region, f"{name}_con")
    stack = [cont, metal["metal1"], shapes["via1_drw"], metal["metal2"], shapes["via2_drw"],
             metal["metal3"]]
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(lower)
        l2n.connect(lower, upper)
    l2n.connect(stack[-1])
    l2n.extract_netlist()

    # top-cell labels
    pad_nets = {pad: set() for _leg, pad in LEGS}
    seen = set()
    problems = []
    for name in LABEL_LAYERS:
        index = layout.find_layer(*layers[name])
        if index is None:
            continue
        metal_name = name.split("_")[0]
        for shape in top.shapes(index).each(db.Shapes.STexts):
            text = shape.text
            if text.string not in pad_nets:
                continue
            seen.add(text.string)
            position = db.Point(text.x, text.y)
            net = l2n.probe_net(metal[metal_name], position)
            if net is None:
                problems.append(f"label {text.string} at {where(position, dbu)} on "
                                f"{layers[name][0]}/{layers[name][1]} sits on no "
                                f"{metal_name.capitalize()} shape")
            else:
                pad_nets[text.string].add(net.cluster_id)
    for pad in pad_nets:
        if pad not in seen:
            problems.append(f"{top.name} has no label {pad} on Metal1, Metal2 or Metal3 text or pin")
    if problems:
        raise BadLayout("; ".join(problems))

    # junction by leg
    found = {(leg, kind): [] for leg, _pad in LEGS for kind in KINDS}
    for kind in KINDS:
        for polygon in junctions[kind].each_merged():
            net = l2n.probe_net(junctions[kind], inside_point(db, polygon))
            reached = sorted(pad for pad, nets in pad_nets.items()
                             if net is not None and net.cluster_id in nets)
            place = f"diode{kind}_2kv junction at {where(polygon.bbox().center(), dbu)}"
            if not reached:
                problems.append(f"{place} reaches no PADP or PADN label")
            elif len(reached) > 1:
                problems.append(f"{place} reaches both {' and '.join(reached)}")
            else:
                leg = next(leg for leg, pad in LEGS if pad == reached[0])
                found[(leg, kind)].append(polygon.area() * dbu * dbu)
    for (leg, kind), areas in found.items():
        if len(areas) != 1:
            problems.append(f"{dict(LEGS)[leg]} reaches {len(areas)} diode{kind}_2kv junctions, "
                            f"expected 1")
    if problems:
        raise BadLayout("; ".join(problems))
    return {key: areas[0] for key, areas in found.items()}


ESD_LINE = re.compile(r"^[XD]\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+diode(vdd|vss)_2kv\s+m=(\d+)\s*$", re.I)


def subckt_elements(path, cell_name):
    """[(line number, text)] of the element lines, continuations joined, in the netlist's subcircuit of
    the cell, its C and R lines apart; CannotRun for an unreadable netlist or one without that subcircuit."""
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except (OSError, UnicodeDecodeError) as e:
        raise CannotRun(f"netlist {path}: {e}")
    statements = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if text.startswith("+") and statements:
            statements[-1] = (statements[-1][0], f"{statements[-1][1]} {text[1:].strip()}")
        elif text and not text.startswith("*"):
            statements.append((number, text))

    found = []
    inside = seen = False
    for number, text in statements:
        words = text.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell_name
            seen = seen or inside
        elif head == ".ends":
            inside = False
        elif inside and head[0] not in "cr":
            found.append((number, text))
    if not seen:
        raise CannotRun(f"netlist {path} has no subcircuit {cell_name}")
    return found


def netlist_diodes(path, cell_name):
    """{(leg, kind): m summed} of the ESD diodes in the netlist's subcircuit of the cell."""
    found = {(leg, kind): 0 for leg, _pad in LEGS for kind in KINDS}
    pads = {pad: leg for leg, pad in LEGS}
    for number, line in subckt_elements(path, cell_name):
        match = ESD_LINE.match(line)
        if not match:
            raise CannotRun(f"{path}:{number}: not a diodevdd_2kv or diodevss_2kv line: {line}")
        pad = match.group(2)
        if pad not in pads:
            raise BadLayout(f"{path}:{number}: diode{match.group(4).lower()}_2kv on {pad}, not PADP or PADN")
        found[(pads[pad], match.group(4).lower())] += int(match.group(5))
    return found


def parse_args(argv):
    parser = argparse.ArgumentParser(
        prog="junction_area.py",
        formatter_class=argparse.RawDescriptionHelpFormatter,
        description="""Measure the junction of each ESD diode (diodevdd_2kv, diodevss_2kv) of a pad cell
and assign it to the pad it is wired to. The junctions are derived as the kit's
KLayout LVS deck derives the diodes' PAD terminal, on the flattened top cell:

  diodevdd_2kv  pactiv & nw_diode & recog_esd, less diodevdd_exc (P+ in NWell)
  diodevss_2kv  nactiv & pwell & recog_esd, less diodevss_exc (N+ in the substrate)

Layer numbers come from the kit's layers_definitions.lvs under $PDK_ROOT. A
junction belongs to the pad whose top-cell label (PADP or PADN, a text on the
text or pin datatype of Metal1, Metal2 or Metal3) it reaches through Cont,
Metal1, Via1, Metal2, Via2 and Metal3.""",
        epilog="""prints, in um2:
  junction_p_vdd_um2 = A   (PADP leg, diodevdd_2kv)
  junction_p_vss_um2 = A   (PADP leg, diodevss_2kv)
  junction_n_vdd_um2 = A   (PADN leg, diodevdd_2kv)
  junction_n_vss_um2 = A   (PADN leg, diodevss_2kv)

exit status:
  0  exactly one junction of each kind on each leg
  1  the layout has no Recog.esd, a pad label is missing or on no metal, a
     leg has no junction of a kind or more than one, a junction reaches
     no pad label or both, or the --netlist holds other diodes per pad
  2  the check could not run: a missing or unreadable GDS, a missing top
     cell, no $PDK_ROOT kit layer table, no klayout module, or a --netlist
     that can't be read, lacks the cell or has an element line other than
     a diodevdd_2kv, diodevss_2kv, C or R""")
    parser.add_argument("gds", metavar="GDS", help="layout of the pad cell")
    parser.add_argument("--cell", metavar="TOP", help="top cell (default: the single top cell)")
    parser.add_argument("--netlist", metavar="SPICE",
                        help="the cell's netlist as simulated; each pad must hold exactly the diodes "
                             "measured, one of each kind with m=1 (needs --cell)")
    return parser.parse_args(argv)


def main(argv):
    args = parse_args(argv[1:])
    try:
        areas = measure(args.gds, args.cell, os.environ.get("PDK_ROOT", ""))
        if args.netlist:
            if not args.cell:
                raise CannotRun("--netlist needs --cell")
            counts = netlist_diodes(args.netlist, args.cell)
            wrong = [f"{dict(LEGS)[leg]} diode{kind}_2kv m={m}" for (leg, kind), m in counts.items() if m != 1]
            if wrong:
                raise BadLayout(f"netlist {args.netlist} differs from the layout's one diode per pad "
                                f"and kind: {', '.join(wrong)}")
    except CannotRun as e:
        sys.stderr.write(f"junction_area: cannot measure: {e}\n")
        return 2
    except BadLayout as e:
        sys.stderr.write(f"junction_area: FAIL: {e}\n")
        return 1
    for leg, _pad in LEGS:
        for kind in KINDS:
            print(f"junction_{leg}_{kind}_um2 = {areas[(leg, kind)]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
