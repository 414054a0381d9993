"""Hand values of the added capacitance and leakage of one bu_esdin_diff pad."""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2")
CORNER_LIB = os.path.join(KIT, "libs.tech", "ngspice", "models", "cornerDIO.lib")
MAGICRC = os.path.join(KIT, "libs.tech", "magic", "ihp-sg13g2.magicrc")
PCELLS = ("diodevdd_2kv", "diodevss_2kv")
PAD_NET = "PAD"
LABELS = ("PAD", "VDD", "VSS")
TEXT_LAYER = (63, 0)

# ngspice's constants (const.h) and defaults
CHARGE = 1.6021766208e-19
BOLTZ = 1.38064852e-23
KOVERQ = BOLTZ / CHARGE
CTOK = 273.15
REFTEMP = 300.15
EG_300 = 1.1150877
RELTOL = 1e-3
GMIN = 1e-12


class HandError(Exception):
    """An input could not be read, or a bias lies outside what is modelled here."""


# SPICE numbers

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|mil|[tgkmunpfa])?$", re.I)


def spice_number(text):
    """A plain SPICE number with at most a scale suffix, or None for anything else (units too)."""
    match = NUMBER.match(text)
    if not match:
        return None
    value = float(match.group(1))
    if match.group(2):
        value *= SCALE[match.group(2).lower()]
    return value


def logical_lines(path):
    """(line number, text) of every statement, continuation lines joined, comments dropped."""
    if not os.path.isfile(path):
        raise HandError(f"{path}: no such library file")
    lines = []
    with open(path) as f:
        for number, raw in enumerate(f, 1):
            text = raw.rstrip("\n").strip()
            if not text or text.startswith("*"):
                continue
            if text.startswith("+"):
                if not lines:
                    raise HandError(f"{path}:{number}: continuation line with nothing to continue")
                lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
            else:
                lines.append((number, text))
    return lines


def assignments(text):
    """The text with 'name = value' closed up to 'name=value', split into words."""
    return re.sub(r"\s*=\s*", "=", text).split()


# Library sections and includes

def section_files(corner_lib, section):
    """Every file that '.lib corner_lib section' reads, in order, includes followed."""
    lines = logical_lines(corner_lib)
    inside = False
    found = False
    files = []
    for number, text in lines:
        words = text.split()
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2:
            inside = words[1].lower() == section.lower()
            found = found or inside
        elif keyword == ".endl":
            inside = False
        elif inside and keyword in (".include", ".inc"):
            if len(words) != 2:
                raise HandError(f"{corner_lib}:{number}: unreadable include: {text}")
            name = words[1].strip("\"'")
            path = os.path.join(os.path.dirname(corner_lib), name)
            files.extend(include_tree(path))
        elif inside and keyword == ".lib":
            if len(words) != 3:
                raise HandError(f"{corner_lib}:{number}: unreadable library call: {text}")
            path = os.path.join(os.path.dirname(corner_lib), words[1].strip("\"'"))
            files.extend(section_files(path, words[2]))
    if not found:
        raise HandError(f"{corner_lib}: no section .lib {section}")
    return files


def include_tree(path):
    files = [path]
    for number, text in logical_lines(path):
        words = text.split()
        if words[0].lower() in (".include", ".inc"):
            if len(words) != 2:
                raise HandError(f"{path}:{number}: unreadable include: {text}")
            files.extend(include_tree(os.path.join(os.path.dirname(path), words[1].strip("\"'"))))
    return files


def corner_files(corner, corner_lib=CORNER_LIB):
    return section_files(corner_lib, f"dio_{corner}")


# Diode model cards

ALIASES = {"js": "is", "isw": "jsw", "tref": "tnom", "cj0": "cjo", "cj": "cjo", "pb": "vj",
           "mj": "m", "cjsw": "cjp", "vjsw": "php", "ik": "ikf", "nz": "nbv", "vb": "bv",
           "vrb": "bv", "var": "bv", "ib": "ibv", "tbv1": "tcv", "trs1": "trs", "ctc": "cta",
           "tvj": "tpb"}

# ngspice's defaults (diosetup.c) of the parameters used below, with nbv taking n's value
DEFAULTS = {"level": 1, "is": 1e-14, "jsw": 0.0, "tnom": 27.0, "n": 1.0, "ns": 1.0,
            "cjo": 0.0, "vj": 1.0, "m": 0.5, "tm1": 0.0, "tm2": 0.0, "cjp": 0.0, "php": 1.0,
            "mjsw": 0.33, "fc": 0.5, "fcs": 0.5, "eg": 1.11, "xti": 3.0, "bv": None,
            "ibv": 1e-3, "nbv": None, "tcv": 0.0, "tlev": 0, "tlevc": 0, "area": 1.0,
            "pj": 0.0, "isr": 1e-14, "nr": 2.0}

# Read but without effect on the reverse current or the depletion capacitance at pad bias:
# series resistance (pA through a few hundred ohm), forward knee, transit time (tt times a
# pA/V conductance), noise, tlevc=1 and tlev=2 terms, tunnelling companions, soft recovery,
# self heating (an instance flag), safe operating area warnings and the level 3 geometry.
IGNORED = {"rs", "trs", "trs2", "ikf", "tt", "ttt1", "ttt2", "kf", "af", "cta", "ctp", "tpb",
           "tphp", "gap1", "gap2", "keg", "ntun", "xtitun", "vp", "qpscale", "rth0", "cth0",
           "fv_max", "bv_max", "id_max", "te_max", "pd_max", "lm", "lp", "wm", "wp", "xom",
           "xoi", "xm", "xp", "xw"}

# Each of these changes the reverse current, and none is modelled here
UNSUPPORTED = {"jtun": "tunnelling current", "jtunsw": "sidewall tunnelling current",
               "ikr": "reverse knee current", "rsw": "separate sidewall resistance"}


@dataclass
class DiodeCard:
    name: str
    source: str
    params: dict = field(default_factory=dict)

    def given(self, key):
        return key in self.params

    def value(self, key):
        if key in self.params:
            return self.params[key]
        if key == "nbv":
            return self.value("n")
        return DEFAULTS[key]


def parse_card(path, number, text):
    match = re.match(r"^\.model\s+(\S+)\s+([A-Za-z]\w*)\s*(.*)$", text, re.I)
    if not match:
        raise HandError(f"{path}:{number}: unreadable .model line")
    name, kind, rest = match.groups()
    where = f"{path}:{number}"
    if kind.lower() != "d":
        raise HandError(f"{where}: model {name} is of type {kind}, not a diode (D)")
    rest = rest.strip()
    if rest.startswith("("):
        if not rest.endswith(")"):
            raise HandError(f"{where}: model {name}: unbalanced parentheses")
        rest = rest[1:-1]
    card = DiodeCard(name, where)
    for word in assignments(rest):
        key, equals, text_value = word.partition("=")
        key = key.lower()
        if not equals or not key or not text_value:
            raise HandError(f"{where}: model {name}: '{word}' is no name=value")
        key = ALIASES.get(key, key)
        if key not in DEFAULTS and key not in IGNORED and key not in UNSUPPORTED:
            raise HandError(f"{where}: model {name}: unknown diode parameter {key}")
        number_value = spice_number(text_value)
        if number_value is None:
            raise HandError(f"{where}: model {name}: {key}={text_value} is no number")
        if key in card.params:
            raise HandError(f"{where}: model {name}: {key} given twice")
        card.params[key] = number_value
    for key, what in UNSUPPORTED.items():
        if card.params.get(key, 0.0) != 0.0:
            raise HandError(f"{where}: model {name}: {key} ({what}) is not modelled here")
    for key, allowed in (("level", (1,)), ("tlev", (0, 1)), ("tlevc", (0,))):
        if card.value(key) not in allowed:
            raise HandError(f"{where}: model {name}: {key}={card.value(key):g} is not modelled here")
    return card


def read_model(paths, name):
    """The diode card NAME, found exactly once in the library file(s) PATHS."""
    if isinstance(paths, str):
        paths = [paths]
    found = []
    for path in paths:
        for number, text in logical_lines(path):
            words = text.split()
            if words[0].lower() == ".model" and len(words) > 1 and words[1].lower() == name.lower():
                found.append(parse_card(path, number, text))
    if not found:
        raise HandError(f"model {name} is not in {', '.join(paths)}")
    if len(found) > 1:
        raise HandError(f"model {name} is defined more than once: "
                        f"{', '.join(card.source for card in found)}")
    return found[0]


# Kit subcircuits

@dataclass
class PadDiode:
    subckt: str
    model: str
    anode: str
    cathode: str
    area: float
    pj: float
    source: str


def pad_diode(paths, subckt, pad=PAD_NET):
    """The one diode of the kit subcircuit SUBCKT that touches PAD, its area and pj resolved."""
    if isinstance(paths, str):
        paths = [paths]
    for path in paths:
        lines = logical_lines(path)
        for start, (number, text) in enumerate(lines):
            words = text.split()
            if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == subckt.lower():
                return subckt_diode(path, lines[start + 1:], subckt, pad)
    raise HandError(f"subcircuit {subckt} is not in {', '.join(paths)}")


def subckt_diode(path, lines, subckt, pad):
    params = {}
    diodes = []
    for number, text in lines:
        words = assignments(text)
        keyword = words[0].lower()
        if keyword == ".ends":
            break
        if keyword == ".param":
            for word in words[1:]:
                key, _, value = word.partition("=")
                number_value = spice_number(value)
                if number_value is None:
                    raise HandError(f"{path}:{number}: parameter {word} is no name=number")
                params[key.lower()] = number_value
        elif keyword.startswith("d"):
            if len(words) < 4:
                raise HandError(f"{path}:{number}: unreadable diode line")
            if pad.lower() in (words[1].lower(), words[2].lower()):
                diodes.append((number, words))
    if len(diodes) != 1:
        raise HandError(f"{path}: subcircuit {subckt} has {len(diodes)} diodes on {pad}, not one")
    number, words = diodes[0]
    values = {"area": 1.0, "pj": 0.0, "m": 1.0}
    for word in words[4:]:
        key, equals, text_value = word.partition("=")
        key = key.lower()
        if not equals or key not in values:
            raise HandError(f"{path}:{number}: unreadable instance parameter {word}")
        number_value = spice_number(text_value)
        if number_value is None:
            number_value = params.get(text_value.lower())
        if number_value is None:
            raise HandError(f"{path}:{number}: {key}={text_value} is neither a number nor a "
                            f"parameter of {subckt}")
        values[key] = number_value
    # m also scales ibv and the knee currents, which the junction below does not follow
    if values["m"] != 1:
        raise HandError(f"{path}:{number}: m={values['m']:g}, and only m=1 is modelled here")
    return PadDiode(subckt, words[3], words[1], words[2], values["area"], values["pj"],
                    f"{path}:{number}")


# Level 1 diode at one temperature, as ngspice's diotemp.c and dioload.c compute it

class Junction:
    def __init__(self, card, area, pj, temp_c):
        temp = temp_c + CTOK
        if temp <= 0:
            raise HandError(f"temperature {temp_c} C is not above absolute zero")
        self.card = card
        self.temp = temp
        value = card.value
        tnom = value("tnom") + CTOK
        vt = KOVERQ * temp
        vtnom = KOVERQ * tnom
        dt = temp - tnom
        self.vt = vt

        # Junction potential and zero-bias capacitance (tlevc=0)
        self.grading = value("m") * (1 + value("tm1") * dt + value("tm2") * dt * dt)
        egfet = 1.16 - (7.02e-4 * temp * temp) / (temp + 1108)
        egfet1 = 1.16 - (7.02e-4 * tnom * tnom) / (tnom + 1108)
        fact2 = temp / REFTEMP
        arg = -egfet / (2 * BOLTZ * temp) + EG_300 / (BOLTZ * (REFTEMP + REFTEMP))
        pbfact = -2 * vt * (1.5 * math.log(fact2) + CHARGE * arg)
        arg1 = -egfet1 / (BOLTZ * 2 * tnom) + EG_300 / (2 * BOLTZ * REFTEMP)
        fact1 = tnom / REFTEMP
        pbfact1 = -2 * vtnom * (1.5 * math.log(fact1) + CHARGE * arg1)

        def adjust(potential, cap, grading):
            pbo = (potential - pbfact1) / fact1
            gmaold = (potential - pbo) / pbo
            cap = cap / (1 + grading * (400e-6 * (tnom - REFTEMP) - gmaold))
            new_potential = pbfact + fact2 * pbo
            gmanew = (new_potential - pbo) / pbo
            return new_potential, cap * (1 + grading * (400e-6 * (temp - REFTEMP) - gmanew))

        self.potential, self.cap0 = adjust(value("vj"), value("cjo") * area, self.grading)
        # ngspice applies tm1 and tm2 to the bottom grading only
        self.sw_potential, self.sw_cap0 = adjust(value("php"), value("cjp") * pj, value("mjsw"))

        # Saturation currents (tlev 0 and 1)
        def scale(emission):
            return math.exp((temp / tnom - 1) * value("eg") / (emission * vt)
                            + value("xti") / emission * math.log(temp / tnom))

        self.sat = value("is") * area * scale(value("n"))
        self.sat_sw = value("jsw") * pj * scale(value("ns"))

        # Breakdown knee, iterated as diotemp.c does
        self.breakdown = None
        if card.given("bv"):
            if value("tlev") == 0:
                tbv = value("bv") - value("tcv") * dt
            else:
                tbv = value("bv") * (1 - value("tcv") * dt)
            cbv = value("ibv")
            total = self.sat + self.sat_sw
            vtbrk = value("nbv") * vt
            if total <= 0 or cbv < total * tbv / vt:
                xbv = tbv
            else:
                tol = RELTOL * cbv
                xbv = tbv - vtbrk * math.log(1 + cbv / total)
                for _ in range(25):
                    xbv = tbv - vtbrk * math.log(cbv / total + 1 - xbv / vt)
                    xcbv = total * (math.exp((tbv - xbv) / vtbrk) - 1 + xbv / vt)
                    if abs(xcbv - cbv) <= tol:
                        break
            self.breakdown = xbv

    def capacitance(self, vr):
        """Depletion capacitance (F) at reverse voltage VR (V), bottom plus sidewall."""
        vd = -vr
        depletion = self.card.value("fc") * self.potential
        if vd >= depletion:
            raise HandError(f"{self.card.name}: {vd:.4g} V forward is past fc*vj = {depletion:.4g} V, "
                            f"where ngspice's depletion formula changes")
        cap = self.cap0 * (1 - vd / self.potential) ** -self.grading
        if self.sw_cap0:
            sw_depletion = self.card.value("fcs") * self.sw_potential
            if vd >= sw_depletion:
                raise HandError(f"{self.card.name}: {vd:.4g} V forward is past fcs*php = "
                                f"{sw_depletion:.4g} V")
            cap += self.sw_cap0 * (1 - vd / self.sw_potential) ** -self.card.value("mjsw")
        return cap

    def current(self, vr, gmin=GMIN):
        """Diode current (A, anode to cathode) at reverse voltage VR, with ngspice's gmin*vd."""
        vd = -vr
        vte = self.card.value("n") * self.vt
        if vd >= -3 * vte:
            raise HandError(f"{self.card.name}: reverse voltage {vr + 0.0:.4g} V is not past 3*n*vt = "
                            f"{3 * vte:.4g} V, and only the reverse region is modelled here")
        if self.breakdown is not None and vd < -self.breakdown:
            raise HandError(f"{self.card.name}: reverse voltage {vr:.4g} V is past the breakdown "
                            f"knee {self.breakdown:.4g} V")
        # ngspice-45 has no recombination (isr) term in the reverse region. The newer
        # dioload.c in ngspice's repository adds isr taken at vd = -3*n*vt, so a newer
        # ngspice will not match these figures.
        arg = (3 * vte / (vd * math.e)) ** 3
        current = -self.sat * (1 + arg)
        if self.sat_sw:
            if self.card.given("ns"):
                vtesw = self.card.value("ns") * self.vt
                if vd >= -3 * vtesw:
                    raise HandError(f"{self.card.name}: reverse voltage {vr:.4g} V is not past "
                                    f"3*ns*vt = {3 * vtesw:.4g} V")
                current -= self.sat_sw * (1 + (3 * vtesw / (vd * math.e)) ** 3)
            else:
                current -= self.sat_sw * (1 + arg)
        return current + gmin * vd


# One pad

@dataclass
class DiodeAtPad:
    diode: PadDiode
    card: DiodeCard
    vd: float
    cap: float
    current: float

    @property
    def drawn(self):
        """Current drawn from the pad into this diode (A); negative when it feeds the pad."""
        return self.current if self.diode.anode.upper() == PAD_NET else -self.current


def pad_values(corner="tt", vdd=1.2, pad=0.6, temp_c=27.0, gmin=GMIN, corner_lib=CORNER_LIB):
    files = corner_files(corner, corner_lib)
    voltages = {PAD_NET: pad, "VDD": vdd, "VSS": 0.0}
    result = {}
    for subckt in PCELLS:
        diode = pad_diode(files, subckt)
        for node in (diode.anode, diode.cathode):
            if node.upper() not in voltages:
                raise HandError(f"{diode.source}: node {node} is none of {', '.join(voltages)}")
        card = read_model(files, diode.model)
        junction = Junction(card, diode.area, diode.pj, temp_c)
        vd = voltages[diode.anode.upper()] - voltages[diode.cathode.upper()]
        result[subckt] = DiodeAtPad(diode, card, vd, junction.capacitance(-vd),
                                    junction.current(-vd, gmin))
    return result


def leakage(drawn_vdd, drawn_vss):
    """Sum of the magnitudes and signed net current drawn from the pad."""
    return abs(drawn_vdd) + abs(drawn_vss), drawn_vdd + drawn_vss


# Pad metal of the bare PCells, from Magic

def gds_labels(gds):
    try:
        import klayout.db as db
    except ImportError as e:
        raise HandError(f"python module klayout is missing ({e})")
    if not os.path.isfile(gds):
        raise HandError(f"{gds}: no such GDS")
    layout = db.Layout()
    layout.read(gds)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise HandError(f"{gds}: {len(tops)} top cells, not one")
    top = tops[0]
    layer = layout.find_layer(*TEXT_LAYER)
    places = {}
    if layer is not None:
        for shape in top.shapes(layer).each():
            if shape.is_text() and shape.text_string in LABELS:
                places.setdefault(shape.text_string, []).append(
                    (shape.text.x * layout.dbu, shape.text.y * layout.dbu))
    for name in LABELS:
        if len(places.get(name, [])) != 1:
            raise HandError(f"{gds}: {len(places.get(name, []))} labels {name} on layer "
                            f"{TEXT_LAYER[0]}/{TEXT_LAYER[1]}, not one")
    return top.name, {name: spots[0] for name, spots in places.items()}


def magic_script(gds, cell, labels):
    # The kit reads TEXT labels onto a comment layer, where no net gets them, so each one
    # is placed again on whatever conductor lies under it.
    lines = ["if {[catch {",
             'if {[tech name] ne "ihp-sg13g2"} {error "technology is [tech name], not ihp-sg13g2"}',
             f"gds read {{{os.path.abspath(gds)}}}", f"load {cell}"]
    for name, (x, y) in labels.items():
        lines += [f"box {x:.4f}um {y:.4f}um {x:.4f}um {y:.4f}um", f"label {name}"]
    lines += ["extract do capacitance", "extract all", "ext2spice cthresh 0", "ext2spice",
              '} err]} { puts stderr "esd_hand: $err"; exit 3 }', "quit -noprompt"]
    return "\n".join(lines) + "\n"


C_LINE = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)$", re.I)


def pad_caps(spice, net=PAD_NET):
    """fF from NET to every other net in Magic's ext2spice output."""
    if not os.path.isfile(spice):
        raise HandError(f"{spice}: no ext2spice output")
    caps = {}
    with open(spice) as f:
        for number, raw in enumerate(f, 1):
            text = raw.strip()
            if not text or text.startswith("*") or text.lower() in (".end", ".ends"):
                continue
            if text.lower().startswith((".subckt", "+")):
                continue
            match = C_LINE.match(text)
            value = spice_number(match.group(3)) if match else None
            if value is None:
                raise HandError(f"{spice}:{number}: unparsed line: {text}")
            first, second = match.group(1), match.group(2)
            if first == second:
                raise HandError(f"{spice}:{number}: capacitor from {first} to itself")
            if net in (first, second):
                other = second if first == net else first
                caps[other] = caps.get(other, 0.0) + value * 1e15
    if not caps:
        raise HandError(f"{spice}: no capacitance on net {net}")
    return caps


def pad_metal_cap(gds, run_dir, magicrc=MAGICRC):
    """PAD's capacitance (fF) to every other net of a bare PCell, from Magic's extraction."""
    cell, labels = gds_labels(gds)
    if not os.path.isfile(magicrc):
        raise HandError(f"{magicrc}: no Magic setup of the kit")
    if shutil.which("magic") is None:
        raise HandError("magic is not on PATH")
    run = os.path.join(run_dir, cell)
    shutil.rmtree(run, ignore_errors=True)
    os.makedirs(run)
    with open(os.path.join(run, "extract.tcl"), "w") as f:
        f.write(magic_script(gds, cell, labels))
    with open(os.path.join(run, "magic.log"), "w") as log:
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", magicrc, "extract.tcl"],
                              cwd=run, stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise HandError(f"Magic failed on {cell} (exit {done.returncode}, see {run}/magic.log)")
    return pad_caps(os.path.join(run, f"{cell}.spice"))


# Command line

def parse_args(argv):
    parser = argparse.ArgumentParser(
        description="Hand values of one bu_esdin_diff pad (one diodevdd_2kv and one diodevss_2kv): "
                    "junction capacitance and reverse current from the kit's diode cards with "
                    "ngspice's level 1 equations, plus the pad metal of the bare PCells from Magic.",
        epilog="Currents are drawn from the pad, so the VDD diode's reverse current is negative. "
               "leak_hand_na is the sum of both magnitudes and leak_net_na the signed sum, the "
               "current a source holding the pad must supply. Both include ngspice's gmin*vd on "
               "each diode (--gmin 0 leaves the card's current alone).")
    parser.add_argument("--vdd", type=float, default=1.2, help="supply (V, default %(default)s)")
    parser.add_argument("--pad", type=float, default=0.6, help="pad voltage (V, default %(default)s)")
    parser.add_argument("--temp", type=float, default=27.0, help="temperature (C, default %(default)s)")
    parser.add_argument("--corner", default="tt",
                        help="section dio_CORNER of the kit's cornerDIO.lib (default %(default)s)")
    parser.add_argument("--gmin", type=float, default=GMIN,
                        help="ngspice's gmin across each diode (S, default %(default)s)")
    parser.add_argument("--pcells", default=os.path.join(ROOT, "build", "pcells"),
                        help="folder of the bare PCell GDS files (default build/pcells)")
    parser.add_argument("--run-dir", default=os.path.join(ROOT, "build", "run", "esd_hand"),
                        help="Magic's run folders go here (default build/run/esd_hand)")
    parser.add_argument("--lib", default=CORNER_LIB,
                        help="corner library (default the kit's cornerDIO.lib)")
    return parser.parse_args(argv)


def main(argv):
    args = parse_args(argv[1:])
    try:
        diodes = pad_values(args.corner, args.vdd, args.pad, args.temp, args.gmin, args.lib)
        metal = {cell: sum(pad_metal_cap(os.path.join(args.pcells, f"{cell}.gds"),
                                         args.run_dir).values())
                 for cell in PCELLS}
    except HandError as e:
        sys.stderr.write(f"esd_hand: {e}\n")
        return 2
    vdd_diode, vss_diode = diodes["diodevdd_2kv"], diodes["diodevss_2kv"]
    cj = (vdd_diode.cap + vss_diode.cap) * 1e15
    metal_total = sum(metal.values())
    total, net = leakage(vdd_diode.drawn, vss_diode.drawn)
    for item in (vdd_diode, vss_diode):
        print(f"# {item.diode.subckt}: {item.card.name} from {item.card.source}, "
              f"area={item.diode.area:g} pj={item.diode.pj:g}, vd={item.vd:.4g} V")
    rows = [("temp_c", args.temp), ("vdd_v", args.vdd), ("pad_v", args.pad), ("gmin_s", args.gmin),
            ("cj_vdd_diode_ff", vdd_diode.cap * 1e15), ("cj_vss_diode_ff", vss_diode.cap * 1e15),
            ("cj_hand_ff", cj)]
    rows += [(f"metal_{cell}_ff", metal[cell]) for cell in PCELLS]
    rows += [("metal_hand_ff", metal_total), ("cadd_hand_ff", cj + metal_total),
             ("leak_vdd_diode_na", vdd_diode.drawn * 1e9), ("leak_vss_diode_na", vss_diode.drawn * 1e9),
             ("leak_net_na", net * 1e9), ("leak_hand_na", total * 1e9)]
    print(f"corner = {args.corner}")
    for name, value in rows:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
