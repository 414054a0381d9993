"""openroad -python script: a copy of the routed database with one test edit, and its DEF."""
import sys

import odb
from openroad import Design, Tech


def swap_receivers(design, block):
    """Ports RXP and RXN change nets, so the netlist carries the receiver's inputs crossed."""
    rxp, rxn = block.findBTerm("RXP"), block.findBTerm("RXN")
    net_p, net_n = rxp.getNet(), rxn.getNet()
    rxp.disconnect()
    rxn.disconnect()
    rxp.connect(net_n)
    rxn.connect(net_p)


def antenna(design, block, lef, master_name):
    """The bu_fill4 of the least name gives its place to one instance u_antenna of MASTER from LEF."""
    design.evalTclString(f"read_lef {{{lef}}}")
    master = design.getDb().findMaster(master_name)
    if master is None:
        raise RuntimeError(f"{lef} holds no master {master_name}")
    filler = min((inst for inst in block.getInsts() if inst.getMaster().getName() == "bu_fill4"),
                 key=lambda inst: inst.getName())
    x, y = filler.getLocation()
    orient = filler.getOrient()
    print(f"edit_odb: {filler.getName()} at {x} {y} {orient} becomes u_antenna ({master_name})")
    odb.dbInst_destroy(filler)
    inst = odb.dbInst_create(block, master, "u_antenna")
    inst.setOrient(orient)
    inst.setLocation(x, y)
    inst.setPlacementStatus("PLACED")
    design.evalTclString("global_connect")


# IN.odb OUT.odb OUT.def EDIT [ARGS]
source, target, def_path, edit, *args = sys.argv[1:]
tech = Tech()
design = Design(tech)
design.readDb(source)
block = design.getBlock()
{"swap_receivers": swap_receivers, "antenna": antenna}[edit](design, block, *args)
design.writeDb(target)
design.evalTclString(f"write_def {{{def_path}}}")
