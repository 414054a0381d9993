"""Small databases, written to OUT (openroad -python): KIND no_chip, no_die, no_units or die (1, 2 to 64.36, 56.6 um)."""
import os
import sys

import odb

kind, out = sys.argv[1:3]
db = odb.dbDatabase.create()
if kind in ("no_die", "no_units", "die"):
    if kind == "no_units":
        tech = odb.dbTech.create(db, "case")
    else:
        # the units of the kit's tech LEF
        odb.read_lef(db, os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lef",
                                      "sg13g2_tech.lef"))
        tech = db.getTech()
    block = odb.dbBlock.create(odb.dbChip.create(db, tech), kind)
    if kind in ("no_units", "die"):
        block.setDieArea(odb.Rect(1000, 2000, 64360, 56600))
elif kind != "no_chip":
    sys.exit(f"odb_case: unknown kind {kind}")
odb.write_db(db, out)
