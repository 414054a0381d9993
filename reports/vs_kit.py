"""reports/vs_kit.md: our row cells beside the kit's counterparts, same models and testbench."""
import argparse
import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import area_table  # noqa: E402
KIT = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2")
KIT_LEF = os.path.join(KIT, "libs.ref", "sg13g2_stdcell", "lef", "sg13g2_stdcell.lef")
NGSPICE = os.path.join(KIT, "libs.tech", "ngspice")
CONFIG = "signoff/bulkrow.toml"

CORNERS = {"typ_1p20V_27C": ("tt", 1.20, 27), "slow_1p08V_125C": ("ss", 1.08, 125)}
PAIRS = (("bu_inv1", "sg13g2_inv_1"), ("bu_buf2", "sg13g2_buf_2"),
         ("bu_tiehi", "sg13g2_tiehi"), ("bu_tielo", "sg13g2_tielo"))
CELLS = tuple(cell for pair in PAIRS for cell in pair)

# input and output pin; a tie has no input
PINS = {"bu_inv1": ("A", "Y"), "sg13g2_inv_1": ("A", "Y"),
        "bu_buf2": ("A", "X"), "sg13g2_buf_2": ("A", "X"),
        "bu_tiehi": (None, "HI"), "sg13g2_tiehi": (None, "L_HI"),
        "bu_tielo": (None, "LO"), "sg13g2_tielo": (None, "L_LO")}
INVERTERS = ("bu_inv1", "sg13g2_inv_1")
GATES = tuple(cell for cell in CELLS if PINS[cell][0])

# Stimulus: one input rise, then one fall, each with 900 ps to settle
STEP = 0.5e-12
STOP = 2.05e-9
EDGE = 40e-12
WINDOWS = ((50e-12, 1.05e-9), (1.05e-9, 2.05e-9))
AC_FREQ = 1e9
SWEEP_STEP = 0.005

# The hand FO4 must land within this factor of the simulated one, so a factor of 2 shows.
HAND_FACTOR = 1.5

FIGURES = {
    "area_um2": ("area", "um2", "{:.3f}", "LEF SIZE"),
    "cin_ff": ("input capacitance", "fF", "{:.3f}", "tran"),
    "fo4_rise_ps": ("FO4 delay, output rise", "ps", "{:.1f}", "tran"),
    "fo4_fall_ps": ("FO4 delay, output fall", "ps", "{:.1f}", "tran"),
    "energy_fj": ("energy per transition at FO4", "fJ", "{:.2f}", "tran"),
    "leak_a0_pw": ("leakage, A = 0", "pW", "{:.1f}", "op"),
    "leak_a1_pw": ("leakage, A = 1", "pW", "{:.1f}", "op"),
    "leak_pw": ("leakage", "pW", "{:.1f}", "op"),
}
PRINTED = re.compile(r"^(\w+) = (\S+)$")


class CompareError(Exception):
    """A figure could not be read, or a run did not complete."""


def run_tool(command, cwd, env=None):
    try:
        return subprocess.run(command, cwd=cwd, capture_output=True, text=True, env=env)
    except OSError as error:
        raise CompareError(f"cannot run {command[0]}: {error}") from error


# Areas

def lef_area(path, cell):
    """SIZE of one MACRO in um2."""
    try:
        return area_table.macro_area_um2(path, cell)
    except OSError as error:
        raise CompareError(f"cannot read {path}: {error}") from error
    except ValueError as error:
        raise CompareError(str(error)) from error


def areas(our_lef=os.path.join(ROOT, "lef"), kit_lef=KIT_LEF):
    found = {}
    for ours, kit in PAIRS:
        found[ours] = lef_area(os.path.join(our_lef, f"{ours}.lef"), ours)
        found[kit] = lef_area(kit_lef, kit)
    return found


# Netlists

def extract(folder):
    """{cell: subckt text} of Magic's extracted netlists, by `signoff extract`."""
    run = run_tool(["signoff", "extract", CONFIG, *CELLS, "--to", folder], ROOT)
    if run.returncode != 0:
        raise CompareError(f"signoff extract failed:\n{run.stdout}{run.stderr}")
    netlists = {}
    for cell in CELLS:
        path = os.path.join(folder, f"{cell}.spice")
        try:
            text = open(path).read()
        except OSError as error:
            raise CompareError(f"signoff extract wrote no {path}") from error
        netlists[cell] = subckt(text, cell)
    return netlists


def subckt(text, cell):
    name = re.escape(cell)
    match = re.search(rf"^\.subckt {name} .*?^\.ends {name}[ \t]*$", text, re.M | re.S | re.I)
    if not match:
        raise CompareError(f"no subcircuit {cell} in its extracted netlist")
    return match.group(0)


def instance(name, cell, netlist, input_node, output_node, supply):
    """One X line of the cell. VSS and our VBIAS go to ground."""
    ports = netlist.splitlines()[0].split()[2:]
    pin_in, pin_out = PINS[cell]
    if pin_out not in ports or (pin_in and pin_in not in ports):
        raise CompareError(f"{cell}: ports {' '.join(ports)} lack {pin_in} or {pin_out}")
    rules = {pin_in: input_node, pin_out: output_node, "VDD": supply, "VSS": "0", "VBIAS": "0"}
    nodes = []
    for port in ports:
        if port not in rules:
            raise CompareError(f"{cell}: no rule for port {port}")
        nodes.append(rules[port])
    return f"X{name} {' '.join(nodes)} {cell}"


# Testbench

def fo4_tree(cell, netlist):
    """Two shaping stages, the cell under test and one load stage, each driving four copies."""
    lines = [f"* {cell} at FO4"]
    driver = "src"
    for stage in ("s0", "s1", "dut", "load"):
        output = f"{cell}_{stage}"
        if stage == "dut":
            lines.append(f"Vsense_{cell} {driver} {cell}_a 0")
            lines.append(f"Vdut_{cell} {cell}_vdut 0 {{vdd}}")
            lines.append(instance(f"{cell}_dut", cell, netlist, f"{cell}_a", output, f"{cell}_vdut"))
        else:
            lines.append(instance(f"{cell}_{stage}", cell, netlist, driver, output, "vdd"))
        sides = 4 if stage == "load" else 3
        lines += [instance(f"{cell}_{stage}_{k}", cell, netlist, output, f"{cell}_{stage}_{k}", "vdd")
                  for k in range(1, sides + 1)]
        driver = output
    return lines


def states(cell):
    return ("a0", "a1") if PINS[cell][0] else ("tie",)


def leakage_cells(cell, netlist):
    """One copy per input state on its own supply, output open."""
    lines = []
    for state in states(cell):
        held = {"a0": "0", "a1": "vdd", "tie": None}[state]
        lines.append(f"Vleak_{cell}_{state} {cell}_vleak_{state} 0 {{vdd}}")
        lines.append(instance(f"{cell}_leak_{state}", cell, netlist, held, f"{cell}_leak_{state}",
                              f"{cell}_vleak_{state}"))
    return lines


def hand_cells(cell, netlist):
    """The inverter with its output held by sweep_n (NMOS on) and by sweep_p (PMOS on)."""
    return [f"Vrn_{cell} sweep_n {cell}_rn 0",
            instance(f"{cell}_rn", cell, netlist, "vdd", f"{cell}_rn", "vdd"),
            f"Vrp_{cell} sweep_p {cell}_rp 0",
            instance(f"{cell}_rp", cell, netlist, "0", f"{cell}_rp", "vdd")]


def vectors(cell):
    """Every vector the deck prints for one cell."""
    names = [f"leak_{state}" for state in states(cell)]
    if cell in GATES:
        names += ["fo4_rise", "fo4_fall", "qin_1", "qin_2", "qdd_1", "qdd_2"]
    if cell in INVERTERS:
        names += ["cout_fall", "cout_rise", "rn", "rp"]
    return [f"{name}_{cell}" for name in names]


def measurements(cell, vdd):
    half = f"{vdd / 2:g}"
    input_for_rise, input_for_fall = ("fall", "rise") if cell in INVERTERS else ("rise", "fall")
    lines = []
    for number, (start, stop) in enumerate(WINDOWS, 1):
        lines.append(f"meas tran qin_{number}_{cell} integ i(vsense_{cell}) from={start:g} to={stop:g}")
        lines.append(f"meas tran qdd_{number}_{cell} integ i(vdut_{cell}) from={start:g} to={stop:g}")
    lines.append(f"meas tran fo4_rise_{cell} trig v({cell}_a) val={half} {input_for_rise}=1 "
                 f"targ v({cell}_dut) val={half} rise=1")
    lines.append(f"meas tran fo4_fall_{cell} trig v({cell}_a) val={half} {input_for_fall}=1 "
                 f"targ v({cell}_dut) val={half} fall=1")
    return lines


def deck(corner, netlists):
    process, vdd, temp = CORNERS[corner]
    models = os.path.join(NGSPICE, "models", "cornerMOSlv.lib")
    delay = 2 * WINDOWS[0][0]
    width = WINDOWS[1][0] - delay - EDGE
    lines = [f"* row cells beside the kit's at {corner}",
             f".lib {models} mos_{process}",
             f".temp {temp}",
             f".param vdd={vdd:.2f}",
             "* gmin far below the default: 1e-12 S would add about 1 pA per node to the leakage",
             ".option gmin=1e-18",
             "",
             "Vdd vdd 0 {vdd}",
             f"Vsrc src 0 pulse(0 {{vdd}} {delay:g} {EDGE:g} {EDGE:g} {width:g} {2 * STOP:g})",
             "Vswn sweep_n 0 dc {vdd/2} ac 1",
             "Vswp sweep_p 0 dc {vdd/2} ac 1",
             ""]
    for cell in CELLS:
        lines += netlists[cell].splitlines() + [""]
    for cell in GATES:
        lines += fo4_tree(cell, netlists[cell]) + [""]
    for cell in CELLS:
        lines += leakage_cells(cell, netlists[cell])
    lines.append("")
    for cell in INVERTERS:
        lines += hand_cells(cell, netlists[cell])

    lines += ["", ".control", "set num_threads=1", "", "op"]
    for cell in CELLS:
        for state in states(cell):
            lines += [f"let leak_{state}_{cell} = -i(vleak_{cell}_{state})", f"print leak_{state}_{cell}"]

    lines += ["", f"ac lin 1 {AC_FREQ:g} {AC_FREQ:g}"]
    for cell in INVERTERS:
        for edge, source in (("fall", "vrn"), ("rise", "vrp")):
            lines += [f"let cout_{edge}_{cell} = imag(i({source}_{cell})) / (2 * pi * {AC_FREQ:g})",
                      f"print cout_{edge}_{cell}"]

    lines += ["", "* on-resistance over the half swing: output from vdd down to vdd/2, then from 0 up",
              f"dc vswn {vdd / 2:g} {vdd:g} {SWEEP_STEP:g}"]
    for cell in INVERTERS:
        lines += [f"let rn_{cell} = mean(v(sweep_n) / i(vrn_{cell}))", f"print rn_{cell}"]
    lines.append(f"dc vswp 0 {vdd / 2:g} {SWEEP_STEP:g}")
    for cell in INVERTERS:
        lines += [f"let rp_{cell} = mean(({vdd:g} - v(sweep_p)) / (-i(vrp_{cell})))", f"print rp_{cell}"]

    lines += ["", f"tran {STEP:g} {STOP:g} 0 {STEP:g}"]
    for cell in GATES:
        lines += measurements(cell, vdd)
        lines += [f"print {name}_{cell}" for name in ("fo4_rise", "fo4_fall", "qin_1", "qin_2", "qdd_1", "qdd_2")]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# Runs

def parse_printed(text, names):
    """{name: value} from ngspice's `print` lines; every name exactly once, each a finite number."""
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise CompareError(f"ngspice printed {name} twice")
        try:
            number = float(value)
        except ValueError as error:
            raise CompareError(f"ngspice printed {name} = {value}") from error
        if not math.isfinite(number):
            raise CompareError(f"ngspice printed {name} = {value}")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise CompareError(f"ngspice printed no {', '.join(missing)}")
    return found


def read_output(text, names):
    """The printed vectors of one run. A failed measurement or any error line fails it."""
    bad = [line.strip() for line in text.splitlines() if re.search(r"error|failed", line, re.I)]
    if bad:
        raise CompareError("ngspice: " + "; ".join(bad[:5]))
    return parse_printed(text, names)


def run_ngspice(folder, text, names):
    """Write vs_kit.sp beside the kit's .spiceinit, run it, keep its output in vs_kit.out."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "vs_kit.sp"), "w") as f:
        f.write(text)
    shutil.copy(os.path.join(NGSPICE, ".spiceinit"), folder)
    run = run_tool(["ngspice", "-b", "vs_kit.sp"], folder, env=dict(os.environ, PDK="ihp-sg13g2"))
    output = run.stdout + run.stderr
    with open(os.path.join(folder, "vs_kit.out"), "w") as f:
        f.write(output)
    if run.returncode != 0:
        raise CompareError(f"ngspice exited {run.returncode} in {folder}:\n{output[-2000:]}")
    return read_output(output, names)


def all_vectors():
    return [name for cell in CELLS for name in vectors(cell)]


def figures(printed, corner):
    """{cell: {figure: value}} in the report's units from one run's printed vectors."""
    vdd = CORNERS[corner][1]
    table = {}
    for cell in CELLS:
        value = {name[:-len(cell) - 1]: printed[name] for name in vectors(cell)}
        row = {}
        if cell in GATES:
            row["cin_ff"] = (abs(value["qin_1"]) + abs(value["qin_2"])) / 2 / vdd * 1e15
            row["fo4_rise_ps"] = value["fo4_rise"] * 1e12
            row["fo4_fall_ps"] = value["fo4_fall"] * 1e12
            row["energy_fj"] = -(value["qdd_1"] + value["qdd_2"]) / 2 * vdd * 1e15
            row["leak_a0_pw"] = value["leak_a0"] * vdd * 1e12
            row["leak_a1_pw"] = value["leak_a1"] * vdd * 1e12
        else:
            row["leak_pw"] = value["leak_tie"] * vdd * 1e12
        if cell in INVERTERS:
            row.update(rn_ohm=value["rn"], rp_ohm=value["rp"],
                       cout_fall_ff=value["cout_fall"] * 1e15, cout_rise_ff=value["cout_rise"] * 1e15)
        table[cell] = row
    return table


def simulate(corner, netlists, folder):
    return figures(run_ngspice(folder, deck(corner, netlists), all_vectors()), corner)


def collect(workdir, corners=tuple(CORNERS)):
    """Areas and {corner: {cell: figures}}; the corners run on two workers, one folder each."""
    netlists = extract(os.path.join(workdir, "extracted"))
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        runs = {corner: pool.submit(simulate, corner, netlists, os.path.join(workdir, corner))
                for corner in corners}
        sims = {corner: run.result() for corner, run in runs.items()}
    return areas(), sims


# Hand estimate

def hand_fo4(row):
    """{edge: (step, input 10-90 %, estimate)} in ps for an inverter at FO4.

    The step response is ln 2 R C. The input comes from the same inverter at
    the same load on the opposite edge, whose 10-90 % time is ln 9 R C, and
    the slope is added as sqrt(step^2 + (t_in / 2)^2).
    """
    load = {"rise": 4 * row["cin_ff"] + row["cout_rise_ff"], "fall": 4 * row["cin_ff"] + row["cout_fall_ff"]}
    resistance = {"rise": row["rp_ohm"], "fall": row["rn_ohm"]}
    found = {}
    for edge, other in (("rise", "fall"), ("fall", "rise")):
        step = math.log(2) * resistance[edge] * load[edge] * 1e-3
        slope = math.log(9) * resistance[other] * load[other] * 1e-3
        found[edge] = (step, slope, math.hypot(step, slope / 2))
    return found


def within_factor(simulated, hand, factor=HAND_FACTOR):
    if not (simulated > 0 and hand > 0):
        raise CompareError(f"delays {simulated} and {hand} ps are not both positive")
    return 1 / factor <= simulated / hand <= factor


# Report

def ratio(ours, kit, what):
    if ours is None or kit is None:
        raise CompareError(f"{what}: a figure is missing")
    if kit == 0:
        raise CompareError(f"{what}: the kit's figure is zero")
    return ours / kit


def rows(area, sims):
    """(ours, kit, figure, {corner: (ours, kit, ratio)}) for every figure of every pair."""
    table = []
    for ours, kit in PAIRS:
        what = f"area of {ours} / {kit}"
        shared = (area.get(ours), area.get(kit), ratio(area.get(ours), area.get(kit), what))
        table.append((ours, kit, "area_um2", {corner: shared for corner in sims}))
        names = [name for name in FIGURES if any(name in sim.get(ours, {}) for sim in sims.values())]
        if not names:
            raise CompareError(f"no figures of {ours}")
        for name in names:
            values = {}
            for corner, sim in sims.items():
                mine, theirs = sim.get(ours, {}).get(name), sim.get(kit, {}).get(name)
                values[corner] = (mine, theirs, ratio(mine, theirs, f"{name} of {ours} / {kit} at {corner}"))
            table.append((ours, kit, name, values))
    return table


def report(area, sims):
    corners = list(sims)
    lines = [
        "# Row cells beside the kit's",
        "",
        "Generated by `build/venv/bin/python reports/vs_kit.py`; do not edit.",
        "",
        "Each of our logic row cells is set beside its counterpart in the kit's standard cell library. "
        "Both sides are Magic's extracted netlists from `signoff extract signoff/bulkrow.toml CELL` "
        "(wiring capacitance, no resistance), and both run in the same ngspice deck with the kit's PSP "
        "models from `cornerMOSlv.lib`. The script writes one deck per corner as `CORNER/vs_kit.sp` and "
        "runs `ngspice -b vs_kit.sp` there beside the kit's `.spiceinit`. With `--keep DIR` those folders "
        "stay under DIR. VBIAS of our cells is tied to ground. It only feeds through, so its wiring "
        "capacitance counts as load to ground, as it will on the bias rail.",
        "",
        "The FO4 testbench builds a chain of copies of the cell. An ideal source with "
        f"{EDGE * 1e12:.0f} ps edges drives two shaping stages, then the cell under test, then a load "
        "stage, and every stage in the chain drives three more copies beside the next one, so each sees "
        "a fanout of four and the input edge is the cell's own. Delays run from the 50 % crossing of "
        "the input to that of the output. The transient is "
        f"`tran {STEP * 1e12:g}p {STOP * 1e9:g}n 0 {STEP * 1e12:g}p`, one input rise and one input fall.",
        "",
        "Input capacitance is the charge drawn by the input pin over a whole edge divided by the supply, "
        "averaged over the two edges, so the gate-to-output overlap counts twice, as in a switching chain. "
        "Energy per transition is half of what the cell's own supply delivers over one rise and one fall "
        "of its output, load included. Leakage is the supply current times the supply of a separate copy "
        "with its input held at each state and its output open, from an `op` with gmin at 1e-18 S. "
        "Areas are the MACRO SIZE in `lef/CELL.lef` and in the kit's "
        "`libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef`. Our row is 4.20 um high and the kit's 3.78 um, "
        "so equal widths give a ratio of 1.111.",
        "",
        "| corner | models | supply | temperature |",
        "|---|---|---|---|",
    ]
    for corner in corners:
        process, vdd, temp = CORNERS[corner]
        lines.append(f"| {corner} | `mos_{process}` | {vdd:.2f} V | {temp} C |")
    lines += ["", "| ours | kit | figure | unit | run | " + " | ".join(
        f"{corner} ours | kit | ours / kit" for corner in corners) + " |",
        "|---|---|---|---|---|" + "---|---|---|" * len(corners)]
    for ours, kit, name, values in rows(area, sims):
        label, unit, form, run = FIGURES[name]
        cells = [f"{form.format(values[corner][0])} | {form.format(values[corner][1])} | {values[corner][2]:.3f}"
                 for corner in corners]
        lines.append(f"| {ours} | {kit} | {label} | {unit} | {run} | " + " | ".join(cells) + " |")

    lines += [
        "",
        "## FO4 against a hand estimate",
        "",
        "As a check on the FO4 testbench we estimate the inverters' delay by hand from the same deck. "
        "The load is four of the input capacitances above plus the driver's own output capacitance. "
        f"The output capacitance is the imaginary part of the output current at {AC_FREQ / 1e9:g} GHz "
        "(`ac`), with the output held at half the supply and the input as during that edge. The "
        "on-resistance is V/I of the conducting transistor averaged over the output's half swing "
        f"(`dc`, {SWEEP_STEP * 1e3:g} mV steps). The step response is ln 2 R C. The input edge comes from "
        "the same inverter on the opposite edge, with a 10-90 % time of ln 9 R C, and we add it as "
        "sqrt(step^2 + (t_in / 2)^2). The test requires the simulated delay within a factor of "
        f"{HAND_FACTOR:g} of the estimate either way, so a factor of 2 in R or C would fail it.",
        "",
        "| corner | cell | output | R_on (kohm) | Cout (fF) | 4 Cin (fF) | step (ps) | t_in (ps) "
        "| estimate (ps) | simulated (ps) | simulated / estimate |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in corners:
        for cell in INVERTERS:
            row = sims[corner][cell]
            hand = hand_fo4(row)
            for edge, resistance in (("rise", "rp_ohm"), ("fall", "rn_ohm")):
                step, slope, estimate = hand[edge]
                simulated = row[f"fo4_{edge}_ps"]
                lines.append(f"| {corner} | {cell} | {edge} | {row[resistance] / 1e3:.2f} "
                             f"| {row[f'cout_{edge}_ff']:.3f} | {4 * row['cin_ff']:.3f} | {step:.1f} "
                             f"| {slope:.1f} | {estimate:.1f} | {simulated:.1f} | {simulated / estimate:.2f} |")
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(
        description="Extract our row cells and the kit's counterparts with Magic, run them side by side "
                    "in one ngspice deck per corner, and write the Markdown report.")
    parser.add_argument("--out", default=os.path.join(ROOT, "reports", "vs_kit.md"),
                        help="report to write (default: reports/vs_kit.md)")
    parser.add_argument("--keep", metavar="DIR",
                        help="run in DIR and keep the netlists, decks and ngspice output there")
    args = parser.parse_args(argv[1:])
    if args.keep:
        area, sims = collect(os.path.abspath(args.keep))
    else:
        with tempfile.TemporaryDirectory(dir=os.path.join(ROOT, "build")) as workdir:
            area, sims = collect(workdir)
    text = report(area, sims)
    tmp = args.out + ".tmp"
    with open(tmp, "w") as f:
        f.write(text)
    os.replace(tmp, args.out)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except CompareError as error:
        sys.exit(f"vs_kit: {error}")
