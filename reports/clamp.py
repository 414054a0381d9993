"""reports/clamp.md: bu_clamp's area and off leakage beside the kit's rail clamp of sg13g2_IOPadVdd."""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile

import klayout.db as kdb

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CORNERS = {"typ_1p20V_27C": ("tt", 1.20), "slow_1p08V_125C": ("ss", 1.08)}
TEMPS = (-40, 27, 125, 150)
CLAMP = "sg13g2_Clamp_N43N43D4R"
RESISTOR = "sg13g2_RCClampResistor"
INVERTER = "sg13g2_RCClampInverter"
PAD_CELL = "sg13g2_IOPadVdd"
OUR_LEF = os.path.join(ROOT, "lef", "bu_clamp.lef")
OUR_PEX = os.path.join(ROOT, "build", "pex", "bu_clamp.spice")
FIGURES = ("ours_ua", "kit_bare_ua", "kit_rc_ua")


class ReportError(Exception):
    """An input is missing or unreadable, or a run failed."""


def kit(*parts):
    if not os.environ.get("PDK_ROOT"):
        raise ReportError("PDK_ROOT is not set")
    return os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", *parts)


def kit_io(*parts):
    return kit("libs.ref", "sg13g2_io", *parts)


def models():
    return kit("libs.tech", "ngspice", "models")


def read_text(path, what):
    if not os.path.isfile(path):
        raise ReportError(f"{path}: no such {what}")
    with open(path) as f:
        return f.read()


# Areas

def lef_size_um(path, macro):
    """(width, height) of a LEF macro's SIZE statement."""
    text = read_text(path, "LEF")
    match = re.search(rf"^MACRO {macro}\s*$(.*?)^END {macro}\s*$", text, re.M | re.S)
    if not match:
        raise ReportError(f"{path}: no MACRO {macro}")
    sizes = re.findall(r"^\s*SIZE\s+(.*?)\s*;", match.group(1), re.M)
    if len(sizes) != 1:
        raise ReportError(f"{path}: MACRO {macro} has {len(sizes)} SIZE statements, not one")
    words = sizes[0].split()
    try:
        if len(words) != 3 or words[1] != "BY":
            raise ValueError
        width, height = float(words[0]), float(words[2])
    except ValueError:
        raise ReportError(f"{path}: MACRO {macro}: unreadable SIZE {sizes[0]}") from None
    if not (width > 0 and height > 0):
        raise ReportError(f"{path}: MACRO {macro}: SIZE {sizes[0]} is empty")
    return width, height


def gds_sizes_um(path, cells):
    """{cell: (width, height)} of GDS cells' bounding boxes over every layer."""
    if not os.path.isfile(path):
        raise ReportError(f"{path}: no such GDS")
    layout = kdb.Layout()
    layout.read(path)
    sizes = {}
    for cell in cells:
        if not layout.has_cell(cell):
            raise ReportError(f"{path}: no cell {cell}")
        box = layout.cell(cell).dbbox()
        if box.empty():
            raise ReportError(f"{path}: cell {cell} is empty")
        sizes[cell] = (box.width(), box.height())
    return sizes


def areas():
    """[(cell, source, width, height)] of bu_clamp and the kit cells that make up the rail clamp."""
    rows = [("bu_clamp", "SIZE in `lef/bu_clamp.lef`", *lef_size_um(OUR_LEF, "bu_clamp"))]
    cells = (CLAMP, RESISTOR, INVERTER)
    sizes = gds_sizes_um(kit_io("gds", "sg13g2_io.gds"), cells)
    rows += [(cell, "bounding box in the kit's `sg13g2_io.gds`", *sizes[cell]) for cell in cells]
    pad = lef_size_um(kit_io("lef", "sg13g2_io.lef"), PAD_CELL)
    rows.append((PAD_CELL, "SIZE in the kit's `sg13g2_io.lef`", *pad))
    return rows


# Netlists

def length_um(text, where):
    """A length written as 4.4um or 168u, in um."""
    match = re.fullmatch(r"(\d+(?:\.\d*)?(?:e[+-]?\d+)?)(um|u)", text, re.I)
    if not match:
        raise ReportError(f"{where}: unreadable length {text}")
    return float(match.group(1))


def subcircuits(path):
    """{name: (ports, text)} of every subcircuit in a SPICE file, continuation lines joined."""
    text = re.sub(r"\n\+", " ", read_text(path, "kit netlist"))
    found = {}
    for match in re.finditer(r"^\.subckt (\S+)([^\n]*)$(.*?)^\.ends\b[^\n]*$", text, re.M | re.S | re.I):
        name, header = match.group(1), match.group(2).split()
        ports = [word for word in header if "=" not in word]
        found[name] = (ports, match.group(0))
    return found


def instance_cell(line):
    """The subcircuit an X line calls: its last word that is no parameter."""
    words = [word for word in line.split() if "=" not in word]
    return words[-1] if len(words) > 1 else None


def kit_cells(path):
    """{cell: ports} of the kit's clamp and trigger cells, and their ngspice text with what they call.

    The guard rings they call come along. The report says that these hold no device, so a ring
    that holds one is refused. The resistors' substrate (sub!) is tied to ground."""
    cells = subcircuits(path)
    wanted = [CLAMP, RESISTOR, INVERTER]
    for cell in wanted:
        if cell not in cells:
            raise ReportError(f"{path}: no subcircuit {cell}")
    called = []
    for cell in wanted:
        for line in cells[cell][1].splitlines():
            name = instance_cell(line) if line[:1].lower() == "x" else None
            if name in cells and name not in called and name not in wanted:
                called.append(name)
    for name in called:
        body = cells[name][1].splitlines()[1:-1]
        if any(line.strip() and not line.startswith("*") for line in body):
            raise ReportError(f"{path}: {name} holds devices, and the report counts none in guard rings")
    text = "\n".join(cells[name][1] for name in called + wanted)
    text = re.sub(r"\[(\d+)\]", r"_\1", text).replace("sub!", "0")
    return {cell: cells[cell][0] for cell in wanted}, text


def transistors(path, cell, device):
    """(count, total width, sorted lengths) of one device kind in a kit subcircuit, in um."""
    lines = subcircuits(path)[cell][1].splitlines()
    widths, lengths = [], set()
    for line in lines:
        if line[:1].lower() != "x" or instance_cell(line) != device:
            continue
        values = dict(word.split("=", 1) for word in line.split() if "=" in word)
        if "w" not in values or "l" not in values:
            raise ReportError(f"{path}: {cell}: no w or l in: {line}")
        widths.append(length_um(values["w"], f"{path}: {cell}"))
        lengths.add(length_um(values["l"], f"{path}: {cell}"))
    if not widths:
        raise ReportError(f"{path}: {cell} holds no {device}")
    return len(widths), sum(widths), sorted(lengths)


def model_size_um(path, cell):
    """(w, l) that the kit's model subcircuit of an ESD clamp takes by default."""
    cells = subcircuits(path)
    if cell not in cells:
        raise ReportError(f"{path}: no subcircuit {cell}")
    header = cells[cell][1].splitlines()[0]
    values = dict(word.split("=", 1) for word in re.sub(r"\s*=\s*", "=", header).split() if "=" in word)
    if "w" not in values or "l" not in values:
        raise ReportError(f"{path}: {cell} sets no w or l")
    return length_um(values["w"], f"{path}: {cell}"), length_um(values["l"], f"{path}: {cell}")


def instance(name, cell, ports, nets):
    """An X line that connects each port of the cell by name."""
    unknown = sorted(set(nets) - set(ports))
    missing = [port for port in ports if port not in nets]
    if unknown or missing:
        raise ReportError(f"{cell} has ports {' '.join(ports)}: unknown {unknown}, unconnected {missing}")
    return f"{name} {' '.join(nets[port] for port in ports)} {cell}"


# Decks

def deck(process, vdd, ports, cells_text, pex=OUR_PEX):
    """One corner: bu_clamp as benches/clamp.sp places it, the kit clamp alone and with its trigger."""
    if not os.path.isfile(pex):
        raise ReportError(f"{pex}: no such kpex netlist (make build/pex/bu_clamp.spice)")
    lib = models()
    bare = instance("XBARE", CLAMP, ports[CLAMP], {"iovss": "0", "iovdd": "vbare", "pad": "vbare", "gate": "0"})
    clamp = instance("XCLAMP", CLAMP, ports[CLAMP], {"iovss": "0", "iovdd": "vrc", "pad": "vrc", "gate": "ngate"})
    resistor = instance("XRES", RESISTOR, ports[RESISTOR], {"pin1": "vrc", "pin2": "rescap"})
    inverter = instance("XINV", INVERTER, ports[INVERTER],
                        {"supply": "vrc", "ground": "0", "in": "rescap", "out": "ngate"})
    temps = " ".join(str(temp) for temp in TEMPS)
    return f"""* bu_clamp and the kit's rail clamp, off at {vdd} V, {process}
.lib {lib}/cornerMOSlv.lib mos_{process}
.lib {lib}/cornerMOShv.lib mos_{process}
.lib {lib}/cornerRES.lib res_typ
.lib {lib}/cornerDIO.lib dio_{process}
.include {pex}
{cells_text}

* bu_clamp as benches/clamp.sp places it
XOURS vours 0 bu_clamp
VOURS vours 0 {vdd}

* the kit clamp alone, its gate on its source
{bare}
VBARE vbare 0 {vdd}

* the kit clamp with its RC trigger
{clamp}
{resistor}
{inverter}
VRC vrc 0 {vdd}

.control
set num_threads=1
foreach celsius {temps}
  option temp=$celsius
  op
  let ours_ua = -i(vours) * 1e6
  let kit_bare_ua = -i(vbare) * 1e6
  let kit_rc_ua = -i(vrc) * 1e6
  print ours_ua kit_bare_ua kit_rc_ua
end
.endc
.end
"""


def parse_run(text):
    """{temp: {figure: value}} from one deck's output: every temperature in order, every figure once."""
    bad = [line.strip() for line in text.splitlines() if re.search(r"error|failed|singular", line, re.I)]
    if bad:
        raise ReportError("ngspice: " + "; ".join(bad[:5]))
    parts = re.split(r"^Doing analysis at TEMP = (\S+) .*$", text, flags=re.M)
    temps = [float(value) for value in parts[1::2]]
    if temps != [float(temp) for temp in TEMPS]:
        raise ReportError(f"ngspice ran at {temps} C, not at {list(TEMPS)} C")
    table = {}
    for temp, block in zip(TEMPS, parts[2::2]):
        row = {}
        for name in FIGURES:
            found = re.findall(rf"^{name} = (.*)$", block, re.M)
            if len(found) != 1:
                raise ReportError(f"ngspice printed {name} {len(found)} times at {temp} C")
            try:
                value = float(found[0])
            except ValueError:
                raise ReportError(f"ngspice printed {name} = {found[0]} at {temp} C") from None
            # an off clamp draws current from the supply, never into it
            if not math.isfinite(value) or value <= 0:
                raise ReportError(f"ngspice printed {name} = {found[0]} at {temp} C")
            row[name] = value
        table[temp] = row
    return table


def run_deck(folder, text):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "clamp.sp"), "w") as f:
        f.write(text)
    shutil.copy(os.path.join(kit("libs.tech", "ngspice"), ".spiceinit"), folder)
    try:
        run = subprocess.run(["ngspice", "-b", "clamp.sp"], cwd=folder, capture_output=True, text=True,
                             env=dict(os.environ, PDK="ihp-sg13g2"))
    except OSError as error:
        raise ReportError(f"cannot run ngspice: {error}") from None
    output = run.stdout + run.stderr
    with open(os.path.join(folder, "clamp.out"), "w") as f:
        f.write(output)
    if run.returncode != 0:
        raise ReportError(f"ngspice exited {run.returncode} in {folder}:\n{output[-2000:]}")
    return parse_run(output)


# Report

def collect(workdir):
    sizes = areas()
    spice = kit_io("spice", "sg13g2_io.spi")
    ports, cells_text = kit_cells(spice)
    devices = {"ours": model_size_um(os.path.join(models(), "sg13g2_moslv_mod.lib"), "nmoscl_2"),
               "kit": transistors(spice, CLAMP, "sg13_hv_nmos")}
    leakage = {}
    for corner, (process, vdd) in CORNERS.items():
        leakage[corner] = run_deck(os.path.join(workdir, corner), deck(process, vdd, ports, cells_text))
    return sizes, devices, leakage


def report(sizes, devices, leakage):
    our_w, our_l = devices["ours"]
    count, kit_w, kit_l = devices["kit"]
    kit_lengths = " and ".join(f"{value:g}" for value in kit_l)
    lines = [
        "<!-- Generated by `build/venv/bin/python reports/clamp.py`; do not edit. -->",
        "# bu_clamp beside the kit's rail clamp", "",
        f"bu_clamp is one kit nmoscl_2 between VDD and VSS (W {our_w:g} um, L {our_l:g} um, as the kit's model "
        "subcircuit sets them). Its gate is tied to its source inside the model, so it is always off "
        "at DC. The kit protects its core supply with sg13g2_IOPadVdd. There the clamp transistor cell "
        f"{CLAMP} ({count} sg13_hv_nmos, W {kit_w:g} um in all, L {kit_lengths} um) is driven by an RC "
        f"trigger. {RESISTOR} (a chain of rppd) feeds the input of {INVERTER}, whose output is the clamp's "
        "gate. At DC the resistor holds the inverter's input at VDD, so the inverter holds the gate low "
        "and the clamp is off.", "",
        "## Area", "",
        "The kit's cells are measured by their bounding box over every layer, guard rings included. "
        "The pad cell sg13g2_IOPadVdd holds all three of them and the pad's own guard ring.", "",
        "| cell | measured | width (um) | height (um) | area (um2) |",
        "|---|---|---|---|---|"]
    for cell, source, width, height in sizes:
        lines.append(f"| {cell} | {source} | {width:.2f} | {height:.2f} | {width * height:.1f} |")
    lines += [
        "", "## Off leakage", "",
        "Each figure is the current that the supply delivers into the clamp's VDD at DC. All three "
        "circuits run in one ngspice deck per corner. The deck loads the kit's cornerMOSlv.lib, "
        "cornerMOShv.lib and cornerDIO.lib at the corner's process and cornerRES.lib at res_typ, as "
        "signoff does for its benches, and runs one `op` per temperature. ngspice's default tolerances "
        "hold (abstol 1 pA), so a figure under 1e-6 uA gives its order of magnitude rather than three "
        "digits.", "",
        "- bu_clamp is `build/pex/bu_clamp.spice` as `benches/clamp.sp` places it. The figure is "
        "nmoscl_2's whole terminal current at VDD as the kit's PSP model gives it, channel and drain "
        "junction alike. The extracted capacitors carry none at DC.",
        f"- The kit clamp alone is {CLAMP} from the kit's `sg13g2_io.spi` with pad at VDD and gate "
        "and iovss at VSS. The figure is its transistors' whole terminal current at VDD. Its gate "
        "diode (dantenna) has no bias.",
        f"- The kit clamp with its RC trigger adds {RESISTOR} from VDD to the inverter's input and "
        f"{INVERTER} supplied from VDD, as sg13g2_IOPadVdd wires them. This adds the off current of "
        "the inverter's PMOS and the current into the inverter's input.",
        "- Neither kit figure holds a guard ring or a well diode. The kit's netlist draws its guard rings "
        "as empty subcircuits and has no diode from the PMOS's NWell to the substrate. The clamp cell's iovdd only reaches its outer guard ring, "
        "and it is tied to VDD. The resistors' substrate is tied to VSS.", "",
        "| corner | T (C) | VDD (V) | bu_clamp (uA) | kit clamp alone (uA) | kit clamp with RC trigger (uA) |",
        "|---|---|---|---|---|---|"]
    for corner, (_process, vdd) in CORNERS.items():
        for temp in TEMPS:
            row = leakage[corner][temp]
            lines.append(f"| {corner} | {temp} | {vdd:.2f} | {row['ours_ua']:.4g} | {row['kit_bare_ua']:.3g} "
                         f"| {row['kit_rc_ua']:.3g} |")
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(
        description="Measure the area and the off leakage of bu_clamp and of the kit's rail clamp "
                    "(sg13g2_IOPadVdd) at both CI corners, and write the Markdown report.")
    parser.add_argument("out", nargs="?", default=os.path.join(ROOT, "reports", "clamp.md"))
    parser.add_argument("--keep", metavar="DIR", help="run in DIR and keep the decks and outputs there")
    args = parser.parse_args(argv[1:])
    if args.keep:
        found = collect(os.path.abspath(args.keep))
    else:
        os.makedirs(os.path.join(ROOT, "build"), exist_ok=True)
        with tempfile.TemporaryDirectory(dir=os.path.join(ROOT, "build")) as workdir:
            found = collect(workdir)
    text = report(*found)
    tmp = args.out + ".tmp"
    with open(tmp, "w") as f:
        f.write(text)
    os.replace(tmp, args.out)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except ReportError as error:
        sys.exit(f"clamp.py: {error}")
