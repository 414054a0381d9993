"""The kit's KLayout LVS deck on the routed block, against a netlist from its Verilog and placement."""
import argparse
import os
import re
import sys
import tempfile
from collections import Counter, namedtuple

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
for folder in (ROOT, os.path.join(ROOT, "measure"), os.path.join(ROOT, "netlist")):
    if folder not in sys.path:
        sys.path.insert(0, folder)
import reader  # noqa: E402
import tap_ties  # noqa: E402
import template  # noqa: E402

CheckError = tap_ties.CheckError
RUN_BASE = os.path.join(ROOT, "build", "block_lvs")
GDS = os.path.join(ROOT, "build", "block", "rx_input.gds")
DEF = os.path.join(ROOT, "build", "block", "rx_input.def")
VERILOG = os.path.join(ROOT, "block", "rx_input.v")
CELLS = os.path.join(ROOT, "cells")

# Rail pins go to the block's nets of the same name, as block/flow.tcl's
# global connections do
RAILS = ("VBIAS", "VDD", "VSS")
PMOS = {"sg13_lv_pmos", "sg13_hv_pmos"}
NMOS = {"sg13_lv_nmos", "sg13_hv_nmos"}

# The P+ Activ of bu_esdin_diff's kit diodes lies in the substrate on VSS,
# and the deck takes it as a plain tap, which is a wire, so the block's
# substrate is the VSS net. A block without those diodes would need a
# substrate net of its own, tied to VSS by the ptap1 devices alone.
SUBSTRATE = "VSS"

VDD_ON_TOP = {"N": True, "FN": True, "S": False, "FS": False}

Module = namedtuple("Module", "name ports nets instances aliases")
Instance = namedtuple("Instance", "name master pins line")
Row = namedtuple("Row", "name x y orient width")
Component = namedtuple("Component", "name master x y orient line")
Placement = namedtuple("Placement", "design dbu rows components")
Cell = namedtuple("Cell", "name pins devices")
Device = namedtuple("Device", "letter name nodes model params")


def read_text(path, what):
    tap_ties.need_file(path, what)
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"cannot read the {what} {path}: {error}")


# Verilog

IDENT = r"[A-Za-z_][A-Za-z0-9_]*"
RANGE = r"\[\s*(\d+)\s*:\s*(\d+)\s*\]"
NET_REF = re.compile(rf"({IDENT})\s*(?:\[\s*(\d+)\s*\])?$")
MODULE = re.compile(rf"module\s+({IDENT})\s*\(([^()]*)\)$", re.S)
DECLARATION = re.compile(rf"(input|output|inout|wire)\b\s*(?:{RANGE})?\s*(.+)$", re.S)
ASSIGN = re.compile(r"assign\s+(.+?)\s*=\s*(.+)$", re.S)
CELL_CALL = re.compile(rf"({IDENT})\s+({IDENT})\s*\((.*)\)$", re.S)
CONNECTION = re.compile(rf"\.({IDENT})\s*\(\s*([^()]*?)\s*\)$", re.S)


def verilog_statements(path, text):
    """(line, text) of every statement, comments removed; the text after the last one must be endmodule."""
    text = re.sub(r"/\*.*?\*/", lambda m: "\n" * m.group().count("\n"), text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    result = []
    start = 0
    for match in re.finditer(r";", text):
        chunk = text[start:match.start()]
        stripped = chunk.strip()
        line = text.count("\n", 0, start + len(chunk) - len(chunk.lstrip())) + 1
        if not stripped:
            raise CheckError(f"{path}:{line}: empty statement")
        result.append((line, " ".join(stripped.split())))
        start = match.end()
    tail = text[start:].strip()
    if tail != "endmodule":
        line = text.count("\n", 0, start) + 1
        raise CheckError(f"{path}:{line}: expected endmodule after the last statement, found {tail[:40]!r}")
    return result


def split_names(path, line, text):
    names = [name.strip() for name in text.split(",")]
    for name in names:
        if not re.fullmatch(IDENT, name):
            raise CheckError(f"{path}:{line}: {name!r} is not a plain identifier")
    return names


def read_verilog(path):
    """The one module of a structural Verilog netlist: ports and nets by bit, instances, assigns."""
    statements = verilog_statements(path, read_text(path, "Verilog netlist"))
    if not statements:
        raise CheckError(f"{path}: no module")
    line, text = statements[0]
    head = MODULE.match(text)
    if not head:
        raise CheckError(f"{path}:{line}: expected `module NAME (PORTS)`, found {text[:60]!r}")
    name = head.group(1)
    header_ports = split_names(path, line, head.group(2))

    declared = {}
    directions = {}
    wires = set()
    instances = []
    aliases = []
    for line, text in statements[1:]:
        declaration = DECLARATION.match(text)
        assign = ASSIGN.match(text)
        call = CELL_CALL.match(text)
        if text.startswith("module ") or text == "endmodule":
            raise CheckError(f"{path}:{line}: one module per file is read")
        elif declaration:
            kind, msb, lsb, names = declaration.groups()
            width = None if msb is None else (int(msb), int(lsb))
            for net in split_names(path, line, names):
                if kind == "wire":
                    if net in wires:
                        raise CheckError(f"{path}:{line}: wire {net} is declared twice")
                    wires.add(net)
                else:
                    if net not in header_ports:
                        raise CheckError(f"{path}:{line}: {net} has a direction but is not a port")
                    if net in directions:
                        raise CheckError(f"{path}:{line}: port {net} has two directions")
                    directions[net] = kind
                if net in declared and declared[net] != width:
                    raise CheckError(f"{path}:{line}: {net} is declared with two widths")
                declared[net] = width
        elif assign:
            aliases.append((line, assign.group(1), assign.group(2)))
        elif call:
            master, instance, body = call.groups()
            pins = {}
            for part in body.split(",") if body.strip() else []:
                connection = CONNECTION.match(part.strip())
                if not connection:
                    raise CheckError(f"{path}:{line}: {part.strip()!r} is not a named connection .PIN(NET)")
                pin, net = connection.groups()
                if pin in pins:
                    raise CheckError(f"{path}:{line}: pin {pin} of {instance} is connected twice")
                pins[pin] = net or None
            if any(other.name == instance for other in instances):
                raise CheckError(f"{path}:{line}: instance {instance} is defined twice")
            instances.append(Instance(instance, master, pins, line))
        else:
            raise CheckError(f"{path}:{line}: statement not read: {text[:60]!r}")

    missing = [port for port in header_ports if port not in directions]
    if missing:
        raise CheckError(f"{path}: port {missing[0]} has no direction")

    # Nets and ports bit by bit
    def bits(net):
        width = declared[net]
        if width is None:
            return [net]
        low, high = min(width), max(width)
        return [f"{net}[{index}]" for index in range(low, high + 1)]

    nets = {bit for net in declared for bit in bits(net)}
    ports = [bit for port in header_ports for bit in bits(port)]

    def resolve(line, ref):
        match = NET_REF.match(ref)
        if not match:
            raise CheckError(f"{path}:{line}: {ref!r} is not a net or a bit of one")
        net, index = match.groups()
        if net not in declared:
            raise CheckError(f"{path}:{line}: net {net} is not declared")
        width = declared[net]
        if index is None and width is not None:
            raise CheckError(f"{path}:{line}: bus {net} is connected whole, a bit is expected")
        if index is not None:
            if width is None:
                raise CheckError(f"{path}:{line}: {net} is not a bus")
            if not min(width) <= int(index) <= max(width):
                raise CheckError(f"{path}:{line}: {net}[{index}] lies outside [{width[0]}:{width[1]}]")
            return f"{net}[{int(index)}]"
        return net

    instances = [Instance(call.name, call.master,
                          {pin: resolve(call.line, net) if net else None for pin, net in call.pins.items()},
                          call.line) for call in instances]
    aliases = [(resolve(line, left), resolve(line, right)) for line, left, right in aliases]
    return Module(name, ports, nets, instances, aliases)


# DEF

COMPONENT = re.compile(r"- (\S+) (\S+)(?: \+ SOURCE [A-Z]+)? \+ (?:PLACED|FIXED|COVER) \( (-?\d+) (-?\d+) \) "
                       r"(N|S|E|W|FN|FS|FE|FW) ;$")
ROW_LINE = re.compile(r"ROW (\S+) \S+ (-?\d+) (-?\d+) (\S+) DO (\d+) BY 1 STEP (\d+) 0 ;$")


def read_def(path):
    """Design name, units, rows and placed components of a DEF; other sections are not read."""
    lines = read_text(path, "DEF").splitlines()
    design = dbu = None
    rows = []
    components = None
    expected = None
    inside = False
    for number, raw in enumerate(lines, 1):
        text = " ".join(raw.split())
        if inside:
            if text == "END COMPONENTS":
                inside = False
                continue
            match = COMPONENT.match(text)
            if not match:
                raise CheckError(f"{path}:{number}: component line not read: {text[:80]!r}")
            name, master, x, y, orient = match.groups()
            if name in components:
                raise CheckError(f"{path}:{number}: component {name} is placed twice")
            components[name] = Component(name, master, int(x), int(y), orient, number)
        elif text.startswith("DESIGN "):
            design = text.split()[1]
        elif text.startswith("UNITS "):
            match = re.fullmatch(r"UNITS DISTANCE MICRONS (\d+) ;", text)
            if not match:
                raise CheckError(f"{path}:{number}: UNITS line not read: {text!r}")
            dbu = int(match.group(1))
        elif text.startswith("ROW "):
            match = ROW_LINE.match(text)
            if not match:
                raise CheckError(f"{path}:{number}: ROW line not read: {text!r}")
            name, x, y, orient, count, step = match.groups()
            rows.append(Row(name, int(x), int(y), orient, int(count) * int(step)))
        elif text.startswith("COMPONENTS "):
            match = re.fullmatch(r"COMPONENTS (\d+) ;", text)
            if not match or components is not None:
                raise CheckError(f"{path}:{number}: COMPONENTS line not read: {text!r}")
            expected = int(match.group(1))
            components = {}
            inside = True
    if inside:
        raise CheckError(f"{path}: COMPONENTS has no END")
    for value, what in ((design, "DESIGN"), (dbu, "UNITS"), (components, "COMPONENTS")):
        if value is None:
            raise CheckError(f"{path}: no {what} line")
    if not rows:
        raise CheckError(f"{path}: no ROW line")
    if len(components) != expected:
        raise CheckError(f"{path}: COMPONENTS says {expected}, {len(components)} were read")
    return Placement(design, dbu, rows, components)


def wells(rows, dbu):
    """Well net of each row: rows whose NWell bands touch or overlap share one, named after the least row name."""
    height = round(template.HEIGHT * dbu)
    low, high = (round(value * dbu) for value in template.NWELL_Y)
    bands = []
    for row in rows:
        if row.orient not in VDD_ON_TOP:
            raise CheckError(f"row {row.name}: orientation {row.orient} is not read (N, FN, S, FS are)")
        if VDD_ON_TOP[row.orient]:
            bands.append((row.x, row.x + row.width, row.y + low, row.y + high))
        else:
            bands.append((row.x, row.x + row.width, row.y + height - high, row.y + height - low))

    group = list(range(len(rows)))

    def root(index):
        while group[index] != index:
            index = group[index]
        return index

    for i, (x0, x1, y0, y1) in enumerate(bands):
        for j in range(i):
            u0, u1, v0, v1 = bands[j]
            if x0 <= u1 and u0 <= x1 and y0 <= v1 and v0 <= y1:
                group[root(i)] = root(j)
    names = {}
    for index, row in enumerate(rows):
        key = root(index)
        names[key] = min(names.get(key, row.name), row.name)
    return {row.name: f"nwell_{names[root(index)]}" for index, row in enumerate(rows)}


def row_of(component, rows):
    """The row a component stands in, or None for a macro."""
    found = [row for row in rows
             if component.y == row.y and row.x <= component.x < row.x + row.width]
    if len(found) > 1:
        raise CheckError(f"component {component.name} stands in rows {found[0].name} and {found[1].name}")
    if not found:
        return None
    row = found[0]
    if component.orient not in VDD_ON_TOP or VDD_ON_TOP[component.orient] != VDD_ON_TOP[row.orient]:
        raise CheckError(f"component {component.name} is placed {component.orient} in row {row.name} "
                         f"({row.orient}), so its NWell is not on the row's VDD side")
    return row


# Cell schematics

def read_cell(path, master):
    """The one subcircuit of a cell schematic, read by netlist/reader.py first."""
    tap_ties.need_file(path, "cell schematic")
    try:
        names = reader.scan(path)
        with open(path, encoding="utf-8") as handle:
            statements = reader.statements(path, handle.read().splitlines())
    except reader.Refusal as refusal:
        raise CheckError(str(refusal))
    if names != [master]:
        raise CheckError(f"{path}: holds {', '.join(names)}, one subcircuit {master} is expected")
    pins = [token for token, _ in statements[0][2:]]
    devices = []
    for statement in statements[1:-1]:
        tokens = [token for token, _ in statement]
        bare = [token for token in tokens[1:] if "=" not in token]
        params = [token for token in tokens[1:] if "=" in token]
        letter, model = tokens[0][0].upper(), bare[-1]
        if letter == "X" and model.lower() not in reader.MOS:
            raise CheckError(f"{path}:{statement[0][1]}: subcircuit calls inside a cell are not flattened")
        devices.append(Device(letter, tokens[0], bare[:-1], model, params))
    return Cell(master, pins, devices)


def body_terminals(device):
    """(node index, 'nwell' or 'substrate') of each terminal that sits in a well."""
    model = device.model.lower()
    if model in PMOS:
        return [(3, "nwell")]
    if model in NMOS:
        return [(3, "substrate")]
    if model == "ntap1":
        return [(1, "nwell")]
    if model == "ptap1":
        return [(1, "substrate")]
    return []


def check_bodies(cell, path):
    """Refuses a row cell whose wells are not on VDD and VSS or on nodes of their own."""
    rails = {"nwell": "VDD", "substrate": "VSS"}
    uses = Counter()
    body_uses = Counter()
    for device in cell.devices:
        uses.update(device.nodes)
        for index, well in body_terminals(device):
            body_uses[(device.nodes[index], well)] += 1
    for (node, well), count in body_uses.items():
        if node == rails[well]:
            continue
        if node in cell.pins or uses[node] != count:
            raise CheckError(f"{path}: the {well} node {node} of {cell.name} is neither {rails[well]} "
                             f"nor a node of its own")


# Block netlist

def net_names(module):
    """Each Verilog bit's net after the assigns, named as the deck names a net with several labels."""
    group = {net: net for net in module.nets | set(RAILS)}

    def root(net):
        while group[net] != net:
            net = group[net]
        return net

    for left, right in module.aliases:
        group[root(left)] = root(right)
    members = {}
    for net in group:
        members.setdefault(root(net), []).append(net)
    ports = set(module.ports) | set(RAILS)
    names = {}
    for key, nets in members.items():
        labelled = sorted(net for net in nets if net in ports)
        name = ",".join(labelled) if labelled else min(nets)
        for net in nets:
            names[net] = name
    return names


def block_netlist(module, placement, cells_dir):
    """SPICE text of the block, flat, and a summary: instances by master, devices by model, wells, ports."""
    if placement.design != module.name:
        raise CheckError(f"the DEF holds design {placement.design}, the Verilog module {module.name}")
    logical = {instance.name: instance for instance in module.instances}
    for instance in module.instances:
        if instance.name not in placement.components:
            raise CheckError(f"instance {instance.name} ({instance.master}) of the Verilog is not placed")
        placed = placement.components[instance.name].master
        if placed != instance.master:
            raise CheckError(f"instance {instance.name} is {instance.master} in the Verilog, {placed} in the DEF")

    names = net_names(module)
    row_wells = wells(placement.rows, placement.dbu)
    cells = {}
    lines = []
    masters = Counter()
    models = Counter()
    used_wells = set()
    device_nets = set()
    for name in sorted(placement.components):
        component = placement.components[name]
        master = component.master
        path = os.path.join(cells_dir, f"{master}.spice")
        if master not in cells:
            cells[master] = read_cell(path, master)
        cell = cells[master]
        instance = logical.get(name)
        if instance is None and set(cell.pins) - set(RAILS):
            raise CheckError(f"component {name} ({master}) has signal pins but is not in the Verilog")
        connections = instance.pins if instance else {}
        for pin in connections:
            if pin not in cell.pins:
                raise CheckError(f"instance {name}: {master} has no pin {pin}")
            if pin in RAILS:
                raise CheckError(f"instance {name}: rail pin {pin} is connected in the Verilog")

        nets = {}
        for pin in cell.pins:
            if pin in RAILS:
                nets[pin] = names[pin]
            elif connections.get(pin):
                nets[pin] = names[connections[pin]]
            else:
                nets[pin] = f"{name}/{pin}"
        row = row_of(component, placement.rows)
        well = row_wells[row.name] if row else None
        if row:
            check_bodies(cell, path)

        masters[master] += 1
        lines.append(f"* {name} {master}" + (f" in {row.name}" if row else ""))
        for device in cell.devices:
            nodes = [nets.get(node, f"{name}/{node}") for node in device.nodes]
            for index, kind in body_terminals(device):
                if well is None:
                    raise CheckError(f"component {name} ({master}) stands in no row, so the well of its "
                                     f"{device.model} {device.name} is not known")
                nodes[index] = well if kind == "nwell" else SUBSTRATE
                if kind == "nwell":
                    used_wells.add(well)
            # The kit's reader makes devices of M, C, R, Q, L and D lines only. An
            # X line with a MOS model calls a subcircuit that no file defines,
            # and the deck drops it without a message, so MOS go out as M lines.
            letter = "M" if device.model.lower() in reader.MOS else device.letter
            lines.append(" ".join([f"{letter}{name}/{device.name}", *nodes, device.model, *device.params]))
            models[device.model.lower()] += 1
            device_nets.update(nodes)

    ports = list(dict.fromkeys(names[port] for port in module.ports + list(RAILS)))
    text = [f"* {module.name}: the routed block, flat, written by block/lvs_kit.py",
            f".subckt {module.name} {' '.join(ports)}", *lines, f".ends {module.name}", ""]
    summary = {"masters": masters, "models": models, "wells": len(used_wells), "ports": ports,
               "ports_without_devices": [port for port in ports if port not in device_nets]}
    return "\n".join(text), summary


# Deck outputs

MATCHED = (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)
# A log entry of the report: severity and message, the message quoted or a bare word
LOG_ENTRY = re.compile(r"\s*M\(([EWI]) B\((?:'((?:[^'\\]|\\.)*)'|([\w.$]+))\)\)$")


def log_entry(line):
    """(severity, message) of one log entry line of the report; ValueError if it is not one."""
    match = LOG_ENTRY.match(line.rstrip("\n"))
    if not match:
        raise ValueError(f"log entry not read: {line.strip()[:80]!r}")
    severity, quoted, word = match.groups()
    return severity, word if quoted is None else re.sub(r"\\(.)", r"\1", quoted)


def count_pairs(xref, pairs_of, kind_of):
    """Counter per kind of matched, mismatched, layout-only and schematic-only pairs."""
    counts = {}
    for circuits in xref.each_circuit_pair():
        for pair in pairs_of(circuits):
            layout, schematic = pair.first(), pair.second()
            kind = kind_of(layout if layout is not None else schematic)
            tally = counts.setdefault(kind, Counter())
            if layout is None:
                tally["schematic only"] += 1
            elif schematic is None:
                tally["layout only"] += 1
            elif pair.status() in MATCHED:
                tally["matched"] += 1
                if pair.status() == MATCHED[1]:
                    tally["ambiguous"] += 1
            else:
                tally["mismatched"] += 1
    return counts


def read_report(lvsdb):
    """Device, net and pin pairs of the LVS report, and its error messages."""
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(lvsdb)
    except RuntimeError as error:
        raise CheckError(f"cannot read the LVS report {lvsdb}: {error}")
    xref = lvs.xref()
    if xref is None or not list(xref.each_circuit_pair()):
        raise CheckError(f"the LVS report {lvsdb} has no cross-reference")
    devices = count_pairs(xref, xref.each_device_pair, lambda device: device.device_class().name.lower())
    nets = count_pairs(xref, xref.each_net_pair, lambda net: "nets")
    pins = count_pairs(xref, xref.each_pin_pair, lambda pin: "pins")

    compared = set()
    for circuits in xref.each_circuit_pair():
        for pair in xref.each_pin_pair(circuits):
            if pair.first() is not None and pair.second() is not None and pair.status() in MATCHED:
                compared.add(pair.second().name().upper())

    # flag_missing_ports writes its findings into the report's log only
    errors = []
    with open(lvsdb, encoding="utf-8", errors="replace") as handle:
        for number, line in enumerate(handle, 1):
            if line.lstrip().startswith("M("):
                try:
                    severity, message = log_entry(line)
                except ValueError as error:
                    raise CheckError(f"{lvsdb}:{number}: {error}")
                if severity == "E":
                    errors.append(message)
    return devices, nets.get("nets", Counter()), pins.get("pins", Counter()), compared, errors


def layout_models(cir):
    """Devices by model in the extracted netlist, subcircuit calls apart."""
    with open(cir, encoding="utf-8") as handle:
        try:
            devices = tap_ties.parse_netlist(handle.read())
        except ValueError as error:
            raise CheckError(f"{cir}: {error}")
    return Counter(model.lower() for element, _name, _nets, model, _params in devices if element != "X")


def pair_line(label, tally):
    return (f"{label} = {tally['matched']} matched, {tally['mismatched']} mismatched, "
            f"{tally['layout only']} layout only, {tally['schematic only']} schematic only")


def parse_args(argv):
    parser = argparse.ArgumentParser(
        prog="lvs_kit.py",
        formatter_class=argparse.RawDescriptionHelpFormatter,
        description="""Run the kit's KLayout LVS deck (run_lvs.py under $PDK_ROOT, with $PYTHON_EXE,
--run_mode=deep) on the routed block's GDS, against a flat SPICE netlist of the
block that this script writes. The netlist takes its connections from the
Verilog, every placed instance (taps and fillers too) from the DEF, and each
instance's devices from its schematic in cells/. Rail pins (VBIAS, VDD, VSS)
join the block's nets of the same name. The PMOS bodies and ntap1 wells of a
row cell go to the NWell net of its row pair, because in the layout only the
taps' ntap1 devices tie each NWell to VDD. NMOS bodies and ptap1 wells go to
VSS, because the deck takes the P+ Activ of bu_esdin_diff's diodes as a wire
from the substrate to VSS. Ports joined by an assign form one net, named as
the deck names a net with several labels (PADP,RXP).""",
        epilog="""prints, from the run folder under build/block_lvs/:
  written MODEL = N    devices of the netlist as written
  device MODEL = ...   device pairs of the report after the deck's simplify,
                       which combines parallel devices (26 taps become 11 ntap1)
  nets = ..., pins = ...
  ports without devices = ...   ports that simplify drops on both sides
  match = yes|no

exit status:
  0  the report and the log both say match, no pair is one-sided or
     mismatched, and every port with a device on its net was compared
  1  the outputs were read and the check failed
  2  the check could not run: a missing, empty or unread input or output
     (file:line named), a missing kit or tool, or a crash of the deck""")
    parser.add_argument("--gds", default=GDS, help="routed block (default build/block/rx_input.gds)")
    parser.add_argument("--def", dest="def_path", metavar="DEF", default=DEF,
                        help="its DEF (default build/block/rx_input.def)")
    parser.add_argument("--verilog", default=VERILOG, help="its netlist (default block/rx_input.v)")
    parser.add_argument("--cells", default=CELLS, help="folder of the cell schematics (default cells/)")
    return parser.parse_args(argv)


def check(args):
    tap_ties.need_file(args.gds, "GDS")
    module = read_verilog(args.verilog)
    placement = read_def(args.def_path)
    text, summary = block_netlist(module, placement, args.cells)

    os.makedirs(RUN_BASE, exist_ok=True)
    run = tempfile.mkdtemp(prefix=f"{module.name}.", dir=RUN_BASE)
    netlist = os.path.join(run, f"{module.name}.spice")
    with open(netlist, "w") as handle:
        handle.write(text)
    print(f"netlist = {os.path.relpath(netlist, ROOT)}")
    print("instances = " + ", ".join(f"{m} {n}" for m, n in sorted(summary["masters"].items())))
    print(f"wells = {summary['wells']}")
    for model, count in sorted(summary["models"].items()):
        print(f"written {model} = {count}")

    # tap_ties runs the deck in a folder of its own under RUN_BASE
    tap_ties.RUN_BASE = run
    deck_run, stem, seconds = tap_ties.run_lvs(args.gds, netlist)
    print(f"run_dir = {os.path.relpath(deck_run, ROOT)}")
    print(f"lvs_s = {seconds:.1f}")
    cir = os.path.join(deck_run, f"{stem}_extracted.cir")
    lvsdb = os.path.join(deck_run, f"{stem}.lvsdb")
    log = os.path.join(deck_run, f"{stem}.log")
    for path, what in ((cir, "extracted netlist"), (lvsdb, "LVS report"), (log, "LVS log")):
        tap_ties.need_file(path, what)
    extracted = layout_models(cir)
    with open(log, encoding="utf-8", errors="replace") as handle:
        try:
            verdict = tap_ties.log_verdict(handle.read())
        except ValueError as error:
            raise CheckError(f"{log}: {error}")
    pairs_match = tap_ties.report_match(lvsdb)
    devices, nets, pins, compared, errors = read_report(lvsdb)
    layout_side = Counter({kind: t["matched"] + t["mismatched"] + t["layout only"] for kind, t in devices.items()})
    if +layout_side != +extracted:
        raise CheckError(f"the extracted netlist and the LVS report disagree on the layout's devices "
                         f"({dict(extracted)} against {dict(layout_side)})")
    return summary, devices, nets, pins, compared, errors, pairs_match, verdict


def problems(summary, devices, nets, pins, compared, errors, pairs_match, verdict):
    """Every reason the block does not match, empty on a full match."""
    found = []
    tallies = [(f"device {kind}", tally) for kind, tally in sorted(devices.items())]
    for label, tally in tallies + [("nets", nets), ("pins", pins)]:
        off = sum(tally[key] for key in ("mismatched", "layout only", "schematic only"))
        if off:
            found.append(f"{label}: {off} not matched")
    idle = summary["ports_without_devices"]
    uncompared = [port for port in summary["ports"] if port not in idle and port.upper() not in compared]
    if uncompared:
        found.append(f"ports not compared: {' '.join(uncompared)}")
    if not pairs_match:
        found.append("the report holds a circuit pair that does not match")
    if not verdict:
        found.append("the deck's log says the netlists don't match")
    return found + [f"report: {message}" for message in errors]


def main(argv):
    args = parse_args(argv[1:])
    try:
        results = check(args)
    except CheckError as error:
        sys.stderr.write(f"block_lvs: cannot check: {error}\n")
        return 2

    summary, devices, nets, pins = results[:4]
    for kind in sorted(devices):
        print(pair_line(f"device {kind}", devices[kind]))
    print(pair_line("nets", nets) + f" ({nets['ambiguous']} of them from ambiguous groups)")
    print(pair_line("pins", pins))
    idle = summary["ports_without_devices"]
    print(f"ports without devices = {' '.join(idle) if idle else 'none'}")
    found = problems(*results)
    print(f"match = {'no' if found else 'yes'}")
    if found:
        sys.stderr.write("block_lvs: FAIL: " + "; ".join(found) + "\n")
        return 1
    print("block_lvs: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
