"""netlist/from_deck.py: the kit deck's ESD terminal order into the ngspice models' order."""
import os
import re
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

from conftest import apply_patch

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "netlist" / "from_deck.py"
CASES = ROOT / "tests" / "cases" / "from_deck"
DECK = ROOT / "tests" / "fixtures" / "bu_esdin_diff_extracted.cir"
KPEX = ROOT / "tests" / "fixtures" / "bu_esdin_diff_kpex.spice"
SCHEMATIC = ROOT / "cells" / "bu_esdin_diff.spice"
ESD_LIB = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "sg13g2_esd.lib"
HEADER = "* Extracted by KLayout with SG13G2 LVS runset"


def run(source, target, script=SCRIPT):
    return subprocess.run([sys.executable, str(script), str(source), str(target)],
                          capture_output=True, text=True)


def translated(source, tmp_path, script=SCRIPT):
    target = tmp_path / "out.spice"
    result = run(source, target, script)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    return target.read_text()


def deck(tmp_path, *lines, header=HEADER):
    """A netlist in the deck's form with LINES inside one .SUBCKT; the first of them is line 3."""
    path = tmp_path / "in.cir"
    path.write_text(f"{header}\n.SUBCKT top VSS VDD PAD\n" + "\n".join(lines) + "\n.ENDS top\n")
    return path


def refused(source, tmp_path):
    """stderr of a run that must refuse SOURCE and leave no OUT, whole or partial."""
    target = tmp_path / "out.spice"
    result = run(source, target)
    assert result.returncode == 1, result.stdout
    assert not target.exists()
    assert not list(tmp_path.glob(".from_deck.*"))
    return result.stderr


def connections(text, letter):
    """Every ESD device of one element letter as (model, nodes in the model's order)."""
    found = Counter()
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0].upper() == letter:
            found[(words[-2].lower(), *words[1:-2])] += 1
    return found


# Each kind from the deck's order

KINDS = {
    "diodevdd_2kv": "XD$1 VDD1 PAD1 VSS1 diodevdd_2kv m=1",
    "diodevdd_4kv": "XD$2 VDD2 PAD2 VSS2 diodevdd_4kv m=1",
    "diodevss_2kv": "XD$3 VDD3 PAD3 VSS3 diodevss_2kv m=1",
    "diodevss_4kv": "XD$4 VDD4 PAD4 VSS4 diodevss_4kv m=1",
    "nmoscl_2": "XD$5 VDD5 VSS5 nmoscl_2 m=1",
    "nmoscl_4": "XD$6 VDD6 VSS6 nmoscl_4 m=2",
}


@pytest.mark.parametrize("model", KINDS)
def test_deck_order_to_model_order(model, tmp_path):
    lines = translated(CASES / "deck_kinds.cir", tmp_path).splitlines()
    assert KINDS[model] in lines
    assert not [line for line in lines if line.startswith("D")]


def test_only_device_lines_change(tmp_path):
    before = (CASES / "deck_kinds.cir").read_text().splitlines()
    after = translated(CASES / "deck_kinds.cir", tmp_path).splitlines()
    assert len(before) == len(after)
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    assert [old.split()[0] for old, _ in changed] == [f"D${n}" for n in range(1, 7)]


def test_continuation_lines(tmp_path):
    lines = translated(CASES / "continued.cir", tmp_path).splitlines()
    assert lines[2:4] == [".SUBCKT continued VSS VDD", "+ PAD"]
    assert lines[4] == "XD$1 VDD PAD VSS diodevdd_2kv m=1"
    assert lines[6] == "XD$2 VDD PAD VSS diodevss_2kv m=1"
    assert lines[7:9] == ["C$3 PAD", "+ VSS 1.5f"]


# The kit deck's own netlist of bu_esdin_diff

def test_kit_deck_writes_the_class_order():
    devices = [line for line in DECK.read_text().splitlines() if line.startswith("D")]
    assert devices == [
        "D$1 VDD VSS PADN diodevss_2kv m=1",
        "D$2 VDD VSS PADP diodevss_2kv m=1",
        "D$3 VSS VDD PADN diodevdd_2kv m=1",
        "D$4 VSS VDD PADP diodevdd_2kv m=1",
    ]


def test_deck_netlist_carries_the_schematic_connections(tmp_path):
    schematic = connections(SCHEMATIC.read_text(), "D")
    assert sum(schematic.values()) == 4
    assert connections(translated(DECK, tmp_path), "X") == schematic


def test_deck_and_kpex_agree(tmp_path):
    assert connections(translated(DECK, tmp_path), "X") == connections(KPEX.read_text(), "X")


def test_planted_unordered_diodes_are_caught(tmp_path):
    copy = tmp_path / "repo"
    (copy / "netlist").mkdir(parents=True)
    shutil.copy(SCRIPT, copy / "netlist")
    apply_patch(copy, "tests/cases/from_deck/diodes_unordered.patch")
    text = translated(DECK, tmp_path, copy / "netlist" / "from_deck.py")
    assert connections(text, "X") != connections(SCHEMATIC.read_text(), "D")

    # the same bug shorts the supplies through the diodes in ngspice
    netlist = tmp_path / "unordered.spice"
    netlist.write_text(text)
    idle = pad_currents(netlist, tmp_path, 0.6, 0.6)
    assert max(abs(value) for value in idle.values()) > 1e-6, idle


def pad_currents(netlist, tmp_path, padp, padn):
    """ngspice's currents into the VDD, PADP and PADN sources, with VDD at 1.2 V and VSS at 0."""
    bench = tmp_path / "bench.cir"
    bench.write_text(
        "* bu_esdin_diff pad currents\n"
        f".include {ESD_LIB}\n.include {netlist}\n"
        f"VDD vdd 0 1.2\nVP padp 0 {padp}\nVN padn 0 {padn}\n"
        "X1 0 vdd padp padn bu_esdin_diff\n"
        ".control\nop\nprint i(VDD) i(VP) i(VN)\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(bench)], capture_output=True, text=True,
                            cwd=tmp_path, env={**os.environ, "PDK": "ihp-sg13g2"})
    currents = dict(re.findall(r"^i\((\w+)\) = (\S+)$", result.stdout, re.M))
    assert set(currents) == {"vdd", "vp", "vn"}, result.stdout + result.stderr
    return {name: float(value) for name, value in currents.items()}


def test_ngspice_pads_conduct_to_the_right_rails(tmp_path):
    netlist = tmp_path / "bu_esdin_diff.spice"
    assert run(DECK, netlist).returncode == 0

    # 0.8 V past a rail must forward-bias that pad's diode by well over 10 uA
    for high, low in (("vp", "vn"), ("vn", "vp")):
        volts = {high: 2.0, low: -0.8}
        current = pad_currents(netlist, tmp_path, volts["vp"], volts["vn"])
        assert current[high] < -10e-6 and current[low] > 10e-6, current
        assert current["vdd"] == pytest.approx(-current[high], rel=1e-3)

    idle = pad_currents(netlist, tmp_path, 0.6, 0.6)
    assert max(abs(value) for value in idle.values()) < 1e-9, idle


# Output already in the model's order

def test_kpex_output_passes_unchanged(tmp_path):
    assert translated(KPEX, tmp_path) == KPEX.read_text()


@pytest.mark.parametrize("source", [DECK, CASES / "deck_kinds.cir", CASES / "continued.cir"], ids=lambda p: p.name)
def test_second_run_changes_nothing(source, tmp_path):
    once = tmp_path / "once.spice"
    twice = tmp_path / "twice.spice"
    assert run(source, once).returncode == 0
    assert run(once, twice).returncode == 0
    assert twice.read_text() == once.read_text()


def test_in_place(tmp_path):
    path = tmp_path / "in_place.cir"
    shutil.copy(DECK, path)
    assert run(path, path).returncode == 0
    assert "XD$4 VDD PADP VSS diodevdd_2kv m=1" in path.read_text().splitlines()


def test_accepted_forms(tmp_path):
    source = tmp_path / "forms.cir"
    text = (f"{HEADER}\n.subckt forms VSS VDD PAD\n"
            "d$1 VSS VDD PAD DIODEVDD_2KV M=2\n"
            "D$2 \\$7 VDD nmoscl_2 m=1.0\n"
            "X$3 VDD PAD VSS diodevss_4kv m=1\n"
            "Cext_1 PAD VSS 0.001f\n"
            "Cext_2 PAD VDD 1.2E-15\n"
            "Rext_3 PAD \\$7 12.5\n"
            "Rext_4 VDD VSS 1meg\n"
            ".ends forms\n")
    source.write_text(text)
    lines = translated(source, tmp_path).splitlines()
    assert lines[2] == "Xd$1 VDD PAD VSS DIODEVDD_2KV M=2"
    assert lines[3] == "XD$2 VDD \\$7 nmoscl_2 m=1.0"
    assert lines[4:] == text.splitlines()[4:]


# Refusals, each with its line

REFUSALS = {
    "word_after_m": ("D$1 VSS VDD PAD diodevdd_2kv m=1 junk", "stands before the model"),
    "empty_m": ("D$1 VSS VDD PAD diodevdd_2kv m=", "garbled parameter"),
    "spaced_equals": ("D$1 VSS VDD PAD diodevdd_2kv m = 1", "stands before the model"),
    "bad_node": ("D$1 VSS VDD PA(D diodevdd_2kv m=1", "garbled node name"),
    "call_bad_node": ("X$1 VDD PA(D VSS diodevdd_2kv m=1", "garbled node name 'PA(D'"),
    "c_bad_first_node": ("Cext_1 PA(D VSS 1f", "garbled node name 'PA(D'"),
    "c_bad_second_node": ("Cext_1 PAD VS(S 1f", "garbled node name 'VS(S'"),
    "r_bad_first_node": ("Rext_1 PA(D VSS 12.5", "garbled node name 'PA(D'"),
    "r_bad_second_node": ("Rext_1 PAD VS(S 12.5", "garbled node name 'VS(S'"),
    "bare_letter": ("D VSS VDD PAD diodevdd_2kv m=1", "garbled element name"),
    "unknown_diode": ("D$1 VSS VDD PAD diodevdd_8kv m=1", "unknown model diodevdd_8kv"),
    "no_ngspice_model": ("D$1 VSS VDD PAD idiodevdd_2kv m=1", "unknown model idiodevdd_2kv"),
    "unknown_call": ("X$1 VDD PAD VSS bu_other m=1", "unknown model bu_other"),
    "diode_two_nodes": ("D$1 VSS VDD diodevdd_2kv m=1", "takes 3 nodes, found 2"),
    "diode_four_nodes": ("D$1 VSS VDD PAD VSS diodevss_2kv m=1", "takes 3 nodes, found 4"),
    "clamp_one_node": ("D$1 VSS nmoscl_2 m=1", "takes 2 nodes, found 1"),
    "clamp_three_nodes": ("D$1 VSS VDD PAD nmoscl_4 m=1", "takes 2 nodes, found 3"),
    "call_two_nodes": ("X$1 VDD PAD diodevdd_2kv m=1", "takes 3 nodes, found 2"),
    "call_four_nodes": ("X$1 VDD PAD VSS VSS diodevdd_2kv m=1", "takes 3 nodes, found 4"),
    "clamp_call_three_nodes": ("X$1 VDD VSS PAD nmoscl_2 m=1", "takes 2 nodes, found 3"),
    "m_missing": ("D$1 VSS VDD PAD diodevdd_2kv", "no m parameter"),
    "call_m_missing": ("X$1 VDD PAD VSS diodevdd_2kv", "no m parameter"),
    "m_zero": ("D$1 VSS VDD PAD diodevdd_2kv m=0", "whole number of at least 1"),
    "m_fraction": ("D$1 VSS VDD PAD diodevdd_2kv m=1.5", "whole number of at least 1"),
    "m_word": ("D$1 VSS VDD PAD diodevdd_2kv m=two", "whole number of at least 1"),
    "m_twice": ("D$1 VSS VDD PAD diodevdd_2kv m=1 m=1", "only the m parameter"),
    "other_parameter": ("D$1 VSS VDD PAD diodevdd_2kv area=2", "only the m parameter"),
    "mos": ("M$1 VDD PAD VSS VSS sg13_lv_nmos W=1u L=0.13u", "M elements are not taken"),
    "inductor": ("L$1 PAD VDD 1n", "L elements are not taken"),
    "c_no_value": ("Cext_1 PAD VSS", "two nodes and a value, found 2"),
    "c_parameter": ("Cext_1 PAD VSS 1f m=1", "two nodes and a value, found 4"),
    "c_zero": ("Cext_1 PAD VSS 0f", "must be positive"),
    "c_negative": ("Cext_1 PAD VSS -1f", "must be positive"),
    "c_garbled_value": ("Cext_1 PAD VSS 12.5ff", "not a number"),
    "r_zero": ("Rext_1 PAD VSS 0", "must be positive"),
    "include": (".include models.lib", ".include lines are not taken"),
    "end": (".end", ".end lines are not taken"),
    "nested_subckt": (".SUBCKT inner A B", "inside .SUBCKT top"),
}


@pytest.mark.parametrize("line, reason", REFUSALS.values(), ids=REFUSALS)
def test_refused_line(line, reason, tmp_path):
    source = deck(tmp_path, line)
    message = refused(source, tmp_path)
    assert message.startswith(f"{source}:3: ")
    assert reason in message and len(message.splitlines()) == 1


def file_with(tmp_path, text):
    path = tmp_path / "in.cir"
    path.write_text(text)
    return path


STRUCTURE = {
    "continuation_first": ("+ VDD VSS\n.SUBCKT top A\n.ENDS top\n", 1, "continuation line"),
    "continuation_after_comment": (f"{HEADER}\n.SUBCKT top A B\n* ports\n+ C\n.ENDS top\n", 4, "continuation line"),
    "continuation_after_blank": (f"{HEADER}\n.SUBCKT top A B\n\n+ C\n.ENDS top\n", 4, "continuation line"),
    "element_outside": (f"{HEADER}\nCext_1 A B 1f\n.SUBCKT top A B\n.ENDS top\n", 2, "outside .SUBCKT"),
    "ends_alone": (f"{HEADER}\n.ENDS top\n", 2, ".ENDS without .SUBCKT"),
    "ends_other_name": (f"{HEADER}\n.SUBCKT top A B\n.ENDS other\n", 3, "does not close .SUBCKT top"),
    "no_ends": (f"{HEADER}\n.SUBCKT top A B\nCext_1 A B 1f\n", 3, ".SUBCKT top has no .ENDS"),
    "subckt_without_name": (f"{HEADER}\n.SUBCKT\n.ENDS\n", 2, ".SUBCKT without a name"),
    "subckt_parameter": (f"{HEADER}\n.SUBCKT top A B w=1\n.ENDS top\n", 2, "garbled node name"),
    "header_on_second_line": (f"* note\n{HEADER}\n.SUBCKT top VSS VDD\nD$1 VSS VDD nmoscl_2 m=1\n.ENDS top\n",
                              4, "does not open with the deck's header"),
}


@pytest.mark.parametrize("text, number, reason", STRUCTURE.values(), ids=STRUCTURE)
def test_refused_structure(text, number, reason, tmp_path):
    source = file_with(tmp_path, text)
    message = refused(source, tmp_path)
    assert message.startswith(f"{source}:{number}: ")
    assert reason in message and len(message.splitlines()) == 1


def test_schematic_in_model_order_is_refused(tmp_path):
    source = tmp_path / "bu_esdin_diff.spice"
    shutil.copy(SCHEMATIC, source)
    lines = refused(source, tmp_path).splitlines()
    assert [line.split(": ")[0] for line in lines] == [f"{source}:{n}" for n in (3, 4, 5, 6)]
    assert all("deck's header" in line for line in lines)


def test_every_fault_is_listed_in_line_order(tmp_path):
    source = deck(tmp_path, "D$1 VSS VDD PAD diodevdd_8kv m=1", "Cext_1 PAD VSS 1f", "L$1 PAD VDD 1n")
    lines = refused(source, tmp_path).splitlines()
    assert [line.split(": ")[0] for line in lines] == [f"{source}:3", f"{source}:5"]


@pytest.mark.parametrize("text, reason", [
    (b"", "empty netlist"),
    (b" \n\t\n", "empty netlist"),
    (b"* only a comment\n", "no .SUBCKT"),
    (b"* \xff\xfe\n.SUBCKT top A\n.ENDS top\n", "cannot read"),
], ids=["empty", "blank", "comment_only", "not_utf8"])
def test_refused_file(text, reason, tmp_path):
    source = tmp_path / "in.cir"
    source.write_bytes(text)
    message = refused(source, tmp_path)
    assert message.startswith(f"{source}: ") and reason in message


def test_missing_file(tmp_path):
    assert refused(tmp_path / "nothing.cir", tmp_path).startswith(f"{tmp_path / 'nothing.cir'}: cannot read")


def test_out_in_a_missing_folder(tmp_path):
    result = run(KPEX, tmp_path / "nowhere" / "out.spice")
    assert result.returncode == 1
    assert result.stderr.startswith(f"{tmp_path / 'nowhere' / 'out.spice'}: cannot write")


def test_refusal_leaves_an_older_out_alone(tmp_path):
    target = tmp_path / "out.spice"
    target.write_text("older\n")
    assert run(deck(tmp_path, "L$1 PAD VDD 1n"), target).returncode == 1
    assert target.read_text() == "older\n"


def test_help():
    result = subprocess.run([sys.executable, str(SCRIPT), "--help"], capture_output=True, text=True)
    assert result.returncode == 0
    assert "IN" in result.stdout and "OUT" in result.stdout
