"""Writes reports/block.md and its picture from the block flow's outputs in build/block."""
import argparse
import glob
import json
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import hand_sum  # noqa: E402
import lanes  # noqa: E402

FLOW = "`make block` (block/flow.tcl, log build/block/flow.log)"
STA = "`make block` (block/sta.tcl on build/block/rx_input.odb)"
# Liberty of the CI corners is committed; the sweep's is built by make
LIBERTY_DIRS = ("lib", os.path.join("build", "sweep", "lib"))
DIE_STEP = os.path.join(os.path.dirname(os.path.abspath(__file__)), "die_area.py")
MACROS = ("bu_esdin_diff", "bu_clamp")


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
    log["pad_routes"] = re.findall(r"^pad routes: (\S+) ([\d.]+) um wide on (\S+), (\d+) (\S+) cuts onto the bar", text, re.M)
    if len(log["pad_routes"]) != 2:
        raise Missing("pad routes lines for PADP and PADN")
    log["macros"] = [(name, master, float(x), float(y), float(width), float(height)) for name, master, x, y, width, height in
                     re.findall(r"^macro: (\S+) (\S+) at \(([\d.]+), ([\d.]+)\) um, ([\d.]+) x ([\d.]+) um$", text, re.M)]
    if sorted(master for _, master, *_ in log["macros"]) != sorted(MACROS):
        raise Missing(f"macro lines for {' and '.join(MACROS)}")
    log["supplies"] = re.findall(r"^macro supplies: (\S+) (\d+) Via3, (\d+) Via4, (\d+) TopVia1 cuts$", text, re.M)
    wanted = sorted(f"{name}/{net}" for name, *_ in log["macros"] for net in ("VDD", "VSS"))
    if sorted(name for name, *_ in log["supplies"]) != wanted:
        raise Missing(f"macro supplies lines for {', '.join(wanted)}")
    runs = re.findall(r"((?:^pad check: .*\n)+)", text, re.M)
    if len(runs) != 2 or not runs[1].rstrip().endswith("0 failures"):
        raise Missing("two pad check results (before and after detailed routing), the second without failure")
    log["pad_check"] = [(net, layer, float(value), float(needed)) for net, layer, value, needed in
                        re.findall(r"^pad check: (\S+): (\S+) least width ([\d.]+) um, needs ([\d.]+) um$", runs[1], re.M)]
    log["pad_cuts"] = [(net, layer, int(value), int(needed)) for net, layer, value, needed in
                       re.findall(r"^pad check: (\S+): (\S+) (\d+) cuts on every path, needs (\d+)$", runs[1], re.M)]
    if not log["pad_check"] or not log["pad_cuts"]:
        raise Missing("pad check figures")
    return log


def read_die(text):
    """Width and height in um of the one die line of block/die_area.py."""
    found = re.findall(r"^die: (\S+) (\S+) (\S+) (\S+) um$", text, re.M)
    if len(found) != 1:
        raise Missing(f"one die line from block/die_area.py, found {len(found)}")
    try:
        x1, y1, x2, y2 = map(float, found[0])
    except ValueError:
        raise Missing(f"numbers in the die line 'die: {' '.join(found[0])} um'") from None
    return {"width": x2 - x1, "height": y2 - y1}


def die_of(odb, openroad="openroad"):
    """The die of the routed database, read through odb by block/die_area.py."""
    try:
        result = subprocess.run([openroad, "-python", "-exit", DIE_STEP, odb], capture_output=True, text=True)
    except OSError as error:
        raise Missing(f"openroad for the die ({error.strerror})") from None
    if result.returncode != 0:
        said = [line for line in result.stderr.splitlines() if line.startswith("die area: ")]
        raise Missing(f"die of {odb}: " + (said[-1] if said else f"openroad exited {result.returncode}"))
    return read_die(result.stdout)


def read_antenna_data(lef_paths):
    """(pins with a gate area, pins with a diffusion area) over the cells' LEF."""
    gate = diff = 0
    for path in lef_paths:
        text = open(path).read()
        gate += len(re.findall(r"ANTENNAGATEAREA", text))
        diff += len(re.findall(r"ANTENNADIFFAREA", text))
    return gate, diff


def read_json(path):
    with open(path) as f:
        checks = json.load(f).get("checks", [])
    if not checks:
        raise Missing(f"paths in {path}")
    return checks


def read_sta(build):
    """{corner: {"lanes": figures of block/lanes.py, "slowest": check, "paths": [(check, edge, name,
    arrival, required, slack) ps]}} from OpenSTA's JSON reports."""
    corners = {}
    for path in sorted(glob.glob(os.path.join(build, "sta_lanes_*.json"))):
        corner = re.match(r"sta_lanes_(.*)\.json$", os.path.basename(path))[1]
        checks = read_json(path)
        paths = []
        for kind in ("setup", "hold"):
            for edge in ("rise", "fall"):
                for check in read_json(os.path.join(build, f"sta_{kind}_{edge}_{corner}.json")):
                    paths.append((kind, edge, f"{check['startpoint']} to {check['endpoint']}",
                                  check["data_arrival_time"] * 1e12, check["required_time"] * 1e12,
                                  check["slack"] * 1e12))
        corners[corner] = {"lanes": lanes.corner_figures(build, corner), "slowest": hand_sum.slowest(checks),
                           "paths": paths}
    if not corners:
        raise Missing("STA reports (build/block/sta_lanes_*.json)")
    return corners


def liberty_of(corner):
    """The Liberty file of a corner, committed or built for the sweep."""
    for folder in LIBERTY_DIRS:
        path = os.path.join(folder, f"bulkrow_{corner}.lib")
        if os.path.isfile(path):
            return path
    raise Missing(f"Liberty of {corner} in {' or '.join(LIBERTY_DIRS)}")


def pad_drive(sdc):
    """The pads' drive resistance in ohm, from block/rx_input.sdc."""
    found = re.search(r"^set_drive (\S+) \[get_ports \{PADP PADN\}\]", sdc, re.M)
    if not found:
        raise Missing("set_drive of PADP and PADN in the SDC")
    return float(found[1]) * 1e3


def pad_arrival(paths, pad):
    """The latest setup arrival of the paths from a pad, in ps; hold paths start from the same pad."""
    arrivals = [arrival for kind, _, name, arrival, _, _ in paths if kind == "setup" and name.split(" to ")[0] == pad]
    if not arrivals:
        raise Missing(f"setup path from {pad}")
    return max(arrivals)


def timing_checks(sta, build, sdc):
    """Per corner: hand sum of the slowest lane, and R times C of the pad nets."""
    spef = hand_sum.read_spef(os.path.join(build, "rx_input.spef"))
    drive = pad_drive(sdc)
    result = {}
    for corner, figures in sta.items():
        liberty = hand_sum.read_liberty(liberty_of(corner))
        check = figures["slowest"]
        hand = hand_sum.hand_sum(check, liberty, spef, 4 * liberty["bu_inv1"]["pins"]["A"])
        ours = hand_sum.sta_stages(check)
        pads = {}
        for pad in ("PADP", "PADN"):
            wire = spef.get(pad, (None,))[0]
            if wire is None:
                raise Missing(f"SPEF net {pad}")
            pin = liberty.get("bu_esdin_diff", {}).get("pins", {}).get(pad)
            if pin is None:
                raise Missing(f"bu_esdin_diff/{pad} in {liberty_of(corner)}")
            pads[pad] = (pin * 1e3, wire * 1e3, drive * (pin + wire))
        result[corner] = {"hand": hand, "sta": ours, "check": check, "pads": pads,
                          "difference": hand_sum.largest_difference([stage[5] for stage in hand], ours)}
    return result


def markdown(log, size, antenna_data, sta, checks, electrical, limits):
    cells = log["cells"]
    logic = {name: count for name, count in cells.items() if not name.startswith(("bu_fill", "bu_tap"))}
    lines = [
        "# rx_input block",
        "",
        "rx_input is the receiver's input path on bulkrow's rows. The ESD cell bu_esdin_diff sits in the",
        "middle as a fixed macro and cuts the top ten rows, so each of those rows has a segment on either side.",
        "The rail clamp bu_clamp, a second fixed macro, cuts the bottom six rows in the same column of sites,",
        "and a full row runs between the two. The left and right columns each carry a VDD/VSS pair of",
        "TopMetal1 straps, and a third pair runs over both macros. TopMetal2 joins the pairs. The clock from",
        "CLK_RX fans out through bu_buf2 and bu_inv1 stages to CLK[7:0], and six groups of spare gates, their",
        "inputs held by bu_tiehi and bu_tielo, fill the rest of the rows. PADP and PADN come in on the top",
        "edge and run as wide fixed routes onto the ESD cell's pad bars, and a narrow branch of each goes on",
        "over the clamp to RXP and RXN on the bottom edge, which stand for the receiver's inputs.",
        "",
        "The pad routes and the supply connections of both macros are drawn by `block/pad_routes.tcl`",
        "before placement, sized for a 2 kV strike as [doc/block.md](../doc/block.md) explains, and",
        "`block/pad_check.py` checks them before detailed routing and again on the routed block.",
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
        "| macro | cell | lower left corner | size |",
        "|-------|------|-------------------|------|",
    ]
    lines += [f"| {name} | {master} | ({x:.2f}, {y:.2f}) um | {width:.2f} x {height:.2f} um |"
              for name, master, x, y, width, height in log["macros"]]
    lines += [
        "",
        "| row cell | count |",
        "|----------|-------|",
    ]
    lines += [f"| {name} | {cells[name]} |" for name in sorted(cells)]
    fills = sum(count for name, count in cells.items() if name.startswith("bu_fill"))
    lines += [
        "",
        f"Of the {sum(cells.values())} row cells, {sum(logic.values())} are logic and tie cells, {cells.get('bu_tap', 0)} are taps and "
        f"{fills} are fillers.",
        f"{log['endcaps']} of the bu_fill1 are endcaps at the row ends, because a cell's P+ Activ lies",
        "0.18 um from its side and needs a neighbour's NWell for the 0.31 um of NW.c. tapcell starts a row",
        "14.4 or 28.8 um in and so leaves the segments beside the macros bare (6.24 um beside the ESD cell,",
        f"9.60 um beside the clamp), which is why {log['segment_taps']} taps are placed in their middles. "
        f"{log['grid']['landing_taps']} more land VBIAS",
        "stacks where a strap crosses a segment with no tap under it.",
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
        "## Strike paths",
        "",
        "Each pad route is drawn on Metal4 and lands on its pad bar through one Via3 array. Each macro's",
        "VDD bus (top) and VSS bus (bottom) get Metal4 and Metal5 over them, joined by Via3 and Via4",
        "arrays, and TopMetal1 plates with TopVia1 arrays onto the net's TopMetal1 straps.",
        "",
        "| route | width | cuts onto the bar |",
        "|-------|-------|-------------------|",
    ]
    lines += [f"| {net} | {width} um on {layer} | {cuts} {cut} |" for net, width, layer, cuts, cut in log["pad_routes"]]
    lines += [
        "",
        "| supply | Via3 | Via4 | TopVia1 |",
        "|--------|------|------|---------|",
    ]
    lines += [f"| {net} | {via3} | {via4} | {top} |" for net, via3, via4, top in log["supplies"]]
    lines += [
        "",
        "The pad check on the routed block, per layer on every path from the block pin (pads) or the",
        "macro's pin (supplies) to the ESD cell's pin or the TopMetal1 straps:",
        "",
        "| path | layer | least width or cuts | needed |",
        "|------|-------|---------------------|--------|",
    ]
    for net in dict.fromkeys(name for name, *_ in log["pad_check"] + log["pad_cuts"]):
        lines += [f"| {name} | {layer} | {value:.3f} um | {needed:.3f} um |" for name, layer, value, needed in log["pad_check"]
                  if name == net]
        lines += [f"| {name} | {layer} | {value} | {needed} |" for name, layer, value, needed in log["pad_cuts"] if name == net]
    lines += [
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
        f"From {STA}, one OpenSTA session per corner, with parasitics from OpenRCX on the kit's rules",
        "and the tech LEF's sheet resistance (`-lef_res`), and the constraints of `block/rx_input.sdc`.",
        "The CI corners take the Liberty of `lib/`, the sweep corners that of `build/sweep/lib/`.",
        "Every check and whether it can fail:",
        "",
        "| check | paths | bound | set in | can fail |",
        "|-------|-------|-------|--------|----------|",
        "| pad setup | PADP to RXP, PADN to RXN | at most 5 ps (limit row esd_delay_add) | SDC | yes |",
        "| pad hold | the same | at least 0 ps | SDC | no, the slack is the path's own delay |",
        f"| lane latency | CLK_RX to each CLK[i] | at most {limits['latency_ps'][1]} ps | SDC, and row lane_latency | yes |",
        "| lane hold | none | nothing bounds a lane from below | | no check |",
        f"| lane skew | the same, per output edge | at most {limits['skew_rise_ps'][1]} ps "
        "| rows lane_skew_rise and lane_skew_fall | yes |",
        f"| lane distortion | the same, rise less fall delay | {limits['dcd_min_ps'][0]} to {limits['dcd_max_ps'][1]} ps "
        "| rows lane_dcd_min and lane_dcd_max | yes |",
        "| slew and capacitance | every pin | the Liberty's limits | Liberty | yes |",
        "| lane swing | each CLK[i] on the running clock | row lane_swing | `benches/lanes.sp`, not OpenSTA | yes |",
        "",
        "The pad paths are driven by 50 ohm. With two nets and two edges there are four paths per check.",
        "",
        "| corner | worst setup slack | worst hold slack |",
        "|--------|-------------------|------------------|",
    ]
    for corner, figures in sta.items():
        setup = min(slack for kind, _, _, _, _, slack in figures["paths"] if kind == "setup")
        hold = min(slack for kind, _, _, _, _, slack in figures["paths"] if kind == "hold")
        lines.append(f"| {corner} | {setup:.2f} ps | {hold:.2f} ps |")
    lines += [
        "",
        "The worst paths of each corner, by slack:",
        "",
        "| corner | check | path | edge | arrival | required | slack |",
        "|--------|-------|------|------|---------|----------|-------|",
    ]
    for corner, figures in sta.items():
        for kind in ("setup", "hold"):
            paths = sorted((path for path in figures["paths"] if path[0] == kind), key=lambda path: (path[5], path[2], path[1]))
            lines += [f"| {corner} | {kind} | {name} | {edge} | {arrival:.2f} ps | {required:.2f} ps | {slack:.2f} ps |"
                      for kind, edge, name, arrival, required, slack in paths[:5]]
    lines += [
        "",
        "A pad path's delay is the 50 ohm drive times the capacitance it charges, the ESD cell's pin",
        "(Liberty, from the extracted netlist) and the wiring (SPEF). The hand value takes the product:",
        "",
        "| corner | pad | ESD pin | wiring | R times C | OpenSTA |",
        "|--------|-----|---------|--------|-----------|---------|",
    ]
    for corner, figures in checks.items():
        for pad, (pin, wire, product) in figures["pads"].items():
            ours = pad_arrival(sta[corner]["paths"], pad)
            lines.append(f"| {corner} | {pad} | {pin:.1f} fF | {wire:.1f} fF | {product:.2f} ps | {ours:.2f} ps |")
    lines += [
        "",
        "The lanes, by `block/lanes.py` on OpenSTA's max paths from CLK_RX to each CLK[i], one report per",
        "output edge. Each delay is taken from the path's own launch edge. Skew is the greatest less the",
        "least lane delay of one edge, and distortion the rise less the fall delay of one lane:",
        "",
        "| corner | latency | slack | rise skew | fall skew | least distortion | greatest distortion |",
        "|--------|---------|-------|-----------|-----------|------------------|---------------------|",
    ]
    for corner, figures in sta.items():
        lane = figures["lanes"]
        lines.append(f"| {corner} | {lane['latency_ps']:.1f} ps | {lane['latency_slack_ps']:.1f} ps | "
                     f"{lane['skew_rise_ps']:.1f} ps | {lane['skew_fall_ps']:.1f} ps | {lane['dcd_min_ps']:.1f} ps | "
                     f"{lane['dcd_max_ps']:.1f} ps |")
    failures = [f"{corner}: {failure}" for corner, figures in sta.items()
                for failure in lanes.judge(figures["lanes"], limits)]
    lines += [
        "",
        "Every lane figure is within its limit at every corner." if not failures
        else "Lane figures past their limits: " + "; ".join(failures) + ".",
        "",
    ]
    lines += [
        "The slowest lane path is checked by hand (`block/hand_sum.py`): each cell's Liberty delay at",
        "its load (SPEF wire plus the pins on the net), with slews from the tables. A cell may differ",
        f"from OpenSTA by {hand_sum.AGREE:.0%}, since the hand sum takes the whole load where OpenSTA takes",
        "an effective capacitance.",
        "",
        "| corner | path | cell | edge | load | hand | OpenSTA |",
        "|--------|------|------|------|------|------|---------|",
    ]
    for corner, figures in checks.items():
        name = f"{figures['check']['startpoint']} to {figures['check']['endpoint']}"
        for (instance, cell, pin, edge, load, delay), theirs in zip(figures["hand"], figures["sta"]):
            lines.append(f"| {corner} | {name} | {instance} ({cell}) | {pin} {edge} | {load * 1e3:.2f} fF | "
                         f"{delay * 1e12:.1f} ps | {theirs * 1e12:.1f} ps |")
    lines += [""]
    lines += [f"At {corner} the largest difference is {figures['difference']:.1%}." for corner, figures in checks.items()]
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
    view.save_image_with_options(out, 624, 786, 0, 0, 0, db.DBox(), False)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes reports/block.md and reports/block.png from build/block.")
    parser.add_argument("--build", default="build/block", help="the flow's output folder")
    parser.add_argument("--out", default="reports", help="where block.md and block.png go")
    parser.add_argument("--no-picture", action="store_true", help="write block.md only")
    args = parser.parse_args(argv)
    try:
        for name in ("flow.log", "rx_input.odb", "rx_input.gds", "rx_input.spef"):
            if not os.path.isfile(os.path.join(args.build, name)):
                raise Missing(os.path.join(args.build, name))
        log = read_flow_log(open(os.path.join(args.build, "flow.log")).read())
        size = die_of(os.path.join(args.build, "rx_input.odb"))
        lefs = sorted(glob.glob("lef/bu_*.lef"))
        if not lefs:
            raise Missing("cell LEF in lef/")
        sta = read_sta(args.build)
        checks = timing_checks(sta, args.build, open(os.path.join("block", "rx_input.sdc")).read())
        electrical = ""
        for corner in sta:
            path = os.path.join(args.build, f"sta_electrical_{corner}.txt")
            if not os.path.isfile(path):
                raise Missing(path)
            electrical += open(path).read()
        text = markdown(log, size, read_antenna_data(lefs), sta, checks, electrical, lanes.read_limits())
    except (Missing, KeyError, OSError, json.JSONDecodeError, hand_sum.HandError, lanes.LaneError) as error:
        print(f"report: cannot write the block report: {error}", file=sys.stderr)
        return 1
    try:
        with open(os.path.join(args.out, "block.md"), "w") as out:
            out.write(text)
    except OSError as error:
        print(f"report: cannot write {args.out}/block.md: {error.strerror}", file=sys.stderr)
        return 1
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
