"""Check that the kit's KLayout LVS deck extracts both ties of a well-tap cell."""
import argparse
import os
import re
import subprocess
import sys
import tempfile
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUN_BASE = os.path.join(ROOT, "build", "tap_ties")
KIT_SCRIPT = os.path.join("ihp-sg13g2", "libs.tech", "klayout", "tech", "lvs", "run_lvs.py")
TIES = ("ntap1", "ptap1")

MATCH_LINE = "Congratulations! Netlists match."
MISMATCH_LINE = "ERROR : Netlists don't match"

# One token of a KLayout SPICE device line: key=value with a SPICE number.
PARAM = re.compile(r"^[A-Za-z_]\w*=[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?[a-zA-Z]*$")
MODEL = re.compile(r"^[A-Za-z_][\w.]*$")
ELEMENTS = "CDLMQRX"


class CheckError(Exception):
    """The check could not run or its input could not be read (exit 2)."""


def parse_netlist(text):
    """Device lines of a netlist written by the kit's deck.

    Returns a list of (element, name, nets, model, params). Accepts comments,
    blank lines, `+` continuations, .SUBCKT and .ENDS; any other line, or a
    device line not of the form `<element><name> NET... MODEL key=value...`,
    raises ValueError. Raises ValueError too if no .SUBCKT was found.
    """
    lines = []
    for num, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"line {num}: continuation without a line before: {raw!r}")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        elif line and not line.startswith("*"):
            lines.append((num, line))
    devices = []
    subckts = 0
    for num, line in lines:
        head = line.split()[0].upper()
        if head == ".SUBCKT":
            if len(line.split()) < 2:
                raise ValueError(f"line {num}: .SUBCKT without a name: {line!r}")
            subckts += 1
            continue
        if head == ".ENDS":
            continue
        devices.append(parse_device(num, line))
    if subckts == 0:
        raise ValueError("no .SUBCKT line")
    return devices


def parse_device(num, line):
    tokens = line.split()
    name = tokens[0]
    element = name[0].upper()
    if element not in ELEMENTS or len(name) < 2:
        raise ValueError(f"line {num}: not a device line: {line!r}")
    rest = tokens[1:]
    k = len(rest)
    while k > 0 and "=" in rest[k - 1]:
        k -= 1
    words, params = rest[:k], rest[k:]
    for p in params:
        if not PARAM.match(p):
            raise ValueError(f"line {num}: parameter {p!r} is not key=number: {line!r}")
    if any("=" in w for w in words):
        raise ValueError(f"line {num}: a parameter stands before a net or the model: {line!r}")
    if len(words) < 3 or not MODEL.match(words[-1]):
        raise ValueError(f"line {num}: expected two or more nets and a model: {line!r}")
    nets, model = words[:-1], words[-1]
    if model.lower() in TIES and (element != "R" or len(nets) != 2):
        raise ValueError(f"line {num}: {model} is not an R element with TIE and WELL: {line!r}")
    return element, name, nets, model, params


def count_ties(devices):
    counts = {t: 0 for t in TIES}
    for _element, _name, _nets, model, _params in devices:
        if model.lower() in counts:
            counts[model.lower()] += 1
    return counts


def log_verdict(text):
    """True or False from the deck's log; ValueError if it holds no single verdict."""
    match, mismatch = MATCH_LINE in text, MISMATCH_LINE in text
    if match == mismatch:
        raise ValueError("the LVS log holds no single comparison verdict")
    return match


def report_match(lvsdb):
    """True if every circuit pair of the LVS report's cross-reference matches."""
    try:
        import klayout.db as db
    except ImportError as e:
        raise CheckError(f"python module klayout is missing ({e})")
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(lvsdb)
    except RuntimeError as e:
        raise CheckError(f"cannot read the LVS report {lvsdb}: {e}")
    xref = lvs.xref()
    pairs = list(xref.each_circuit_pair()) if xref is not None else []
    if not pairs:
        raise CheckError(f"the LVS report {lvsdb} has no cross-reference")
    return all(p.status() == db.NetlistCrossReference.Match for p in pairs)


def need_file(path, what):
    if not os.path.isfile(path):
        raise CheckError(f"{what} {path} does not exist")
    if os.path.getsize(path) == 0:
        raise CheckError(f"{what} {path} is empty")


def run_lvs(gds, schematic, run_base=RUN_BASE):
    """Run the kit's deck in a new folder under run_base; return the folder, the cell's stem and the seconds taken."""
    need_file(gds, "GDS")
    need_file(schematic, "schematic")
    pdk = os.environ.get("PDK_ROOT", "")
    if not pdk:
        raise CheckError("PDK_ROOT is not set")
    script = os.path.join(pdk, KIT_SCRIPT)
    if not os.path.isfile(script):
        raise CheckError(f"the kit's LVS script {script} does not exist (PDK_ROOT={pdk})")
    python = os.environ.get("PYTHON_EXE", "")
    if not python or not os.access(python, os.X_OK):
        raise CheckError(f"PYTHON_EXE ({python or 'not set'}) is not an executable")
    os.makedirs(run_base, exist_ok=True)
    stem = os.path.basename(gds).split(".")[0]
    run = tempfile.mkdtemp(prefix=stem + ".", dir=run_base)
    cmd = [python, script, f"--layout={os.path.abspath(gds)}",
           f"--netlist={os.path.abspath(schematic)}", f"--run_dir={run}", "--run_mode=deep"]
    out = os.path.join(run, "run_lvs.out")
    t0 = time.monotonic()
    with open(out, "w") as f:
        try:
            # no wall-clock limit of the project's own (architecture section 5)
            rc = subprocess.run(cmd, cwd=run, stdout=f, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL).returncode
        except OSError as e:
            raise CheckError(f"cannot start run_lvs.py: {e}")
    seconds = time.monotonic() - t0
    if rc != 0:
        with open(out) as f:
            tail = "".join(f.readlines()[-5:])
        raise CheckError(f"run_lvs.py exited {rc} (see {out}):\n{tail}")
    return run, stem, seconds


def read_outputs(run, stem):
    """(device lines of the extracted netlist, match) of a deck run: match when both the report and
    the log say so."""
    cir = os.path.join(run, f"{stem}_extracted.cir")
    lvsdb = os.path.join(run, f"{stem}.lvsdb")
    log = os.path.join(run, f"{stem}.log")
    for path, what in ((cir, "extracted netlist"), (lvsdb, "LVS report"), (log, "LVS log")):
        need_file(path, what)
    with open(cir) as f:
        try:
            devices = parse_netlist(f.read())
        except ValueError as e:
            raise CheckError(f"{cir}: {e}")
    with open(log) as f:
        try:
            verdict = log_verdict(f.read())
        except ValueError as e:
            raise CheckError(f"{log}: {e}")
    return devices, report_match(lvsdb) and verdict


def check(gds, schematic):
    run, stem, seconds = run_lvs(gds, schematic)
    devices, match = read_outputs(run, stem)
    return run, seconds, devices, count_ties(devices), match


def parse_args(argv):
    parser = argparse.ArgumentParser(
        prog="tap_ties.py",
        formatter_class=argparse.RawDescriptionHelpFormatter,
        description="""Run the kit's KLayout LVS deck (run_lvs.py under $PDK_ROOT, with $PYTHON_EXE,
--run_mode=deep) on a well-tap cell in a run folder of its own under
build/tap_ties/. The check passes if the extracted netlist holds exactly one
ntap1 and one ptap1 and both the deck's report and its log say match.""",
        epilog="""outputs read from the run folder:
  CELL_extracted.cir  every line, and the R elements of model ntap1 and ptap1
  CELL.lvsdb          the cross-reference, status of every circuit pair
  CELL.log            the deck's verdict, "Netlists match" or "don't match"

prints `ntap1 = N`, `ptap1 = N` and `match = yes|no`.

exit status:
  0  one ntap1, one ptap1, and the report and the log both say match
  1  the outputs were read and the check failed
  2  the check could not run: a missing or empty input, kit script, tool or
     output, a crash of the deck, or a line that does not parse

run_lvs.py exits 0 on a mismatch too, so its exit status is never taken as a pass.""")
    parser.add_argument("gds", metavar="GDS", help="layout of the well-tap cell")
    parser.add_argument("schematic", metavar="SCHEMATIC", help="its SPICE schematic")
    return parser.parse_args(argv)


def main(argv):
    args = parse_args(argv[1:])
    try:
        run, seconds, devices, counts, match = check(args.gds, args.schematic)
    except CheckError as e:
        sys.stderr.write(f"tap_ties: cannot check: {e}\n")
        return 2
    print(f"run_dir = {os.path.relpath(run, ROOT)}")
    print(f"lvs_s = {seconds:.1f}")
    for _element, name, nets, model, params in devices:
        print(f"device = {name} {' '.join(nets)} {model} {' '.join(params)}".rstrip())
    for tie in TIES:
        print(f"{tie} = {counts[tie]}")
    print(f"match = {'yes' if match else 'no'}")
    bad = [f"{t} = {counts[t]}, expected 1" for t in TIES if counts[t] != 1]
    if not match:
        bad.append("layout and schematic do not match (see the run folder's .lvsdb and .log)")
    if bad:
        sys.stderr.write("tap_ties: FAIL: " + "; ".join(bad) + "\n")
        return 1
    print("tap_ties: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
