"""reports/esd.md: bu_esdin_diff's figures at the CI corners beside the kit IO cell's diodes."""
import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "char"))
import esd_hand  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CORNERS = {"typ_1p20V_27C": ("tt", 1.20), "slow_1p08V_125C": ("ss", 1.08)}
TEMPS = (-40, 27, 125, 150)
RESULT = re.compile(r"^(\S+) (\S+) temp=(\S+): (.*)$")
KIT_CELLS = ("sg13g2_DCPDiode", "sg13g2_DCNDiode")
FIGURES = ("leak_p_na", "leak_n_na", "cadd_p_ff", "cadd_n_ff", "cmis_pct", "delay_add_ps")


def parse_sim(text):
    """{(bench, corner, temp): {figure: [values]}} from the output of `signoff sim`."""
    found = {}
    for line in text.splitlines():
        match = RESULT.match(line)
        if not match:
            continue
        bench, corner, temp, items = match.groups()
        values = {}
        for item in items.split(", "):
            name, equals, value = item.partition("=")
            if not equals:
                raise ValueError(f"unparsed figure {item!r} in: {line}")
            low, _, high = value.partition("..")
            values[name] = [float(low)] + ([float(high)] if high else [])
        found[(bench, corner, float(temp))] = values
    return found


def our_figures(corner):
    run = subprocess.run(["signoff", "sim", "signoff/bulkrow.toml", "esd", "esd_rx", "--corner", corner],
                         cwd=ROOT, capture_output=True, text=True)
    if run.returncode != 0:
        raise RuntimeError(f"signoff sim at {corner} failed:\n{run.stdout}{run.stderr}")
    return table_from(parse_sim(run.stdout), corner)


def table_from(found, corner):
    """{temp: {figure: greatest value}} of one corner."""
    table = {}
    for temp in TEMPS:
        row = {}
        for bench in ("esd", "esd_rx"):
            values = found.get((bench, corner, float(temp)))
            if values is None:
                raise ValueError(f"signoff sim printed no {bench} figures at {corner}, {temp} C")
            row.update(values)
        missing = [name for name in FIGURES if name not in row]
        if missing:
            raise ValueError(f"no {', '.join(missing)} at {corner}, {temp} C")
        table[temp] = {name: max(row[name]) for name in FIGURES}
    return table


def kit_subcircuits(spice):
    """The kit's diode cells of sg13g2_IOPadIn, as ngspice lines (bracketed instance names renamed)."""
    text = open(spice).read()
    out = []
    for cell in KIT_CELLS:
        match = re.search(rf"^\.subckt {cell} .*?^\.ends {cell}$", text, re.M | re.S | re.I)
        if not match:
            raise ValueError(f"{spice}: no subcircuit {cell}")
        for line in match.group(0).splitlines():
            if line.startswith("Xguard"):
                continue
            out.append(re.sub(r"\[(\d+)\]", r"_\1", line))
    return "\n".join(out)


def kit_deck(spice, process, vdd, temp):
    """One pad with the kit IO cell's two diode cells, at our pad bias; leakage as in benches/esd.sp."""
    models = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "models")
    return f"""* kit IO diodes at the receiver's common mode
.lib {models}/cornerDIO.lib dio_{process}
.temp {temp}
{kit_subcircuits(spice)}
XDCN 0 pad vdd sg13g2_DCNDiode
XDCP pad vdd 0 sg13g2_DCPDiode
VDD vdd 0 {vdd}
VP pad 0 dc 0.6 ac 1
XDCN2 0 pad2 vcm sg13g2_DCNDiode
XDCP2 pad2 vcm 0 sg13g2_DCPDiode
VCM vcm 0 0.6
VP2 pad2 0 0.6
.option gmin=1e-18 itl1=200 itl2=100
.control
set num_threads=1
op
let vss = -i(vp2)
let kit_leak_na = (abs(vss) + abs(vss + i(vp))) * 1e9
print kit_leak_na
ac lin 1 1e9 1e9
let kit_c_ff = abs(imag(i(vp))) / (2 * pi * frequency) * 1e15
print kit_c_ff
.endc
.end
"""


def kit_figures(process, vdd, temp, workdir):
    spice = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_io", "spice", "sg13g2_io.spi")
    folder = os.path.join(workdir, f"kit_{process}_{temp}")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "kit.sp"), "w") as f:
        f.write(kit_deck(spice, process, vdd, temp))
    shutil.copy(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), folder)
    run = subprocess.run(["ngspice", "-b", "kit.sp"], cwd=folder, capture_output=True, text=True,
                         env=dict(os.environ, PDK="ihp-sg13g2"))
    if run.returncode != 0 or re.search(r"error", run.stdout, re.I):
        raise RuntimeError(f"ngspice on the kit diodes failed in {folder}:\n{run.stdout}{run.stderr}")
    found = {}
    for name in ("kit_leak_na", "kit_c_ff"):
        match = re.search(rf"^{name} = (\S+)", run.stdout, re.M)
        if not match:
            raise ValueError(f"ngspice printed no {name} in {folder}")
        found[name] = float(match.group(1).split(",")[0])
    return found


def hand_figures(process, vdd, temp, metal_ff, gmin):
    diodes = esd_hand.pad_values(process, vdd, 0.6, temp, gmin)
    total, _net = esd_hand.leakage(diodes["diodevdd_2kv"].drawn, diodes["diodevss_2kv"].drawn)
    return {"cadd_hand_ff": sum(d.cap for d in diodes.values()) * 1e15 + metal_ff,
            "leak_hand_na": total * 1e9}


def deck_gmin(deck=os.path.join(ROOT, "benches", "esd.sp")):
    """The gmin the bench sets, so that the hand values carry the same one."""
    found = re.findall(r"^\.option .*\bgmin=(\S+)", open(deck).read(), re.M)
    if len(found) != 1:
        raise ValueError(f"{deck} sets gmin {len(found)} times, not once")
    return float(found[0])


def report(ours, kit, hand):
    lines = ["# bu_esdin_diff after extraction", "",
             "Generated by `reports/esd.py`; do not edit. Our figures come from `signoff sim "
             "signoff/bulkrow.toml esd esd_rx --corner CORNER` on the kpex netlist "
             "(`build/pex/bu_esdin_diff.spice`). Each pad is held at 0.6 V. Leakage is the sum of the "
             "two diodes' reverse currents, and the delay is the larger of the two edges. A leakage "
             "under 1e-7 nA is below what ngspice resolves here (its values are multiples of "
             "1.4e-17 A), so it marks the floor and not the diodes. The kit's "
             "columns are one pad of sg13g2_IOPadIn (its sg13g2_DCPDiode and sg13g2_DCNDiode from the "
             "kit's IO netlist, with no wiring) at the same bias, run by this script's own ngspice deck. "
             "The hand columns are `char/esd_hand.py`: junction C from the kit's model cards plus the "
             "bare PCells' pad metal from Magic, and the cards' reverse currents.",
             "",
             "| corner | T (C) | leak_p_na | leak_n_na | cadd_p_ff | cadd_n_ff | cmis_pct | delay_add_ps "
             "| hand leak_na | hand cadd_ff | kit leak_na | kit c_ff |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        for temp in TEMPS:
            row = ours[corner][temp]
            k = kit[corner][temp]
            h = hand[corner][temp]
            lines.append(f"| {corner} | {temp} | {row['leak_p_na']:.3g} | {row['leak_n_na']:.3g} "
                         f"| {row['cadd_p_ff']:.1f} | {row['cadd_n_ff']:.1f} | {row['cmis_pct']:.2f} "
                         f"| {row['delay_add_ps']:.2f} | {h['leak_hand_na']:.3g} | {h['cadd_hand_ff']:.1f} "
                         f"| {k['kit_leak_na']:.3g} | {k['kit_c_ff']:.1f} |")
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(
        description="Run the ESD benches at both CI corners and the kit IO cell's diodes at the same "
                    "bias, and write the Markdown report.")
    parser.add_argument("out", nargs="?", default=os.path.join(ROOT, "reports", "esd.md"))
    args = parser.parse_args(argv[1:])
    ours, kit, hand = {}, {}, {}
    with tempfile.TemporaryDirectory(dir=os.path.join(ROOT, "build")) as workdir:
        metal = sum(sum(esd_hand.pad_metal_cap(os.path.join(ROOT, "build", "pcells", f"{cell}.gds"),
                                               workdir).values()) for cell in esd_hand.PCELLS)
        for corner, (process, vdd) in CORNERS.items():
            ours[corner] = our_figures(corner)
            kit[corner] = {temp: kit_figures(process, vdd, temp, workdir) for temp in TEMPS}
            hand[corner] = {temp: hand_figures(process, vdd, temp, metal, deck_gmin()) for temp in TEMPS}
    text = report(ours, kit, hand)
    tmp = args.out + ".tmp"
    with open(tmp, "w") as f:
        f.write(text)
    os.replace(tmp, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
