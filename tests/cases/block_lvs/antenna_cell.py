"""KLayout script: a test cell, bu_fill4 with one kit dantenna PCell in its lower (substrate) half."""
import klayout.db as db

LIBRARY = "SG13_dev"
if db.Library.library_by_name(LIBRARY) is None:
    raise RuntimeError(f"PCell library {LIBRARY} is not loaded: is KLAYOUT_PATH the kit's klayout folder?")

# -rd fill=GDS cell=NAME x=UM y=UM out=GDS
layout = db.Layout()
layout.read(fill)  # noqa: F821
top = layout.top_cell()
top.flatten(True)
top.name = cell  # noqa: F821

diode = layout.create_cell("dantenna", LIBRARY, {})
if diode is None or diode.bbox().empty():
    raise RuntimeError(f"{LIBRARY} dantenna drew nothing")
top.insert(db.DCellInstArray(diode.cell_index(), db.DTrans(float(x), float(y))))  # noqa: F821
top.flatten(True)
for other in list(layout.each_cell()):
    if other.cell_index() != top.cell_index():
        layout.delete_cell(other.cell_index())
layout.write(out)  # noqa: F821
print(f"antenna_cell.py: {out} ({cell}, {top.bbox()})")  # noqa: F821
