"""Gate fingers and gate length of the nmoscl_2/nmoscl_4 rail clamps in a GDS."""
import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import junction_area  # noqa: E402

ACTIV = (1, 0)
GATPOLY = (5, 0)
TEXT = (63, 0)
RECOG_ESD = (99, 30)

# Section 4.7.9 of the IHP SG13G2 process documentation: always 0.36 um
NOMINAL_L_UM = 0.36

MODEL_LABEL = re.compile(r"^nmoscl_\d+$", re.IGNORECASE)


class CannotMeasure(Exception):
    """The GDS, the cell or a device in it does not give the figures (exit 2)."""


def read_layout(path, cell_name):
    try:
        return junction_area.read_layout(path, cell_name)
    except junction_area.CannotRun as e:
        raise CannotMeasure(str(e))


def flat(db, layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def model_labels(db, layout, top, polygon):
    index = layout.find_layer(*TEXT)
    if index is None:
        return []
    found = []
    shapes = top.begin_shapes_rec(index)
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_text():
            text = shape.text.transformed(shapes.trans())
            if MODEL_LABEL.match(text.string) and polygon.inside(text.trans.disp):
                found.append(text.string)
        shapes.next()
    return sorted(set(found))


def where(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f})-({box.right * dbu:.3f}, {box.top * dbu:.3f})"


def channel_length(db, gate, activ, dbu):
    """Gate length in dbu across the channel, and its width along it.

    The channel runs between the two opposite sides of the gate where Activ
    outside the gate (source and drain) touches it.
    """
    box = gate.bbox()
    place = f"gate at {where(box, dbu)} um"
    if not gate.is_box():
        raise CannotMeasure(f"{place} is not a rectangle ({gate.num_points()} corners)")

    # sides that source or drain touch
    touched = set()
    for edge in db.Region(gate).edges().inside_part(activ).each():
        if edge.is_degenerate():
            continue
        if edge.dx() == 0:
            touched.add("left" if edge.x1 == box.left else "right")
        else:
            touched.add("bottom" if edge.y1 == box.bottom else "top")
    if touched == {"left", "right"}:
        return box.width(), box.height()
    if touched == {"bottom", "top"}:
        return box.height(), box.width()
    sides = ", ".join(sorted(touched)) or "no side"
    raise CannotMeasure(f"channel direction of the {place} cannot be found: Activ outside it "
                        f"touches {sides}, not two opposite sides")


def measure(path, cell_name):
    """One dict per Recog.esd device, with its gates' lengths and widths in um."""
    db, layout, top = read_layout(path, cell_name)
    dbu = layout.dbu
    recog = flat(db, layout, top, RECOG_ESD)
    if recog.is_empty():
        raise CannotMeasure(f"cell {cell_name} has no Recog.esd shape "
                            f"({RECOG_ESD[0]}/{RECOG_ESD[1]}), so no clamp device")
    activ = flat(db, layout, top, ACTIV)
    gatpoly = flat(db, layout, top, GATPOLY)
    gates = activ & gatpoly

    devices = []
    for polygon in sorted(recog.each(), key=lambda p: (p.bbox().left, p.bbox().bottom)):
        area = db.Region(polygon)
        labels = model_labels(db, layout, top, polygon)
        name = "/".join(labels) or "unlabelled"
        place = f"{name} in Recog.esd {where(polygon.bbox(), dbu)} um"
        crossing = gates.interacting(area) - gates.inside(area)
        if not crossing.is_empty():
            raise CannotMeasure(f"device {place}: gate at {where(crossing.bbox(), dbu)} um crosses "
                                f"the Recog.esd edge")
        inside = sorted(gates.inside(area).each(), key=lambda p: (p.bbox().left, p.bbox().bottom))
        if not inside:
            raise CannotMeasure(f"device {place} has no gate (GatPoly {GATPOLY[0]}/{GATPOLY[1]} over "
                                f"Activ {ACTIV[0]}/{ACTIV[1]})")
        fingers = []
        for gate in inside:
            try:
                length, width = channel_length(db, gate, activ, dbu)
            except CannotMeasure as e:
                raise CannotMeasure(f"device {place}: {e}")
            fingers.append({"place": where(gate.bbox(), dbu), "l_um": length * dbu,
                            "w_um": width * dbu})
        devices.append({"name": name, "place": place, "fingers": fingers})
    return devices


def netlist_devices(path, cell_name):
    """{model: m summed} of the nmoscl instances in the netlist's subcircuit of the cell."""
    try:
        elements = junction_area.subckt_elements(path, cell_name)
    except junction_area.CannotRun as e:
        raise CannotMeasure(str(e))
    found = {}
    for _number, line in elements:
        words = line.split()
        names = [word for word in words[1:] if "=" not in word]
        model = names[-1].lower() if names else ""
        if not MODEL_LABEL.match(model):
            continue
        count = 1
        for word in words:
            key, _, value = word.partition("=")
            if key.lower() == "m":
                try:
                    count = int(value)
                except ValueError:
                    raise CannotMeasure(f"netlist {path}: m of {words[0]} is not a whole number: {line}")
        found[model] = found.get(model, 0) + count
    return found


def check_netlist(devices, path, cell_name):
    """Raise unless the netlist's nmoscl instances are the layout's devices."""
    drawn = {}
    for device in devices:
        drawn[device["name"].lower()] = drawn.get(device["name"].lower(), 0) + 1
    listed = netlist_devices(path, cell_name)
    if drawn != listed:
        def show(counts):
            return ", ".join(f"{n} {model}" for model, n in sorted(counts.items())) or "none"
        raise CannotMeasure(f"the layout's devices ({show(drawn)}) are not the netlist's "
                            f"({show(listed)} in subcircuit {cell_name} of {path}), so the "
                            f"figures are not that circuit's")
    return listed


def farthest(lengths):
    """The length farthest from nominal; of two as far, the longer."""
    return max(lengths, key=lambda length: (round(abs(length - NOMINAL_L_UM), 9), length))


def report(devices):
    lines = []
    for number, device in enumerate(devices, 1):
        lengths = [finger["l_um"] for finger in device["fingers"]]
        widths = [finger["w_um"] for finger in device["fingers"]]
        count = len(lengths)
        if min(lengths) == max(lengths):
            gate_l = f"gate length {lengths[0]:.4f} um"
        else:
            gate_l = (f"gate lengths {min(lengths):.4f} to {max(lengths):.4f} um, unequal, "
                      f"worst {farthest(lengths):.4f} um")
        if min(widths) == max(widths):
            gate_w = f"width {widths[0]:.3f} um"
        else:
            gate_w = f"widths {min(widths):.3f} to {max(widths):.3f} um"
        lines.append(f"device {number}: {device['place']}: {count} fingers, {gate_l}, {gate_w}")
        if min(lengths) != max(lengths):
            for index, finger in enumerate(device["fingers"], 1):
                lines.append(f"  finger {index} at {finger['place']} um: length {finger['l_um']:.4f} um")
    fingers = min(len(device["fingers"]) for device in devices)
    gate_l = farthest([finger["l_um"] for device in devices for finger in device["fingers"]])
    lines.append(f"fingers = {fingers}")
    lines.append(f"gate_l_um = {gate_l:.4f}")
    return lines


def parse_args(argv):
    parser = argparse.ArgumentParser(
        prog="clamp_geometry.py",
        formatter_class=argparse.RawDescriptionHelpFormatter,
        description=f"""Count the gate fingers and measure the gate length of every nmoscl_2 or
nmoscl_4 rail clamp in a GDS. The cell is read flattened. Each merged
Recog.esd ({RECOG_ESD[0]}/{RECOG_ESD[1]}) polygon is one device, named by the nmoscl_N text
({TEXT[0]}/{TEXT[1]}) in it, and each GatPoly ({GATPOLY[0]}/{GATPOLY[1]}) over Activ ({ACTIV[0]}/{ACTIV[1]}) polygon inside it
is one finger. A finger's gate must be a rectangle. Its channel runs
between the two opposite sides that Activ outside the gate (source and
drain) touches, and its length is the gate's extent across those sides,
whatever the orientation.

With more than one device, or fingers of unequal length, the worst figure is
printed: the fewest fingers of any device, and the gate length farthest
from the documented {NOMINAL_L_UM} um of any finger (of two as far, the longer).
The two figures can come from different devices. Unequal fingers are
reported on their own lines and are not an error, so that the spec rows
judge the worst one.""",
        epilog="""prints one line per device (and per finger where a device's fingers differ),
then:
  fingers = N      gate fingers of the device with the fewest
  gate_l_um = X    gate length farthest from 0.36 um, in um

exit status:
  0  measured
  2  cannot measure: a missing, unreadable or garbled GDS, no such cell, no
     Recog.esd shape, a device with no gate or with a gate that crosses the
     Recog.esd edge, a gate that is not a rectangle or whose channel
     direction cannot be found, or a --netlist that can't be read, lacks
     the cell or holds other nmoscl devices than the layout

signoff's bench clamp_geometry passes its netlist as --netlist
$SIGNOFF_NETLIST, so the figures are checked to be that circuit's.""")
    parser.add_argument("gds", metavar="GDS", help="layout holding the clamp")
    parser.add_argument("--cell", default="bu_clamp", help="top cell (default: %(default)s)")
    parser.add_argument("--netlist", metavar="SPICE",
                        help="netlist whose subcircuit of the cell must hold exactly the measured "
                             "devices, by model label and m")
    return parser.parse_args(argv)


def main(argv):
    args = parse_args(argv[1:])
    try:
        devices = measure(args.gds, args.cell)
        if args.netlist:
            listed = check_netlist(devices, args.netlist, args.cell)
    except CannotMeasure as e:
        sys.stderr.write(f"clamp_geometry: cannot measure: {e}\n")
        return 2
    if args.netlist:
        models = ", ".join(f"{n} {model}" for model, n in sorted(listed.items()))
        print(f"netlist {args.netlist}: subcircuit {args.cell} holds {models}, as drawn")
    print("\n".join(report(devices)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
