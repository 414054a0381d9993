"""char/esd_hand.py: diode cards, ngspice's level 1 equations, Magic's pad metal."""
import math
import os
import re
import subprocess
import sys

import pytest

from conftest import ROOT, load_module

esd_hand = load_module(os.path.join("char", "esd_hand.py"))
HandError = esd_hand.HandError
CASES = os.path.join(ROOT, "tests", "cases", "esd_hand")
SCRIPT = os.path.join(ROOT, "char", "esd_hand.py")
PYTHON = os.path.join(ROOT, "build", "venv", "bin", "python")
ESD_LIB = os.path.join(os.path.dirname(esd_hand.CORNER_LIB), "sg13g2_esd.lib")
PCELL_DIR = os.path.join(ROOT, "build", "pcells")

# The kit's two pad cards, as written in sg13g2_esd.lib
VDD_CARD = {"is": 4.911e-19, "n": 1.04, "cjo": 8.716e-16, "m": 0.3294, "vj": 0.6621, "bv": 11.81,
            "ibv": 4.744e-16, "eg": 1.11, "xti": 4}
VSS_CARD = {"is": 9.017e-19, "n": 1.03, "cjo": 9.42e-16, "m": 0.3012, "vj": 0.6684, "bv": 11.28,
            "ibv": 1e-9, "nbv": 1.324, "eg": 1.17, "xti": 3}
AREA = 35
PJ = 58.08


def near(expected, rel):
    # pytest.approx would also allow 1e-12 absolute, more than a whole femtofarad or picoamp
    return pytest.approx(expected, rel=rel, abs=0)


def kit_card(name):
    return esd_hand.read_model(ESD_LIB, name)


@pytest.fixture(scope="module")
def pcells():
    paths = [os.path.join(PCELL_DIR, f"{cell}.gds") for cell in esd_hand.PCELLS]
    if not all(os.path.isfile(path) for path in paths):
        subprocess.run(["make", "build/pcells/diodevdd_2kv.gds"], cwd=ROOT, check=True)
    return paths


# Cards

def test_kit_cards_read_as_written():
    for name, written in (("diodevdd_mod", VDD_CARD), ("diodevss_mod", VSS_CARD)):
        card = kit_card(name)
        assert card.source.startswith(ESD_LIB + ":")
        for key, value in written.items():
            assert card.params[key] == near(value, rel=1e-12), (name, key)
        assert not card.given("cjp") and not card.given("jsw")


@pytest.mark.parametrize("model, line, message", [
    ("bad_value", 2, "cjo=8.7x16e is no number"),
    ("unknown_name", 3, "unknown diode parameter cjz"),
    ("no_equals", 4, "'cj0' is no name=value"),
    ("no_value", 5, "cjo=m=0.3 is no number"),
    ("braced", 6, "is no number"),
    ("with_unit", 7, "cjo=1fF is no number"),
    ("not_diode", 8, "not a diode"),
    ("given_twice", 9, "cjo given twice"),
    ("tunnelling", 10, "jtun (tunnelling current) is not modelled"),
    ("reverse_knee", 11, "ikr (reverse knee current) is not modelled"),
    ("level_three", 12, "level=3 is not modelled"),
    ("tlevc_one", 13, "tlevc=1 is not modelled"),
    ("open_paren", 14, "unbalanced parentheses"),
])
def test_garbled_card_fails_with_file_and_line(model, line, message):
    path = os.path.join(CASES, "refused.lib")
    with pytest.raises(HandError) as error:
        esd_hand.read_model(path, model)
    assert f"{path}:{line}:" in str(error.value)
    assert message in str(error.value)


def test_card_defined_twice_fails():
    path = os.path.join(CASES, "refused.lib")
    with pytest.raises(HandError, match=f"{re.escape(path)}:15, {re.escape(path)}:16"):
        esd_hand.read_model(path, "twice")


def test_missing_model_fails():
    with pytest.raises(HandError, match=f"model nosuch_mod is not in {re.escape(ESD_LIB)}"):
        esd_hand.read_model(ESD_LIB, "nosuch_mod")


def test_missing_library_file_fails(tmp_path):
    missing = str(tmp_path / "nosuch.lib")
    with pytest.raises(HandError, match="no such library file"):
        esd_hand.read_model(missing, "diodevdd_mod")
    with pytest.raises(HandError, match="no such library file"):
        esd_hand.corner_files("tt", missing)


def test_corner_include_missing_fails(tmp_path):
    corner = tmp_path / "corner.lib"
    corner.write_text(".lib dio_tt\n.include \"nosuch_esd.lib\"\n.endl dio_tt\n")
    with pytest.raises(HandError, match="nosuch_esd.lib: no such library file"):
        esd_hand.corner_files("tt", str(corner))


def test_corners_read_the_same_cards():
    sources = {}
    for corner in ("tt", "ss", "ff"):
        files = esd_hand.corner_files(corner)
        sources[corner] = [esd_hand.read_model(files, name).source
                           for name in ("diodevdd_mod", "diodevss_mod")]
    assert sources["tt"] == sources["ss"] == sources["ff"]
    assert sources["tt"][0].startswith(ESD_LIB + ":")


def test_unknown_corner_fails():
    with pytest.raises(HandError, match="no section .lib dio_xx"):
        esd_hand.corner_files("xx")


# Kit subcircuits

def test_pad_diodes_of_the_kit_subcircuits():
    files = esd_hand.corner_files("tt")
    vdd = esd_hand.pad_diode(files, "diodevdd_2kv")
    vss = esd_hand.pad_diode(files, "diodevss_2kv")
    assert (vdd.model, vdd.anode, vdd.cathode, vdd.area, vdd.pj) == ("diodevdd_mod", "PAD", "VDD", AREA, PJ)
    assert (vss.model, vss.anode, vss.cathode, vss.area, vss.pj) == ("diodevss_mod", "VSS", "PAD", AREA, PJ)


@pytest.mark.parametrize("subckt, message", [
    ("two_on_pad", "has 2 diodes on PAD"),
    ("none_on_pad", "has 0 diodes on PAD"),
    ("expression_area", "area={2*DEV_A} is neither a number nor a parameter"),
    ("unknown_param", "area=DEV_B is neither a number nor a parameter"),
    ("multiplied", "m=2, and only m=1 is modelled here"),
    ("nosuch_2kv", "subcircuit nosuch_2kv is not in"),
])
def test_unreadable_subcircuit_fails(subckt, message):
    with pytest.raises(HandError, match=re.escape(message)):
        esd_hand.pad_diode(os.path.join(CASES, "subckts.lib"), subckt)


# Hand values at 27 C, where no temperature scaling applies

@pytest.mark.parametrize("name, written", [("diodevdd_mod", VDD_CARD), ("diodevss_mod", VSS_CARD)])
def test_junction_cap_by_hand_27c(name, written):
    junction = esd_hand.Junction(kit_card(name), AREA, PJ, 27.0)
    hand = written["cjo"] * AREA * (1 + 0.6 / written["vj"]) ** -written["m"]
    assert junction.capacitance(0.6) == near(hand, rel=1e-9)
    assert junction.capacitance(0.0) == near(written["cjo"] * AREA, rel=1e-9)


@pytest.mark.parametrize("name, written", [("diodevdd_mod", VDD_CARD), ("diodevss_mod", VSS_CARD)])
def test_reverse_current_by_hand_27c(name, written):
    junction = esd_hand.Junction(kit_card(name), AREA, PJ, 27.0)
    vte = written["n"] * 1.38064852e-23 * 300.15 / 1.6021766208e-19
    # dioload.c's arg = (3*vte/(vd*e))^3 is negative at vd = -0.6 V
    hand = -written["is"] * AREA * (1 + (3 * vte / (-0.6 * math.e)) ** 3)
    assert junction.current(0.6, gmin=0.0) == near(hand, rel=1e-9)
    assert junction.current(0.6) == near(hand - 1e-12 * 0.6, rel=1e-9)


# Limits of what is modelled

def test_reverse_region_limit():
    junction = esd_hand.Junction(kit_card("diodevdd_mod"), AREA, PJ, 27.0)
    edge = 3 * VDD_CARD["n"] * junction.vt
    assert junction.current(edge * (1 + 1e-6)) < 0
    with pytest.raises(HandError, match="only the reverse region"):
        junction.current(edge * (1 - 1e-6))


@pytest.mark.parametrize("name, written", [("diodevdd_mod", VDD_CARD), ("diodevss_mod", VSS_CARD)])
def test_breakdown_limit(name, written):
    junction = esd_hand.Junction(kit_card(name), AREA, PJ, 27.0)
    knee = junction.breakdown
    assert junction.current(knee * (1 - 1e-6)) < 0
    with pytest.raises(HandError, match="breakdown knee"):
        junction.current(knee * (1 + 1e-6))
    vt = junction.vt
    total = junction.sat
    if written["ibv"] < total * written["bv"] / vt:
        assert knee == written["bv"]
    else:
        # the knee carries ibv, as diotemp.c matches it
        nbv_vt = written.get("nbv", written["n"]) * vt
        at_knee = total * (math.exp((written["bv"] - knee) / nbv_vt) - 1 + knee / vt)
        assert at_knee == near(written["ibv"], rel=1e-3)
        assert knee < written["bv"] - 0.1


@pytest.mark.parametrize("temp_c, below_bv", [(27.0, True), (125.0, False)])
def test_breakdown_knee_by_hand(temp_c, below_bv):
    """diodevss_mod's knee, where the reverse current reaches ibv: bv less nbv*vt*ln(ibv/is), with is
    scaled from tnom = 27 C by eg and xti and kT/q from the constants' textbook values. Where is*bv/vt
    already exceeds ibv, as at 125 C (1.2 nA against 1 nA), ngspice puts the knee at bv."""
    card = VSS_CARD
    temp, tnom = temp_c + 273.15, 300.15
    vt = 1.380649e-23 * temp / 1.602176634e-19
    sat = card["is"] * AREA * math.exp((temp / tnom - 1) * card["eg"] / (card["n"] * vt)) \
        * (temp / tnom) ** (card["xti"] / card["n"])
    assert (card["ibv"] >= sat * card["bv"] / vt) == below_bv
    knee = card["bv"] - card["nbv"] * vt * math.log(card["ibv"] / sat) if below_bv else card["bv"]
    junction = esd_hand.Junction(kit_card("diodevss_mod"), AREA, PJ, temp_c)
    # the model's 1 - knee/vt beside ibv/is moves the knee by under 1 uV
    assert junction.breakdown == pytest.approx(knee, abs=1e-4)
    if below_bv:
        # twice ibv, or n in place of nbv, moves it by 24 mV or more
        assert abs(knee - card["nbv"] * vt * math.log(2) - junction.breakdown) > 0.02
        assert abs(card["bv"] - card["n"] * vt * math.log(card["ibv"] / sat) - junction.breakdown) > 0.1


def test_both_breakdown_branches_are_exercised():
    vdd = esd_hand.Junction(kit_card("diodevdd_mod"), AREA, PJ, 27.0)
    vss = esd_hand.Junction(kit_card("diodevss_mod"), AREA, PJ, 27.0)
    assert vdd.breakdown == VDD_CARD["bv"]
    assert vss.breakdown < VSS_CARD["bv"]


def test_forward_capacitance_limit():
    junction = esd_hand.Junction(kit_card("diodevss_mod"), AREA, PJ, 27.0)
    edge = 0.5 * junction.potential
    assert junction.capacitance(-edge * (1 - 1e-6)) > junction.capacitance(0.0)
    with pytest.raises(HandError, match="past fc"):
        junction.capacitance(-edge * (1 + 1e-6))


def test_sidewall_emission_limit():
    card = esd_hand.read_model(os.path.join(CASES, "sidewall.lib"), "sw_own_ns")
    junction = esd_hand.Junction(card, 10, 20, 27.0)
    edge = 3 * 1.2 * junction.vt
    assert edge > 3 * 1.05 * junction.vt
    assert junction.current(edge * (1 + 1e-6)) < 0
    with pytest.raises(HandError, match=re.escape("3*ns*vt")):
        junction.current(edge * (1 - 1e-6))


def test_sidewall_capacitance_limit():
    card = esd_hand.read_model(os.path.join(CASES, "sidewall.lib"), "sw_common_n")
    junction = esd_hand.Junction(card, 10, 20, 27.0)
    edge = 0.3 * junction.sw_potential
    assert edge < 0.5 * junction.potential
    assert junction.capacitance(-edge * (1 - 1e-6)) > junction.capacitance(0.0)
    with pytest.raises(HandError, match=re.escape("past fcs*php")):
        junction.capacitance(-edge * (1 + 1e-6))


def test_temperature_limit():
    card = kit_card("diodevss_mod")
    assert esd_hand.Junction(card, AREA, PJ, -273.14).sat >= 0
    with pytest.raises(HandError, match="not above absolute zero"):
        esd_hand.Junction(card, AREA, PJ, -273.15)


# Temperature scaling against ngspice

PRINTED = re.compile(r"^(\S+) = (\S+)$")


def ngspice_values(tmp_path, source, elements, temp, quantities):
    """Values that ngspice prints after a fixed op, one thread."""
    deck = tmp_path / "deck.sp"
    deck.write_text("\n".join([
        "esd hand comparison", source, f".temp {temp}", *elements,
        ".control", "set num_threads=1", "op", f"print {' '.join(quantities)}",
        "ac lin 1 1e9 1e9", "print " + " ".join(f"imag({name})" for name in quantities),
        ".endc", ".end", ""]))
    env = dict(os.environ, PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, env=env,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    values = {}
    for line in done.stdout.splitlines():
        match = PRINTED.match(line.strip())
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


@pytest.mark.parametrize("temp", [150, -40])
def test_pad_matches_ngspice(tmp_path, temp):
    values = ngspice_values(
        tmp_path, f'.lib "{esd_hand.CORNER_LIB}" dio_tt',
        ["vvdd vdd 0 dc 1.2", "vpadv padv 0 dc 0.6 ac 1", "vpads pads 0 dc 0.6 ac 1",
         "xvdd vdd padv 0 diodevdd_2kv", "xvss vdd pads 0 diodevss_2kv"],
        temp, ["i(vpadv)", "i(vpads)"])
    hand = esd_hand.pad_values("tt", 1.2, 0.6, temp)
    omega = 2 * math.pi * 1e9
    for cell, source in (("diodevdd_2kv", "vpadv"), ("diodevss_2kv", "vpads")):
        # current drawn from the pad flows out of the source's + node
        assert hand[cell].drawn == near(-values[f"i({source})"], rel=1e-3), cell
        assert hand[cell].cap == near(-values[f"imag(i({source}))"] / omega, rel=1e-3), cell
    if temp == 150:
        assert abs(hand["diodevss_2kv"].drawn) > 10 * 1e-12 * 0.6


def test_sidewall_cards_match_ngspice(tmp_path):
    path = os.path.join(CASES, "sidewall.lib")
    values = ngspice_values(
        tmp_path, f'.include "{path}"',
        ["va a 0 dc 0.6 ac 1", "vb b 0 dc 2.5 ac 1",
         "d1 0 a sw_own_ns area=10 pj=20", "d2 0 b sw_common_n area=10 pj=20"],
        150, ["i(va)", "i(vb)"])
    omega = 2 * math.pi * 1e9
    for model, source, vr in (("sw_own_ns", "va", 0.6), ("sw_common_n", "vb", 2.5)):
        junction = esd_hand.Junction(esd_hand.read_model(path, model), 10, 20, 150)
        assert junction.sw_cap0 > 0 and junction.sat_sw > 0
        assert junction.current(vr) == near(values[f"i({source})"], rel=1e-3), model
        assert junction.capacitance(vr) == near(
            -values[f"imag(i({source}))"] / omega, rel=1e-3), model


# Pad leakage: sum of magnitudes and net, either diode the larger

def test_leakage_vss_diode_larger():
    hand = esd_hand.pad_values("tt", 1.2, 0.6, 150.0)
    vdd, vss = hand["diodevdd_2kv"].drawn, hand["diodevss_2kv"].drawn
    assert vdd < 0 < vss and abs(vss) > abs(vdd)
    total, net = esd_hand.leakage(vdd, vss)
    assert total == near(abs(vdd) + abs(vss), rel=1e-12)
    assert net == near(abs(vss) - abs(vdd), rel=1e-12) and net > 0


def test_leakage_vdd_diode_larger():
    # A large gmin across the 2.4 V the VDD diode sees makes it the larger one
    hand = esd_hand.pad_values("tt", 3.0, 0.6, 27.0, gmin=1e-9)
    vdd, vss = hand["diodevdd_2kv"].drawn, hand["diodevss_2kv"].drawn
    assert vdd < 0 < vss and abs(vdd) > abs(vss)
    total, net = esd_hand.leakage(vdd, vss)
    assert total == near(abs(vdd) + abs(vss), rel=1e-12)
    assert net == near(abs(vss) - abs(vdd), rel=1e-12) and net < 0


# Magic's ext2spice output

def test_pad_caps_both_orders():
    caps = esd_hand.pad_caps(os.path.join(CASES, "caps_both_orders.spice"))
    assert caps == near({"VDD": 10.0, "VSS": 1250.0}, rel=1e-12)


@pytest.mark.parametrize("case, message", [
    ("caps_resistor.spice", ":3: unparsed line: R0 PAD VSS 12.5"),
    ("caps_bad_value.spice", ":3: unparsed line: C1 PAD VSS 4.5x"),
    ("caps_no_pad.spice", "no capacitance on net PAD"),
    ("nosuch.spice", "no ext2spice output"),
])
def test_unreadable_ext2spice_fails(case, message):
    with pytest.raises(HandError, match=re.escape(message)):
        esd_hand.pad_caps(os.path.join(CASES, case))


def test_magic_pad_metal_of_the_bare_pcells(tmp_path, pcells):
    # Figures of the first run with the kit's magicrc on Magic 8.3.629
    expected = {"diodevdd_2kv": {"VDD": 9.89927, "VSS": 4.5152},
                "diodevss_2kv": {"VDD": 2.7764, "VSS": 10.6946}}
    for path in pcells:
        cell = os.path.splitext(os.path.basename(path))[0]
        caps = esd_hand.pad_metal_cap(path, str(tmp_path))
        assert caps == near(expected[cell], rel=1e-3)


def test_gds_without_pad_label_fails(tmp_path):
    import klayout.db as db
    layout = db.Layout()
    top = layout.create_cell("nolabel")
    top.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 1, 1))
    top.shapes(layout.layer(63, 0)).insert(db.DText("VDD", 0.5, 0.5))
    gds = str(tmp_path / "nolabel.gds")
    layout.write(gds)
    with pytest.raises(HandError, match="0 labels PAD on layer 63/0"):
        esd_hand.pad_metal_cap(gds, str(tmp_path))


# Command line

def run_script(*args):
    env = dict(os.environ, PDK="ihp-sg13g2")
    return subprocess.run([PYTHON, SCRIPT, *args], cwd=ROOT, env=env, capture_output=True, text=True)


def test_command_line(tmp_path, pcells):
    done = run_script("--temp", "150", "--run-dir", str(tmp_path))
    assert done.returncode == 0, done.stderr
    rows = dict(line.split(" = ") for line in done.stdout.splitlines() if not line.startswith("#"))
    value = {key: float(text) for key, text in rows.items() if key != "corner"}
    assert rows["corner"] == "tt"
    assert value["cj_hand_ff"] == near(value["cj_vdd_diode_ff"] + value["cj_vss_diode_ff"], rel=1e-5)
    assert value["metal_hand_ff"] == near(
        value["metal_diodevdd_2kv_ff"] + value["metal_diodevss_2kv_ff"], rel=1e-5)
    assert value["cadd_hand_ff"] == near(value["cj_hand_ff"] + value["metal_hand_ff"], rel=1e-5)
    vdd, vss = value["leak_vdd_diode_na"], value["leak_vss_diode_na"]
    assert value["leak_hand_na"] == near(abs(vdd) + abs(vss), rel=1e-5)
    assert value["leak_net_na"] == near(vdd + vss, rel=1e-5)
    hand = esd_hand.pad_values("tt", 1.2, 0.6, 150.0)
    assert vss == near(hand["diodevss_2kv"].drawn * 1e9, rel=1e-5)


@pytest.mark.parametrize("args, message", [
    (["--corner", "xx"], "no section .lib dio_xx"),
    (["--vdd", "0.6"], "only the reverse region"),
    (["--pcells", "nosuch_folder"], "no such GDS"),
])
def test_command_line_refuses(tmp_path, args, message):
    done = run_script(*args, "--run-dir", str(tmp_path))
    assert done.returncode == 2
    assert message in done.stderr and not done.stdout


def test_help():
    done = run_script("--help")
    assert done.returncode == 0 and "--corner" in done.stdout
