"""The kit's KLayout LVS deck on the routed block, against a flat netlist from its database."""
import argparse
import json
import os
import re
import subprocess
import sys
import tempfile
import time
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
ODB = os.path.join(ROOT, "build", "block", "rx_input.odb")
CELLS = os.path.join(ROOT, "cells")
ODB_STEP = os.path.join(ROOT, "block", "lvs_odb.py")

PMOS = {"sg13_lv_pmos", "sg13_hv_pmos"}
NMOS = {"sg13_lv_nmos", "sg13_hv_nmos"}

# The P+ Activ of bu_esdin_diff's kit diodes lies in the substrate on VSS,
# and the deck takes it as a plain tap, which is a wire, so the block's
# substrate is the VSS net. A block without those diodes would need a
# substrate net of its own, tied to VSS by the ptap1 devices alone.
SUBSTRATE = "VSS"

# Orientations as odb names them (DEF N, FN, FS, S)
VDD_ON_TOP = {"R0": True, "MY": True, "MX": False, "R180": False}
UNCONNECTED = re.compile(r"_unconnected_\d+")

Row = namedtuple("Row", "name x y orient width")
Placed = namedtuple("Placed", "name master x y orient placed")
Master = namedtuple("Master", "name kind pins")
Facts = namedtuple("Facts", "design dbu ports nets rows masters instances")
Call = namedtuple("Call", "name nets master line")
Cdl = namedtuple("Cdl", "path design ports calls")
Cell = namedtuple("Cell", "name pins devices")
Device = namedtuple("Device", "letter name nodes model params")


def read_text(path, what):
    tap_ties.need_file(path, what)
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"cannot read the {what} {path}: {error}")


# Database step

def odb_failure(returncode, output):
    """What the openroad run said when it failed, in one line: its error lines and ours, else a Python error."""
    reason = f"openroad ended on signal {-returncode}" if returncode < 0 else f"openroad exited {returncode}"
    lines = [line.strip() for line in output.splitlines()]
    said = [line for line in lines if line.startswith(("[ERROR", "lvs_odb: "))]
    said = said or [line for line in lines if "Error: " in line][-1:]
    return f"{reason}: {'; '.join(said)}" if said else reason


def odb_step(odb, cells, run):
    """write_cdl and the placement facts of the database, by block/lvs_odb.py under openroad."""
    stem = os.path.basename(odb).split(".")[0]
    cdl = os.path.join(run, f"{stem}.cdl")
    facts = os.path.join(run, f"{stem}.json")
    log = os.path.join(run, "lvs_odb.log")
    command = ["openroad", "-python", "-exit", ODB_STEP, os.path.abspath(odb), os.path.abspath(cells), cdl, facts]
    start = time.monotonic()
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except OSError as error:
        raise CheckError(f"cannot start openroad for the database step: {error}")
    output = done.stdout + done.stderr
    with open(log, "w") as handle:
        handle.write(output)
    if done.returncode != 0:
        raise CheckError(f"the database step on {odb} failed: {odb_failure(done.returncode, output)} "
                         f"(see {os.path.relpath(log, ROOT)})")
    return cdl, facts, time.monotonic() - start


def read_cdl(path):
    """The block subcircuit that write_cdl wrote: design, ports and one call per instance."""
    statements = []
    for number, raw in enumerate(read_text(path, "CDL netlist").splitlines(), 1):
        text = raw.strip()
        if text.startswith("+"):
            if not statements:
                raise CheckError(f"{path}:{number}: continuation line with no statement above it")
            statements[-1][1].extend(text[1:].split())
        elif text and not text.startswith("*"):
            statements.append((number, text.split()))
    if not statements or statements[0][1][0].upper() != ".SUBCKT" or len(statements[0][1]) < 2:
        raise CheckError(f"{path}: the first statement is not .SUBCKT NAME PORTS")
    design, ports = statements[0][1][1], statements[0][1][2:]
    number, last = statements[-1]
    if len(statements) < 2 or last[0].upper() != ".ENDS" or last[1:] not in ([], [design]):
        raise CheckError(f"{path}:{number}: expected .ENDS {design} last, found {' '.join(last)[:60]!r}")

    calls = []
    seen = set()
    for number, tokens in statements[1:-1]:
        if tokens[0][0].upper() != "X" or len(tokens[0]) < 2 or len(tokens) < 2:
            raise CheckError(f"{path}:{number}: not an instance line XNAME NETS MASTER: {' '.join(tokens)[:60]!r}")
        name = tokens[0][1:]
        if name in seen:
            raise CheckError(f"{path}:{number}: instance {name} is written twice")
        seen.add(name)
        calls.append(Call(name, tokens[1:-1], tokens[-1], number))
    return Cdl(path, design, ports, calls)


def read_facts(path):
    """The placement facts that block/lvs_odb.py wrote, checked for type and for agreement between ports and nets."""
    try:
        data = json.loads(read_text(path, "placement facts"))
    except json.JSONDecodeError as error:
        raise CheckError(f"{path}: not JSON ({error})")

    def need(record, key, kind, where):
        if not isinstance(record, dict) or key not in record:
            raise CheckError(f"{path}: {where} has no {key}")
        value = record[key]
        # JSON's true and false are ints to isinstance
        if not isinstance(value, kind) or (kind is int and isinstance(value, bool)):
            raise CheckError(f"{path}: {where}: {key} is {value!r}")
        return value

    def names(record, key, kinds):
        table = need(data, key, dict, "the top level")
        for name in table:
            if not isinstance(table[name], kinds):
                raise CheckError(f"{path}: {key}: {name} is {table[name]!r}")
        return table

    design = need(data, "design", str, "the top level")
    dbu = need(data, "dbu", int, "the top level")
    if dbu <= 0:
        raise CheckError(f"{path}: dbu is {dbu}")
    ports = names(data, "ports", (str, type(None)))
    nets = names(data, "nets", (str, type(None)))
    for port, net in ports.items():
        if net is not None and net not in nets:
            raise CheckError(f"{path}: port {port} is on net {net}, which is not among the nets")
    for net, first in nets.items():
        if first is not None and ports.get(first) != net:
            raise CheckError(f"{path}: net {net} names port {first} first, which is not on it")

    rows = []
    for index, row in enumerate(need(data, "rows", list, "the top level")):
        where = f"rows[{index}]"
        rows.append(Row(need(row, "name", str, where), need(row, "x", int, where), need(row, "y", int, where),
                        need(row, "orient", str, where), need(row, "width", int, where)))
    masters = {}
    for name, master in names(data, "masters", dict).items():
        pins = need(master, "pins", list, f"master {name}")
        masters[name] = Master(name, need(master, "class", str, f"master {name}"), [str(pin) for pin in pins])
    instances = {}
    for name, inst in names(data, "instances", dict).items():
        where = f"instance {name}"
        master = need(inst, "master", str, where)
        if master not in masters:
            raise CheckError(f"{path}: {where}: master {master} is not among the masters")
        instances[name] = Placed(name, master, need(inst, "x", int, where), need(inst, "y", int, where),
                                 need(inst, "orient", str, where), need(inst, "placed", bool, where))
    return Facts(design, dbu, ports, nets, rows, masters, instances)


# Rows and wells

def wells(rows, dbu):
    """Well net of each row: rows whose NWell bands touch or overlap share one, named after the least row name."""
    height = round(template.HEIGHT * dbu)
    low, high = (round(value * dbu) for value in template.NWELL_Y)
    bands = []
    for row in rows:
        if row.orient not in VDD_ON_TOP:
            raise CheckError(f"row {row.name}: orientation {row.orient} is not read (R0, MY, MX, R180 are)")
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


def row_of(inst, rows):
    """The row an instance stands in, or None."""
    found = [row for row in rows if inst.y == row.y and row.x <= inst.x < row.x + row.width]
    if len(found) > 1:
        raise CheckError(f"instance {inst.name} stands in rows {found[0].name} and {found[1].name}")
    if not found:
        return None
    row = found[0]
    if inst.orient not in VDD_ON_TOP or VDD_ON_TOP[inst.orient] != VDD_ON_TOP[row.orient]:
        raise CheckError(f"instance {inst.name} is placed {inst.orient} in row {row.name} "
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
    if model == "dantenna":
        return [(0, "substrate")]
    if model == "dpantenna":
        return [(1, "nwell")]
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

def net_names(ports, nets):
    """Name of each database net in the flat netlist; a net with ports is named as the deck names a net with
    several labels (PADP,RXP)."""
    carried = {}
    for port, net in ports.items():
        if net is not None:
            carried.setdefault(net, []).append(port)
    return {net: ",".join(sorted(carried[net])) if net in carried else net for net in nets}


def flatten(cdl, facts, cells_dir):
    """SPICE text of the block, flat, and a summary: instances by master, devices by model, wells, ports."""
    if cdl.design != facts.design:
        raise CheckError(f"{cdl.path} holds design {cdl.design}, the database {facts.design}")
    if sorted(cdl.ports) != sorted(facts.ports):
        raise CheckError(f"{cdl.path}: the ports {' '.join(sorted(cdl.ports))} are not the database's "
                         f"({' '.join(sorted(facts.ports))})")

    # write_cdl's net names back to database nets
    written = {}
    for net, first in facts.nets.items():
        token = first or net
        if token in written:
            raise CheckError(f"write_cdl writes nets {written[token]} and {net} both as {token}")
        written[token] = net
    names = net_names(facts.ports, facts.nets)
    dangling = [port for port, net in facts.ports.items() if net is None]
    taken = Counter(list(names.values()) + dangling)
    clash = sorted(name for name, count in taken.items() if count > 1)
    if clash:
        raise CheckError(f"two nets of the database would both be named {clash[0]}")

    calls = {call.name: call for call in cdl.calls}
    for name in sorted(set(facts.instances) | set(calls)):
        if name not in calls:
            raise CheckError(f"{cdl.path}: instance {name} of the database is not written")
        if name not in facts.instances:
            raise CheckError(f"{cdl.path}:{calls[name].line}: instance {name} is not in the database")

    row_wells = wells(facts.rows, facts.dbu)
    cells = {}
    lines = []
    masters = Counter()
    models = Counter()
    used_wells = set()
    device_nets = set()
    unconnected = set()
    own_wells = []
    for name in sorted(facts.instances):
        inst, call = facts.instances[name], calls[name]
        master = facts.masters[inst.master]
        if call.master != inst.master:
            raise CheckError(f"{cdl.path}:{call.line}: instance {name} is {call.master}, "
                             f"{inst.master} in the database")
        if not inst.placed:
            raise CheckError(f"instance {name} ({inst.master}) is not placed")
        path = os.path.join(cells_dir, f"{inst.master}.spice")
        if inst.master not in cells:
            cells[inst.master] = read_cell(path, inst.master)
            if sorted(cells[inst.master].pins) != sorted(master.pins):
                raise CheckError(f"{path}: the pins {' '.join(cells[inst.master].pins)} are not those of "
                                 f"{inst.master}'s LEF ({' '.join(master.pins)})")
        cell = cells[inst.master]
        if len(call.nets) != len(cell.pins):
            raise CheckError(f"{cdl.path}:{call.line}: instance {name} has {len(call.nets)} nets, "
                             f"{inst.master} {len(cell.pins)} pins")

        nets = {}
        for pin, token in zip(cell.pins, call.nets):
            if token in written:
                nets[pin] = names[written[token]]
            elif UNCONNECTED.fullmatch(token) and token not in unconnected:
                unconnected.add(token)
                nets[pin] = token
            else:
                raise CheckError(f"{cdl.path}:{call.line}: net {token} on pin {pin} of {name} is "
                                 f"{'written twice' if token in unconnected else 'not in the database'}")

        # A macro ties its own wells, so the body nodes of its schematic stand.
        # A cell off the rows keeps them too, and the deck judges the wells
        # that the layout has there.
        row = None if master.kind.startswith("BLOCK") else row_of(inst, facts.rows)
        well = row_wells[row.name] if row else None
        if row:
            check_bodies(cell, path)
        else:
            own_wells.append(name)

        masters[inst.master] += 1
        lines.append(f"* {name} {inst.master}" + (f" in {row.name}" if row else ""))
        for device in cell.devices:
            nodes = [nets.get(node, f"{name}/{node}") for node in device.nodes]
            for index, kind in body_terminals(device) if row else []:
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

    ports = list(dict.fromkeys(names[net] if net else port for port, net in facts.ports.items()))
    text = [f"* {facts.design}: the routed block, flat, written by block/lvs_kit.py",
            f".subckt {facts.design} {' '.join(ports)}", *lines, f".ends {facts.design}", ""]
    summary = {"masters": masters, "models": models, "wells": len(used_wells), "ports": ports,
               "ports_without_devices": [port for port in ports if port not in device_nets],
               "own_wells": own_wells, "unconnected": len(unconnected)}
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
block that this script writes. First, block/lvs_odb.py runs under
`openroad -python` on the block's database: OpenROAD's write_cdl gives every
instance with its nets (fillers and taps too), and a JSON file gives the
ports of each net, the rows and every instance's place and orientation. Each
instance's devices then come from its schematic in cells/.

A net with several ports is named as the deck names a net with several
labels (PADP,RXP). The PMOS bodies and ntap1 wells of a row cell go to the
NWell net of its row pair, because in the layout only the taps' ntap1 devices
tie each NWell to VDD. NMOS bodies and ptap1 wells go to VSS, because the deck
takes the P+ Activ of bu_esdin_diff's diodes as a wire from the substrate to
VSS. A macro (LEF class BLOCK), or a cell that stands in no row, keeps the
body nodes of its own schematic. Diodes and the clamp go out as the D lines
of their schematics, so bu_clamp's nmoscl_2 keeps its nodes VDD VSS, which
the deck reads as C A. Pins that write_cdl leaves unconnected keep
its _unconnected_N nets.""",
        epilog="""prints, from the run folder under build/block_lvs/:
  written MODEL = N    devices of the netlist as written
  device MODEL = ...   device pairs of the report after the deck's simplify,
                       which combines parallel devices (50 taps become 17 ntap1)
  nets = ..., pins = ...
  ports without devices = ...   ports that simplify drops on both sides
  match = yes|no

exit status:
  0  the report and the log both say match, no pair is one-sided or
     mismatched, and every port with a device on its net was compared
  1  the outputs were read and the check failed
  2  the check could not run: a missing, empty or unread input or output
     (file:line named), a missing kit or tool, or a crash of openroad or of
     the deck""")
    parser.add_argument("--gds", default=GDS, help="routed block (default build/block/rx_input.gds)")
    parser.add_argument("--odb", default=ODB, help="its database (default build/block/rx_input.odb)")
    parser.add_argument("--cells", default=CELLS, help="folder of the cell schematics (default cells/)")
    return parser.parse_args(argv)


def check(args):
    tap_ties.need_file(args.gds, "GDS")
    tap_ties.need_file(args.odb, "database")
    if not os.path.isdir(args.cells):
        raise CheckError(f"cell schematic folder {args.cells} does not exist")

    os.makedirs(RUN_BASE, exist_ok=True)
    stem = os.path.basename(args.odb).split(".")[0]
    run = tempfile.mkdtemp(prefix=f"{stem}.", dir=RUN_BASE)
    cdl_path, facts_path, odb_seconds = odb_step(args.odb, args.cells, run)
    cdl = read_cdl(cdl_path)
    facts = read_facts(facts_path)
    text, summary = flatten(cdl, facts, args.cells)
    netlist = os.path.join(run, f"{facts.design}.spice")
    with open(netlist, "w") as handle:
        handle.write(text)
    print(f"cdl = {os.path.relpath(cdl_path, ROOT)}")
    print(f"facts = {os.path.relpath(facts_path, ROOT)}")
    print(f"odb_s = {odb_seconds:.1f}")
    print(f"netlist = {os.path.relpath(netlist, ROOT)}")
    print("instances = " + ", ".join(f"{m} {n}" for m, n in sorted(summary["masters"].items())))
    print(f"own wells = {' '.join(summary['own_wells']) or 'none'}")
    print(f"unconnected pins = {summary['unconnected']}")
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
