"""reports/kit_liberty.md: the kit's sg13g2_inv_1 and sg13g2_buf_2 characterised by char/characterise.py, against the kit's Liberty."""
import argparse
import os
import statistics
import subprocess
import sys
import tempfile

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "char"))
import characterise  # noqa: E402
import input_edge  # noqa: E402
import liberty_read  # noqa: E402
from characterise import LOADS_X1, LOADS_X2, SLEWS, CharError, RowCell  # noqa: E402
from input_edge import WaveformError  # noqa: E402
from liberty_text import Corner, Thresholds  # noqa: E402

KIT = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2")
KIT_LIB = os.path.join(KIT, "libs.ref", "sg13g2_stdcell", "lib", "sg13g2_stdcell_{corner}.lib")
CONFIG = "signoff/bulkrow.toml"
OUT = os.path.join(ROOT, "reports", "kit_liberty.md")

# The kit's own corners, at which its Liberty was characterised
CORNERS = (Corner("typ_1p20V_25C", "tt", 1.2, 25, vbias=0.0),
           Corner("slow_1p08V_125C", "ss", 1.08, 125, vbias=0.0))
CELLS = (RowCell("sg13g2_inv_1", "logic", "A", "Y", "!A", LOADS_X1, rails=("VDD", "VSS")),
         RowCell("sg13g2_buf_2", "logic", "A", "X", "A", LOADS_X2, rails=("VDD", "VSS")))
EDGES = ("ramp", "driven")
TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER = ("rise_power", "fall_power")
ENERGY = "rise_power + fall_power"

# One index of the capacitance without the input's coupling to inner nodes
UNCOUPLED_SLEW = 3

# Bounds, stated before the comparison was run (doc/characterisation.md)
MEDIAN_BOUND = 0.03
CAPACITANCE_BOUND = 0.15


class KitError(Exception):
    """A netlist, a kit Liberty file or a table could not serve."""


def extract(folder):
    """{cell: netlist path} of the kit cells, by `signoff extract`."""
    names = [cell.name for cell in CELLS]
    try:
        run = subprocess.run(["signoff", "extract", CONFIG, *names, "--to", folder], cwd=ROOT,
                             capture_output=True, text=True)
    except OSError as error:
        raise KitError(f"cannot run signoff: {error.strerror}") from None
    if run.returncode != 0:
        raise KitError(f"signoff extract failed:\n{run.stdout}{run.stderr}")
    paths = {name: os.path.join(folder, f"{name}.spice") for name in names}
    for name, path in paths.items():
        if not os.path.isfile(path):
            raise KitError(f"signoff extract wrote no {path}")
    return paths


def uncoupled(netlist, cell, folder):
    """(path, farads) of a copy of netlist without the capacitors from cell's input to its inner nodes."""
    ports = characterise.subckt_ports(netlist, cell)
    with open(netlist) as f:
        lines = f.read().splitlines()
    kept, dropped = [], 0.0
    for line in lines:
        words = line.split()
        if len(words) == 4 and words[0][0] in "Cc" and cell.input in words[1:3]:
            other = words[2] if words[1] == cell.input else words[1]
            if other not in ports:
                try:
                    dropped += float(words[3])
                except ValueError:
                    raise KitError(f"{netlist}: {line!r} has no capacitance in farads") from None
                continue
        kept.append(line)
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, f"{cell.name}.spice")
    with open(path, "w") as f:
        f.write("\n".join(kept) + "\n")
    return path, dropped


def kit_tables(corner):
    """{cell: {table or pin figure: value}} of both cells from the kit's Liberty at corner."""
    path = KIT_LIB.format(corner=corner.name)
    try:
        cells = liberty_read.read_liberty(path)
    except liberty_read.LibertyReadError as error:
        raise KitError(str(error)) from None
    found = {}
    for cell in CELLS:
        if cell.name not in cells:
            raise KitError(f"{path}: no cell {cell.name}")
        entry = cells[cell.name]
        arc = entry["arcs"].get((cell.input, cell.output))
        power = entry["power"].get((cell.input, cell.output))
        if arc is None or power is None:
            raise KitError(f"{path}: {cell.name} has no timing or internal_power from {cell.input} to {cell.output}")
        tables = {}
        for name, source in [(n, arc) for n in TIMING] + [(n, power) for n in POWER]:
            if name not in source:
                raise KitError(f"{path}: {cell.name} has no {name}")
            first, second, rows = source[name]
            if tuple(first) != SLEWS or tuple(second) != cell.loads:
                raise KitError(f"{path}: {cell.name} {name} is indexed {first} x {second}, not the grid of "
                               "char/characterise.py")
            tables[name] = rows
        tables["pin"] = entry["figures"].get(cell.input, {})
        for key in ("rise_capacitance", "fall_capacitance", "rise_capacitance_range", "fall_capacitance_range"):
            if key not in tables["pin"]:
                raise KitError(f"{path}: {cell.name}/{cell.input} has no {key}")
        found[cell.name] = tables
    return found


def ours(netlists, shapes, run_dir, workers):
    """{(corner, edge, cell): CellFigures, with its raw arcs} of both cells at both corners with each input edge,
    and {(corner, "uncoupled", cell): (arcs at UNCOUPLED_SLEW, farads dropped)} without the input's inner coupling."""
    thresholds = Thresholds()
    tasks = []
    couplings = {}
    for corner in CORNERS:
        for cell in CELLS:
            netlist = os.path.abspath(netlists[cell.name])
            ports = characterise.subckt_ports(netlist, cell)
            folder = os.path.join(run_dir, corner.name, cell.name)
            tasks.append(((corner.name, cell.name, "leak"),
                          ("leak", (os.path.join(folder, "leak"), cell, corner, netlist, ports))))
            for edge in EDGES:
                for i in range(len(SLEWS)):
                    tasks.append(((corner.name, edge, cell.name, i),
                                  ("arc", (os.path.join(folder, f"{edge}{i}"), cell, corner, netlist, ports, i,
                                           thresholds, shapes[edge]))))
    for cell in CELLS:
        netlist, couplings[cell.name] = uncoupled(os.path.abspath(netlists[cell.name]), cell,
                                                  os.path.join(run_dir, "uncoupled"))
        ports = characterise.subckt_ports(netlist, cell)
        for corner in CORNERS:
            folder = os.path.join(run_dir, corner.name, cell.name, "uncoupled")
            tasks.append(((corner.name, "uncoupled", cell.name),
                          ("arc", (folder, cell, corner, netlist, ports, UNCOUPLED_SLEW, thresholds, shapes["driven"]))))
    values = characterise.run_jobs(tasks, workers)
    figures = {}
    for corner in CORNERS:
        for cell in CELLS:
            leakage = values[(corner.name, cell.name, "leak")]
            for edge in EDGES:
                arcs = [values[(corner.name, edge, cell.name, i)] for i in range(len(SLEWS))]
                figures[(corner.name, edge, cell.name)] = characterise.assemble(cell, corner, 1.0, leakage, arcs)
                figures[(corner.name, edge, cell.name)].arcs = arcs
            figures[(corner.name, "uncoupled", cell.name)] = (values[(corner.name, "uncoupled", cell.name)],
                                                              couplings[cell.name])
    return figures


def spread(mine, theirs, cell, what):
    """(least, median, greatest) of ours over the kit's, entry by entry, and where the least and greatest lie."""
    if len(mine) != len(theirs) or any(len(row) != len(kit_row) for row, kit_row in zip(mine, theirs)):
        raise KitError(f"{cell.name} {what}: our table and the kit's differ in shape")
    ratios = []
    for i, (row, kit_row) in enumerate(zip(mine, theirs)):
        for j, (value, kit_value) in enumerate(zip(row, kit_row)):
            if kit_value == 0:
                raise KitError(f"{cell.name} {what}: the kit's entry at slew {SLEWS[i]}, load {cell.loads[j]} is 0")
            ratios.append((value / kit_value, SLEWS[i], cell.loads[j]))
    least, greatest = min(ratios), max(ratios)
    return least, statistics.median(r for r, _, _ in ratios), greatest


def energy_sum(tables):
    """rise_power plus fall_power, entry by entry."""
    return [[rise + fall for rise, fall in zip(rise_row, fall_row)]
            for rise_row, fall_row in zip(tables["rise_power"], tables["fall_power"])]


def compare(figures, kit):
    """Rows of (corner, cell, table, {edge: (least, median, greatest)}); energy as the sum of both edges."""
    rows = []
    for corner in CORNERS:
        for cell in CELLS:
            theirs = kit[corner.name][cell.name]
            for name in TIMING + (ENERGY,):
                per_edge = {}
                for edge in EDGES:
                    mine = figures[(corner.name, edge, cell.name)].tables
                    if name == ENERGY:
                        per_edge[edge] = spread(energy_sum(mine), energy_sum(theirs), cell, name)
                    else:
                        per_edge[edge] = spread(mine[name], theirs[name], cell, name)
                rows.append((corner.name, cell.name, name, per_edge))
    return rows


def capacitances(figures, kit):
    """Rows of (corner, cell, side, {edge: (mean, least, greatest)}, input-edge charge's (mean, least, greatest),
    (mean without the input's inner coupling, that coupling), kit's (value, least, greatest)); in pF, side the edge of A."""
    rows = []
    for corner in CORNERS:
        for cell in CELLS:
            pin = kit[corner.name][cell.name]["pin"]
            for side, rising in (("rise", True), ("fall", False)):
                mine = {}
                for edge in EDGES:
                    values = getattr(figures[(corner.name, edge, cell.name)], f"{side}_capacitance")
                    mine[edge] = (statistics.fmean(values), min(values), max(values))
                window = [abs(arc[rising]["edge_charge"]) / corner.vdd * 1e12
                          for row in figures[(corner.name, "driven", cell.name)].arcs for arc in row]
                arcs, coupling = figures[(corner.name, "uncoupled", cell.name)]
                bare = statistics.fmean(abs(arc[rising]["charge"]) / corner.vdd * 1e12 for arc in arcs)
                kit_range = pin[f"{side}_capacitance_range"]
                rows.append((corner.name, cell.name, side, mine,
                             (statistics.fmean(window), min(window), max(window)), (bare, coupling * 1e12),
                             (pin[f"{side}_capacitance"], *kit_range)))
    return rows


def within(median, bound):
    return abs(median - 1) <= bound


def where(entry):
    ratio, slew, load = entry
    return f"{ratio:.3f} ({slew:g} ns, {load * 1e3:g} fF)"


def report(rows, caps, shapes):
    driven = shapes["driven"]
    lines = [
        "# The kit's cells through our characteriser",
        "",
        "Generated by `build/venv/bin/python reports/kit_liberty.py`; do not edit.",
        "",
        "The kit's sg13g2_inv_1 and sg13g2_buf_2 are characterised by the same code as our Liberty "
        "(`char/characterise.py`), on their netlists from `signoff extract signoff/bulkrow.toml CELL` "
        "(Magic, wiring capacitance, no resistance), at the kit's own corners and on the kit's own "
        "7 x 7 grids, and compared entry by entry with the kit's Liberty "
        "(`libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_CORNER.lib`). Each cell is characterised twice: "
        "with a straight ramp on its input, and with the driven edge that our Liberty uses, the "
        "`[models] waveform` of `signoff/waveform.toml` (doc/characterisation.md). Ratios are ours "
        "over the kit's.",
        "",
        "| corner | models | supply | temperature |",
        "|---|---|---|---|",
    ]
    for corner in CORNERS:
        lines.append(f"| {corner.name} | `mos_{corner.process}` | {corner.vdd:.2f} V | {corner.temp:g} C |")
    lines += [
        "",
        f"The driven edge, in units of its 20/80 slew: "
        f"{', '.join(f'({input_edge.number(t)}, {input_edge.number(s)})' for t, s in driven)}.",
        "",
        "## Bounds",
        "",
        f"The median ratio of each delay and transition table must lie within {MEDIAN_BOUND:.0%} of 1 at "
        "both corners. The least and greatest ratio of each table are reported, not bounded. Each pin's "
        f"mean capacitance must lie within {CAPACITANCE_BOUND:.0%} of the kit's. Energy tables are "
        "reported as the sum of both edges, not bounded. doc/characterisation.md gives the reasons.",
        "",
        "## Delay, transition and energy",
        "",
        "| corner | cell | table | ramp least | ramp median | ramp greatest | driven least | driven median "
        "| driven greatest | driven median within bound |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, cell, name, per_edge in rows:
        ramp, edge = per_edge["ramp"], per_edge["driven"]
        if name not in TIMING:
            verdict = "not bounded"
        else:
            verdict = "yes" if within(edge[1], MEDIAN_BOUND) else "**no**"
        lines.append(f"| {corner} | {cell} | {name} | {where(ramp[0])} | {ramp[1]:.3f} | {where(ramp[2])} | "
                     f"{where(edge[0])} | {edge[1]:.3f} | {where(edge[2])} | {verdict} |")
    lines += [
        "",
        "## Input capacitance",
        "",
        "Our Liberty's figure is the charge that the input source delivers over a whole edge, until the "
        "next one, divided by the supply: one figure per table entry, whose mean and range are given. "
        "It holds the charge of the gate-to-output overlap in full however late the output moves, and "
        "it is what signoff's arcs check simulates. Beside it stands the charge over the input edge "
        "alone, from its start to its end, which leaves out what flows after the input has settled. "
        "The last of our figures is the whole edge's again, at the input slew index "
        f"{SLEWS[UNCOUPLED_SLEW]:g} ns, on a copy of the netlist without the capacitors that Magic puts "
        "between A and the cell's inner nodes (their sum is given). An inner node of a buffer moves "
        "against A, so such a capacitor draws twice its value per edge. The kit gives one rise and one "
        "fall capacitance, each with a range.",
        "",
        "| corner | cell | edge of A | ramp, whole edge (fF) | driven, whole edge (fF) | driven, range "
        "| driven, input edge only (fF) | its range | driven, no inner coupling (fF) | inner coupling (fF) "
        "| kit (fF) | kit range | whole edge / kit | input edge / kit | no inner coupling / kit "
        "| whole edge within bound |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, cell, side, mine, window, (bare, coupling), (kit_value, kit_low, kit_high) in caps:
        ramp, edge = mine["ramp"], mine["driven"]
        ratio = edge[0] / kit_value
        lines.append(f"| {corner} | {cell} | {side} | {ramp[0] * 1e3:.3f} | {edge[0] * 1e3:.3f} | "
                     f"{edge[1] * 1e3:.3f} to {edge[2] * 1e3:.3f} | {window[0] * 1e3:.3f} | "
                     f"{window[1] * 1e3:.3f} to {window[2] * 1e3:.3f} | {bare * 1e3:.3f} | {coupling * 1e3:.3f} | "
                     f"{kit_value * 1e3:.3f} | {kit_low * 1e3:.3f} to {kit_high * 1e3:.3f} | {ratio:.3f} | "
                     f"{window[0] / kit_value:.3f} | {bare / kit_value:.3f} | "
                     f"{'yes' if within(ratio, CAPACITANCE_BOUND) else '**no**'} |")
    return "\n".join(lines) + "\n"


def misses(rows, caps):
    """(corner, cell, figure, median) of every bounded figure outside its bound with the driven edge."""
    found = [(corner, cell, name, per_edge["driven"][1]) for corner, cell, name, per_edge in rows
             if name in TIMING and not within(per_edge["driven"][1], MEDIAN_BOUND)]
    found += [(corner, cell, f"{side}_capacitance", mine["driven"][0] / theirs[0])
              for corner, cell, side, mine, _, _, theirs in caps
              if not within(mine["driven"][0] / theirs[0], CAPACITANCE_BOUND)]
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=OUT, help="the report (default reports/kit_liberty.md)")
    parser.add_argument("--keep", help="keep the netlists and ngspice folders in this folder")
    parser.add_argument("--jobs", type=int, default=characterise.workers_available(),
                        help="parallel ngspice runs, one thread each")
    args = parser.parse_args(argv)
    os.environ["PDK"] = "ihp-sg13g2"
    try:
        shapes = {"ramp": input_edge.RAMP,
                  "driven": input_edge.from_config(characterise.config_files(CONFIG))}
        with tempfile.TemporaryDirectory() as scratch:
            work = os.path.abspath(args.keep) if args.keep else scratch
            netlists = extract(os.path.join(work, "extracted"))
            kit = {corner.name: kit_tables(corner) for corner in CORNERS}
            figures = ours(netlists, shapes, os.path.join(work, "char"), args.jobs)
        rows, caps = compare(figures, kit), capacitances(figures, kit)
    except (KitError, CharError, WaveformError) as error:
        print(f"kit_liberty: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as f:
        f.write(report(rows, caps, shapes))
    print(f"wrote {args.out}")
    for corner, cell, figure, value in misses(rows, caps):
        print(f"outside its bound: {corner} {cell} {figure} {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
