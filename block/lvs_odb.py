"""The database half of block/lvs_kit.py: write_cdl of a routed block and the placement facts beside it."""
import argparse
import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import odb_shapes  # noqa: E402


def fail(message):
    sys.stderr.write(f"lvs_odb: {message}\n")
    sys.exit(2)


def tcl_word(text):
    if any(character in text for character in "{}\\"):
        fail(f"path {text!r} holds a brace or a backslash")
    return "{" + text + "}"


def facts(block):
    """Ports, nets, rows, masters and instances of the block, in database units."""
    ports = {}
    for term in block.getBTerms():
        net = term.getNet()
        ports[term.getName()] = net.getName() if net else None

    # write_cdl names a net after its first port, or after itself if it has none
    nets = {}
    for net in block.getNets():
        first = net.get1stBTerm()
        nets[net.getName()] = first.getName() if first else None

    rows = []
    for row in block.getRows():
        x, y = row.getOrigin()
        rows.append({"name": row.getName(), "x": x, "y": y, "orient": row.getOrient(),
                     "width": row.getSiteCount() * row.getSpacing()})

    masters = {}
    instances = {}
    for inst in block.getInsts():
        master = inst.getMaster()
        masters[master.getName()] = {"class": master.getType(),
                                     "pins": [term.getName() for term in master.getMTerms()]}
        x, y = inst.getLocation()
        instances[inst.getName()] = {"master": master.getName(), "x": x, "y": y, "orient": inst.getOrient(),
                                     "placed": bool(inst.isPlaced())}

    return {"design": block.getName(), "dbu": block.getDbUnitsPerMicron(), "ports": ports, "nets": nets,
            "rows": rows, "masters": masters, "instances": instances}


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="openroad -python -exit block/lvs_odb.py",
        description="Writes the CDL netlist of a block database with OpenROAD's write_cdl (fillers included, "
                    "the schematic in CELLS of every master used) and a JSON file beside it: each port's "
                    "net, each net's first port (the name write_cdl gives a net with ports), the rows, "
                    "each master's LEF class and pins, and each instance's master, location, orientation "
                    "and whether it is placed. block/lvs_kit.py runs it. Exits 2 when it cannot.")
    parser.add_argument("odb", help="the block's .odb")
    parser.add_argument("cells", help="folder of the cell schematics, one MASTER.spice per master")
    parser.add_argument("cdl", help="the CDL netlist to write")
    parser.add_argument("json", help="the facts to write")
    args = parser.parse_args(argv)
    odb_path, cells, cdl, json_path = args.odb, args.cells, args.cdl, args.json
    try:
        design = odb_shapes.open_design(odb_path)
        block = odb_shapes.block_of(design, odb_path)
    except ValueError as error:
        fail(f"database {error}")
    found = facts(block)

    # Only the used masters' schematics go to write_cdl, which keeps the first
    # of two subcircuits of one name with no more than a warning.
    schematics = []
    for master in sorted(found["masters"]):
        path = os.path.join(cells, f"{master}.spice")
        if not os.path.isfile(path):
            fail(f"cell schematic {path} does not exist (master {master})")
        schematics.append(path)

    # evalTclString does not raise on a Tcl error, so the command runs under catch
    command = (f"write_cdl -include_fillers -masters [list {' '.join(map(tcl_word, schematics))}] "
               f"{tcl_word(cdl)}")
    status, _, message = design.evalTclString(f"list [catch {{{command}}} message] $message").partition(" ")
    if status != "0":
        fail(f"write_cdl failed: {message}")

    with open(json_path, "w") as handle:
        json.dump(found, handle, indent=1, sort_keys=True)
        handle.write("\n")
    print(f"lvs_odb: {len(found['instances'])} instances, {len(found['ports'])} ports, {len(found['rows'])} rows")


if __name__ == "__main__":
    main()
