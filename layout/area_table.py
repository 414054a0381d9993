"""Table of our cells' areas beside those of their kit counterparts."""
import argparse
import math
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import template as T  # noqa: E402

# Blocks and the kit IO cell that does the same job for one pad
BLOCK_COUNTERPART = {"bu_esdin_diff": "sg13g2_IOPadIn"}


def kit_sizes(lef_path):
    """{macro: (width, height)} from the SIZE lines of a LEF."""
    text = open(lef_path).read()
    sizes = {}
    for m in re.finditer(r"^\s*MACRO\s+(\S+)(.*?)^\s*END\s+\1\b", text, re.S | re.M):
        s = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", m.group(2))
        if s:
            sizes[m.group(1)] = (float(s.group(1)), float(s.group(2)))
    if not sizes:
        raise ValueError(f"{lef_path}: no MACRO with a SIZE")
    return sizes


def macro_area_um2(path, cell):
    """Area of one MACRO from its single SIZE line; OSError or ValueError if it can't be read."""
    with open(path) as f:
        text = f.read()
    macro = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", text, re.M | re.S)
    if not macro:
        raise ValueError(f"{path}: no MACRO {cell}")
    sizes = re.findall(r"^\s*SIZE\s+(.*?)\s*;", macro.group(1), re.M)
    if not sizes:
        raise ValueError(f"{path}: MACRO {cell} has no SIZE")
    if len(sizes) > 1:
        raise ValueError(f"{path}: MACRO {cell} has {len(sizes)} SIZE lines")
    size = re.fullmatch(r"(\S+)\s+BY\s+(\S+)", sizes[0])
    try:
        width, height = float(size.group(1)), float(size.group(2))
    except (AttributeError, ValueError):
        raise ValueError(f"{path}: MACRO {cell}: unreadable SIZE {sizes[0]}") from None
    if not (width > 0 and height > 0 and math.isfinite(width * height)):
        raise ValueError(f"{path}: MACRO {cell}: SIZE {width} BY {height}")
    return width * height


def rows(sizes):
    out = []
    for cell in T.ROW_CELLS:
        area = round(T.width(cell) * T.HEIGHT, 4)
        kit = T.KIT_COUNTERPART[cell]
        if kit is None:
            out.append((cell, T.SITES[cell], area, "-", None))
            continue
        if kit not in sizes:
            raise KeyError(f"kit counterpart {kit} of {cell} is not in the kit LEF")
        w, h = sizes[kit]
        out.append((cell, T.SITES[cell], area, kit, round(w * h, 4)))
    return out


def block_rows(io_sizes, lef_dir):
    out = []
    for cell, kit in BLOCK_COUNTERPART.items():
        w, h = kit_sizes(os.path.join(lef_dir, f"{cell}.lef"))[cell]
        if kit not in io_sizes:
            raise KeyError(f"kit counterpart {kit} of {cell} is not in the kit IO LEF")
        kw, kh = io_sizes[kit]
        out.append((cell, round(w * h, 4), kit, round(kw * kh, 4)))
    return out


def parse_args(argv):
    kit = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.ref")
    default = os.path.join(kit, "sg13g2_stdcell", "lef", "sg13g2_stdcell.lef")
    parser = argparse.ArgumentParser(
        prog="area_table.py",
        description="Print a Markdown table of every row cell's sites and area beside the "
                    "area of its kit counterpart, taken from the SIZE of that macro in the "
                    "kit's standard-cell LEF. A counterpart missing from the LEF, or a LEF "
                    "that cannot be read, ends the table with an error (exit 1).")
    parser.add_argument("lef", metavar="KIT_STDCELL_LEF", nargs="?", default=default,
                        help="the kit's sg13g2_stdcell.lef (default: under $PDK_ROOT)")
    parser.add_argument("--io-lef", default=os.path.join(kit, "sg13g2_io", "lef", "sg13g2_io.lef"),
                        help="the kit's sg13g2_io.lef (default: under $PDK_ROOT)")
    parser.add_argument("--lef-dir", default=os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "lef"),
                        help="folder of our LEF views, for the blocks (default: the project's lef/)")
    return parser.parse_args(argv)


def main(argv):
    args = parse_args(argv[1:])
    try:
        table = rows(kit_sizes(args.lef))
        blocks = block_rows(kit_sizes(args.io_lef), args.lef_dir)
    except (OSError, ValueError, KeyError) as e:
        sys.stderr.write(f"area_table: {e}\n")
        return 1
    print(f"| cell | sites | area_um2 | kit cell | kit_area_um2 | ratio |")
    print("|---|---|---|---|---|---|")
    for cell, sites, area, kit, karea in table:
        ratio = f"{area / karea:.2f}" if karea else "-"
        print(f"| {cell} | {sites} | {area:.3f} | {kit} | {karea if karea else '-'} | {ratio} |")
    print()
    print("| block | area_um2 | kit cell | kit_area_um2 | ratio |")
    print("|---|---|---|---|---|")
    for cell, area, kit, karea in blocks:
        print(f"| {cell} | {area:.3f} | {kit} | {karea} | {area / karea:.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
