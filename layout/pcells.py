"""Kit ESD devices from the SG13_dev PCell library, one flat GDS per device."""
import os
import sys

import klayout.db as db

LIBRARY = "SG13_dev"
MODELS = ("diodevdd_2kv", "diodevss_2kv", "diodevdd_4kv", "diodevss_4kv", "nmoscl_2", "nmoscl_4")


def device(model):
    """A layout whose one top cell, named after the model, holds the flattened PCell."""
    if model not in MODELS:
        raise ValueError(f"no ESD model {model!r} in {LIBRARY}'s esd PCell")
    if db.Library.library_by_name(LIBRARY) is None:
        raise RuntimeError(f"PCell library {LIBRARY} is not loaded: is KLAYOUT_PATH the kit's klayout folder?")

    layout = db.Layout()
    layout.dbu = 0.001
    variant = layout.create_cell("esd", LIBRARY, {"model": model})
    if variant is None or variant.bbox().empty():
        raise RuntimeError(f"{LIBRARY} esd drew nothing for {model}")

    top = layout.create_cell(model)
    top.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
    top.flatten(True)
    for cell in list(layout.each_cell()):
        if cell.cell_index() != top.cell_index():
            layout.delete_cell(cell.cell_index())
    return layout


def main(out, models):
    os.makedirs(out, exist_ok=True)
    for model in models.split():
        path = os.path.join(out, f"{model}.gds")
        tmp = path + ".tmp.gds"
        device(model).write(tmp)
        os.replace(tmp, path)
        print(f"pcells.py: {path}")


# KLayout sets out and models from -rd; an exception ends it with exit status 1
main(out, models)  # noqa: F821
