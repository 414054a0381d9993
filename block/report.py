"""Writes reports/block.md and its picture from the block flow's outputs in build/block."""
import argparse
import glob
import json
import os
import re
import sys

FLOW = "`make block` (block/flow.tcl, log build/block/flow.log)"
STA = "`make block` (block/sta.tcl on build/block/rx_input.odb)"


class Missing(ValueError):
    pass


def need(match, what):
    if not match:
        raise Missing(f"no {what}")
    return match


def read_flow_log(text):
    """Figures of one flow log. Raises Missing for a section it lacks."""
    log = {}
    rows = need(re.search(r"^rows: (\d+) sites in (\d+) segments, (\d+) used without fillers \(([\d.]+) %\)", text, re.M),
                "rows line")
    log["row_sites"], log["segments"], log["used_sites"] = int(rows[1]), int(rows[2]), int(rows[3])
    log["utilisation"] = float(rows[4])
    log["cells"] = {name: int(count) for name, count in re.findall(r"^cells: (\S+) (\d+)$", text, re.M)}
    if not log["cells"]:
        raise Missing("cells lines")

    table = need(re.search(r"Final congestion report:\n.*?\n-+\n(.*?)\n-+\nTotal\s+(\d+)\s+(\d+)\s+([\d.]+)%\s+(\d+) /\s+(\d+) /\s+(\d+)",
                           text, re.S), "global-route congestion table")
    log["layers"] = []
    for line in table[1].splitlines():
        parts = need(re.match(r"(\S+)\s+(\d+)\s+(\d+)\s+([\d.]+)%\s+(\d+) /\s+(\d+) /\s+(\d+)$", line.strip()),
                     f"layer row in '{line.strip()}'")
        log["layers"].append((parts[1], int(parts[2]), int(parts[3]), float(parts[4]), int(parts[7])))
    log["overflow"] = int(table[7])

    iterations = re.findall(r"DRT-0195\] Start \d+\w* .*?iteration", text)
    violations = [int(v) for v in re.findall(r"DRT-0199\]\s+Number of violations = (\d+)", text)]
    if not iterations or len(iterations) != len(violations):
        raise Missing("detailed-route iterations and their violation counts")
    log["drt_violations"] = violations

    grid = need(re.search(r"^VBIAS grid: (\d+) straps \((\d+) midway, (\d+) added\), (\d+) strap pieces, (\d+) stacks, (\d+) landing taps$",
                          text, re.M), "VBIAS grid line")
    log["grid"] = dict(zip(("straps", "midway", "added", "pieces", "stacks", "landing_taps"), map(int, grid.groups())))
    checks = re.findall(r"^VBIAS check: (\d+) instance pins, (\d+) wire shapes \((\d+) stacks\), (\d+) block pin shapes, "
                        r"(\d+) other shapes\nVBIAS check: (\d+) opens, (\d+) shorts$", text, re.M)
    if len(checks) != 2:
        raise Missing(f"two VBIAS check results (before and after detailed routing), found {len(checks)}")
    log["checks"] = [dict(zip(("pins", "wires", "stacks", "block_pins", "others", "opens", "shorts"), map(int, c))) for c in checks]
    log["power_grid"] = re.findall(r"PSM-0040\] All shapes on net (\S+) are connected", text)
    if sorted(log["power_grid"]) != ["VBIAS", "VDD", "VSS"]:
        raise Missing("check_power_grid results for VDD, VSS and VBIAS")
    antenna = need(re.search(r"ANT-0002\] Found (\d+) net violations.*?ANT-0001\] Found (\d+) pin violations", text, re.S),
                   "check_antennas result")
    log["antenna"] = (int(antenna[1]), int(antenna[2]))
    taps = need(re.search(r"^taps: (\d+) added to segments", text, re.M), "segment taps line")
    log["segment_taps"] = int(taps[1])
    endcaps = need(re.search(r"TAP-0004\] Inserted (\d+) endcaps", text), "endcap count")
    log["endcaps"] = int(endcaps[1])
    return log


def read_def(text):
    units = int(need(re.search(r"UNITS DISTANCE MICRONS (\d+)", text), "DEF units")[1])
    die = need(re.search(r"DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)", text), "DEF DIEAREA")
    x1, y1, x2, y2 = (int(v) / units for v in die.groups())
    return {"width": x2 - x1, "height": y2 - y1}


def read_antenna_data(lef_paths):
    """(pins with a gate area, pins with a diffusion area) over the cells' LEF."""
    gate = diff = 0
    for path in lef_paths:
        text = open(path).read()
        gate += len(re.findall(r"ANTENNAGATEAREA", text))
        diff += len(re.findall(r"ANTENNADIFFAREA", text))
    return gate, diff


def read_sta(paths):
    """{corner: {lane: (least delay, greatest delay)}} in ps, from OpenSTA's JSON path reports."""
    corners = {}
    for path in sorted(paths):
        corner = re.match(r"sta_(.*)\.json$", os.path.basename(path))[1]
        checks = json.load(open(path)).get("checks", [])
        if not checks:
            raise Missing(f"paths in {path}")
        lanes = {}
        for check in checks:
            delay = (check["data_arrival_time"] - check["source_clock_path"][0]["arrival"]) * 1e12
            low, high = lanes.get(check["endpoint"], (delay, delay))
            lanes[check["endpoint"]] = (min(low, delay), max(high, delay))
        corners[corner] = lanes
    if not corners:
        raise Missing("STA reports (build/block/sta_*.json)")
    return corners


def lane_key(name):
    return int(re.search(r"\[(\d+)\]", name)[1]) if re.search(r"\[(\d+)\]", name) else -1


def markdown(log, size, antenna_data, sta, electrical):
    cells = log["cells"]
    logic = {name: count for name, count in cells.items() if not name.startswith(("bu_fill", "bu_tap"))}
    lines = [
        "# rx_input block",
        "",
        "rx_input is the receiver's input path on bulkrow's rows. bu_esdin_diff sits in the middle as a",
        "fixed macro and cuts ten rows, so each of those rows has a segment on either side. A full row runs",
        "under the macro. The left and right columns each carry a VDD/VSS pair of TopMetal1 straps, and a",
        "third pair over the macro feeds its Metal3 buses. TopMetal2 joins the pairs. The clock from",
        "CLK_RX fans out through bu_buf2 and bu_inv1 stages to CLK[7:0], and six groups of spare gates,",
        "their inputs held by bu_tiehi and bu_tielo, fill the rest of the rows. PADP and PADN reach the",
        "macro's pad bars and the ports RXP and RXN, which stand for the receiver's inputs.",
        "",
        "VBIAS is drawn by `block/vbias_grid.tcl` before placement. A Metal4 strap runs midway between",
        "the two TopMetal1 straps of each column, a fixed bu_tap is placed where a strap crosses a row",
        "with no tap under it, and a Via2/Via3 stack lands on the VBIAS rail of every row segment under",
        "a strap. `block/vbias_check.py` then checks the filled block before detailed routing and again",
        "on the routed one.",
        "",
        f"Every figure below comes from {FLOW}, unless it names another run.",
        "",
        "## Size and cells",
        "",
        "| item | value |",
        "|------|-------|",
        f"| die | {size['width']:.2f} x {size['height']:.2f} um |",
        f"| rows | {log['row_sites']} sites in {log['segments']} row segments |",
        f"| row cells other than fillers | {log['used_sites']} sites |",
        f"| utilisation of the rows | {log['utilisation']:.1f} % (taps included, fillers and endcaps not) |",
        "",
        "| cell | count |",
        "|------|-------|",
        "| bu_esdin_diff | 1 |",
    ]
    lines += [f"| {name} | {cells[name]} |" for name in sorted(cells)]
    fills = sum(count for name, count in cells.items() if name.startswith("bu_fill"))
    lines += [
        "",
        f"Of the {sum(cells.values())} row cells, {sum(logic.values())} are logic and tie cells, {cells.get('bu_tap', 0)} are taps and "
        f"{fills} are fillers.",
        f"{log['endcaps']} of the bu_fill1 are endcaps at the row ends, because a cell's P+ Activ lies",
        "0.18 um from its side and needs a neighbour's NWell for the 0.31 um of NW.c. tapcell starts a row",
        f"14.4 or 28.8 um in and so leaves the 6.24 um segments bare, which is why {log['segment_taps']} taps are placed in",
        f"their middles, and {log['grid']['landing_taps']} more land the VBIAS stacks of the full row.",
        "",
        "## Routing",
        "",
        "Global route, final congestion report:",
        "",
        "| layer | resource | demand | usage | overflow |",
        "|-------|----------|--------|-------|----------|",
    ]
    lines += [f"| {name} | {resource} | {demand} | {usage:.2f} % | {overflow} |" for name, resource, demand, usage, overflow in log["layers"]]
    metal2 = next(resource for name, resource, *_ in log["layers"] if name == "Metal2")
    counts = ", ".join(str(v) for v in log["drt_violations"])
    lines += [
        "",
        f"Metal2 offers {metal2} resources against several hundred on the layers above, because the VBIAS",
        "rail takes most of it (design review R12). Detailed routing took",
        f"{len(log['drt_violations'])} iterations, with these violation counts after each: {counts}.",
        f"It ended with {log['drt_violations'][-1]} violations.",
        "",
        "## VBIAS",
        "",
        "| item | value |",
        "|------|-------|",
        f"| Metal4 straps | {log['grid']['straps']} ({log['grid']['midway']} midway between TopMetal1 straps, {log['grid']['added']} added) |",
        f"| stacks | {log['grid']['stacks']} |",
        f"| landing taps | {log['grid']['landing_taps']} |",
        "",
        "| check | instance pins | wire shapes | block pin shapes | other shapes | opens | shorts |",
        "|-------|---------------|-------------|------------------|--------------|-------|--------|",
    ]
    for name, check in zip(("before detailed routing", "routed"), log["checks"]):
        lines.append(f"| {name} | {check['pins']} | {check['wires']} | {check['block_pins']} | {check['others']} | "
                     f"{check['opens']} | {check['shorts']} |")
    lines += [
        "",
        "`check_power_grid` reports every shape connected on " + ", ".join(sorted(log["power_grid"])) + ".",
        "",
        "## Antennas",
        "",
        f"`check_antennas` found {log['antenna'][0]} net violations and {log['antenna'][1]} pin violations. It reads the",
        "antenna ratios of the kit's `sg13g2_tech.lef` and the areas of our cell LEF, which give",
        f"{antenna_data[0]} pins a gate area and {antenna_data[1]} pins a diffusion area (the pad pins of bu_esdin_diff",
        "among them). bu_ant is not drawn yet, so `repair_antennas` does not run.",
        "",
        "## Timing",
        "",
        f"From {STA}, with parasitics from the kit's OpenRCX rules and the constraints of",
        "`block/rx_input.sdc`. The delay is from CLK_RX to each lane's output, over both edges.",
        "",
        "| corner | least delay | greatest delay | spread between lanes |",
        "|--------|-------------|----------------|----------------------|",
    ]
    for corner, lanes in sta.items():
        least = min(low for low, _ in lanes.values())
        greatest = max(high for _, high in lanes.values())
        spread = max(high for _, high in lanes.values()) - min(high for _, high in lanes.values())
        lines.append(f"| {corner} | {least:.1f} ps | {greatest:.1f} ps | {spread:.1f} ps |")
    lines += [
        "",
        "No pin breaks a Liberty slew or capacitance limit." if not electrical.strip()
        else "Slew and capacitance violators:\n\n```\n" + electrical.strip() + "\n```",
        "",
        "## Picture",
        "",
        "![rx_input](block.png)",
        "",
        "`build/venv/bin/python block/report.py` drew it from build/block/rx_input.gds with the kit's",
        "layer properties.",
        "",
    ]
    return "\n".join(lines)


def picture(gds, out, layer_properties):
    import klayout.db as db
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(layer_properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(out, 720, 624, 0, 0, 0, db.DBox(), False)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes reports/block.md and reports/block.png from build/block.")
    parser.add_argument("--build", default="build/block", help="the flow's output folder")
    parser.add_argument("--out", default="reports", help="where block.md and block.png go")
    parser.add_argument("--no-picture", action="store_true", help="write block.md only")
    args = parser.parse_args(argv)
    try:
        for name in ("flow.log", "rx_input.def", "rx_input.gds", "sta_electrical.txt"):
            if not os.path.isfile(os.path.join(args.build, name)):
                raise Missing(os.path.join(args.build, name))
        log = read_flow_log(open(os.path.join(args.build, "flow.log")).read())
        size = read_def(open(os.path.join(args.build, "rx_input.def")).read())
        lefs = sorted(glob.glob("lef/bu_*.lef"))
        if not lefs:
            raise Missing("cell LEF in lef/")
        sta = read_sta(glob.glob(os.path.join(args.build, "sta_*.json")))
        electrical = open(os.path.join(args.build, "sta_electrical.txt")).read()
        text = markdown(log, size, read_antenna_data(lefs), sta, electrical)
    except (Missing, KeyError, json.JSONDecodeError) as error:
        print(f"report: cannot write the block report: {error}", file=sys.stderr)
        return 1
    with open(os.path.join(args.out, "block.md"), "w") as out:
        out.write(text)
    if not args.no_picture:
        properties = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
        if not os.path.isfile(properties):
            print(f"report: no layer properties at {properties}", file=sys.stderr)
            return 1
        picture(os.path.join(args.build, "rx_input.gds"), os.path.join(args.out, "block.png"), properties)
    print(f"report: wrote {args.out}/block.md" + ("" if args.no_picture else f" and {args.out}/block.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
