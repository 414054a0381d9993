"""Print the row cells' sites and areas beside their kit counterparts' areas.

    python3 layout/area_table.py [KIT_STDCELL_LEF]

The kit counterpart's area is its SIZE in the kit's sg13g2_stdcell.lef
(default: under $PDK_ROOT). A counterpart missing from that LEF, or a LEF
that can't be read, ends the table with an error (exit 1).
"""
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import template as T  # noqa: E402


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


def main(argv):
    lef = argv[1] if len(argv) > 1 else os.path.join(
        os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lef",
        "sg13g2_stdcell.lef")
    try:
        table = rows(kit_sizes(lef))
    except (OSError, ValueError, KeyError) as e:
        sys.stderr.write(f"area_table: {e}\n")
        return 1
    print(f"| cell | sites | area_um2 | kit cell | kit_area_um2 | ratio |")
    print("|---|---|---|---|---|---|")
    for cell, sites, area, kit, karea in table:
        ratio = f"{area / karea:.2f}" if karea else "-"
        print(f"| {cell} | {sites} | {area:.3f} | {kit} | {karea if karea else '-'} | {ratio} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
