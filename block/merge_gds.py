"""The block's GDS: its DEF, with every cell's own GDS in place of its LEF abstract."""
import argparse
import os
import sys

import klayout.db as db


def merge(def_path, lefs, cell_gds, layer_map):
    """A layout of the DEF whose cells hold the drawn GDS. Raises ValueError on a clash or a missing cell."""
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = layer_map
    config.lef_files = [os.path.abspath(path) for path in lefs]
    config.read_lef_with_def = False
    # Never draw a LEF abstract: each macro becomes an empty cell that the
    # cell's GDS fills below.
    config.macro_resolution_mode = 2
    layout = db.Layout()
    layout.read(def_path, options)
    tops = [cell for cell in layout.top_cells()]
    if len(tops) != 1:
        raise ValueError(f"{def_path}: {len(tops)} top cells")
    top = tops[0]

    for path in cell_gds:
        drawn = db.Layout()
        drawn.read(path)
        for cell in drawn.each_cell():
            here = layout.cell(cell.name)
            if here is not None and (not here.bbox().empty() or here.child_cells()):
                raise ValueError(f"{path}: cell {cell.name} is already in the block with other content")
        layout.read(path)

    used = {layout.cell(index).name for index in top.called_cells()}
    empty = sorted(name for name in used if layout.cell(name).bbox().empty())
    if empty:
        raise ValueError(f"no GDS for {', '.join(empty)}")
    return layout, top


def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes the block's GDS from its DEF and the cells' GDS files.")
    parser.add_argument("def_path", metavar="DEF")
    parser.add_argument("out", metavar="OUT.gds")
    parser.add_argument("--lef", nargs="+", required=True, help="technology LEF first, then the cells' LEF")
    parser.add_argument("--gds", nargs="+", required=True, help="one GDS per cell of the block")
    parser.add_argument("--map", required=True, help="the kit's LEF/DEF layer map")
    args = parser.parse_args(argv)
    for path in [args.def_path, args.map, *args.lef, *args.gds]:
        if not os.path.isfile(path):
            print(f"merge_gds: no file {path}", file=sys.stderr)
            return 1
    try:
        layout, top = merge(args.def_path, args.lef, args.gds, args.map)
    except (ValueError, RuntimeError) as error:
        print(f"merge_gds: {error}", file=sys.stderr)
        return 1
    top.write(args.out)
    print(f"merge_gds: wrote {args.out} ({top.name}, {len(list(top.each_child_cell()))} cells)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
