"""netlist/reader.py: what it reads, as which kit device, and what it refuses."""
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from conftest import load_module

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "reader"
CELLS = sorted((ROOT / "cells").glob("*.spice"))
SCRIPT = ROOT / "netlist" / "reader.py"
reader = load_module("netlist/reader.py")


def cell(tmp_path, *lines):
    """A file with LINES inside one .subckt; the first of them is line 3."""
    path = tmp_path / "case.spice"
    path.write_text("* reader case\n.subckt top a b c d\n" + "\n".join(lines) + "\n.ends top\n")
    return path


def devices(netlist):
    """Every device as name: (class, {terminal: net}, {parameter: value})."""
    result = {}
    for circuit in netlist.each_circuit():
        for device in circuit.each_device():
            cls = device.device_class()
            nets = {t.name: device.net_for_terminal(t.id()).name for t in cls.terminal_definitions()}
            values = {p.name: round(device.parameter(p.id()), 6) for p in cls.parameter_definitions()}
            result[device.name] = (cls.name, nets, values)
    return result


def calls(netlist):
    """Every subcircuit call as name: (called circuit, nets in pin order)."""
    result = {}
    for circuit in netlist.each_circuit():
        for call in circuit.each_subcircuit():
            called = call.circuit_ref()
            result[call.name] = (called.name, [call.net_for_pin(pin.id()).name for pin in called.each_pin()])
    return result


def refusal(path, load=None):
    with pytest.raises(reader.Refusal) as caught:
        (load or reader.read)(str(path))
    return str(caught.value)


def run(*files):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, files)], capture_output=True, text=True)


# KLayout's stock reader

def test_stock_reader_refuses_three_node_diode():
    with pytest.raises(RuntimeError, match=r"two nodes .*, line 3 "):
        db.Netlist().read(str(CASES / "bu_esdin_diff.spice"), db.NetlistSpiceReader())


def test_stock_reader_takes_bracketed_model_silently():
    netlist = db.Netlist()
    netlist.read(str(CASES / "dollar_model.spice"), db.NetlistSpiceReader())
    (cls, _, values), = devices(netlist).values()
    assert cls == "$[RR1]"
    assert values["W"] == 0 and values["L"] == 0


def stock(tmp_path, text):
    path = tmp_path / "stock.spice"
    path.write_text(".subckt inner x y\n.ends\n.subckt top a b c d\n" + text + "\n.ends\n")
    netlist = db.Netlist()
    netlist.read(str(path), db.NetlistSpiceReader())
    return netlist


def test_stock_reader_ends_the_line_at_a_semicolon_after_white_space(tmp_path):
    line = "M1 a b c d sg13_lv_nmos w=0.74u l=0.13u"
    assert devices(stock(tmp_path, line + " ; e f")) == devices(stock(tmp_path, line))
    assert calls(stock(tmp_path, "X1 a b inner ;c d")) == {"1": ("INNER", ["A", "B"])}


def test_stock_reader_keeps_a_glued_semicolon_in_a_name(tmp_path):
    (_, nets, _), = devices(stock(tmp_path, "M1 a b;c c d sg13_lv_nmos w=0.74u l=0.13u")).values()
    assert nets["G"] == "B;C"


def test_stock_reader_loses_the_continuation_of_a_semicolon_line(tmp_path):
    assert calls(stock(tmp_path, "X1 a ; note\n+ b inner")) == {"1": ("A", [])}


def test_stock_reader_reads_on_past_a_dollar(tmp_path):
    assert calls(stock(tmp_path, "X1 a b inner $ c")) == {"1": ("C", ["A", "B", "INNER", "$"])}


# ngspice

def test_ngspice_comment_forms(tmp_path):
    deck = tmp_path / "comments.cir"
    deck.write_text("* comment forms\n"
                    "R1 a 0 1k ; note\n"
                    "R2 a b;c 2k\n"
                    "R3 a 0 3k $ note\n"
                    "R4 a 0 4k $note\n"
                    "R5 a 0 5k,$note\n"
                    "R6 a 0 6k//note\n"
                    "R7 a$b 0 7k\n"
                    "R8 a 0 ; note\n"
                    "+ 8k\n"
                    "V1 a 0 1\n"
                    ".control\nlisting\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    listed = [line.split(" : ", 1)[1] for line in result.stdout.splitlines() if " : r" in line]
    assert listed == ["r1 a 0 1k", "r2 a b", "r3 a 0 3k", "r4 a 0 4k", "r5 a 0 5k,", "r6 a 0 6k",
                      "r7 a$b 0 7k", "r8 a 0 8k"]


# Read

def test_esd_form_reads_as_the_kit_deck_extracts():
    assert devices(reader.read(str(CASES / "bu_esdin_diff.spice"))) == {
        "VP": ("diodevdd_2kv", {"B": "VDD", "E": "PADP", "C": "VSS"}, {"m": 1}),
        "SP": ("diodevss_2kv", {"C": "VDD", "E": "PADP", "B": "VSS"}, {"m": 1}),
        "VN": ("diodevdd_2kv", {"B": "VDD", "E": "PADN", "C": "VSS"}, {"m": 1}),
        "SN": ("diodevss_2kv", {"C": "VDD", "E": "PADN", "B": "VSS"}, {"m": 1}),
    }


def test_cells_found():
    assert CELLS, "no cells/*.spice"


@pytest.mark.parametrize("path", CELLS, ids=lambda path: path.name)
def test_cell_reads(path):
    assert list(reader.read(str(path)).each_circuit())


@pytest.mark.parametrize("model", sorted(reader.ESD_DIODES))
def test_every_esd_diode_reads(tmp_path, model):
    (cls, nets, values), = devices(reader.read(str(cell(tmp_path, f"D1 a b c {model} m=2")))).values()
    order = ("B", "E", "C") if "diodevdd" in model else ("C", "E", "B")
    assert (cls, nets, values) == (model, dict(zip(order, "ABC")), {"m": 2})


@pytest.mark.parametrize("model", sorted(reader.CLAMPS))
def test_two_node_clamp_reads(tmp_path, model):
    assert devices(reader.read(str(cell(tmp_path, f"D1 a b {model} m=1")))) == {
        "1": (model, {"C": "A", "A": "B"}, {"m": 1})}


@pytest.mark.parametrize("model", sorted(reader.ANTENNAS))
def test_antenna_diode_reads_anode_first(tmp_path, model):
    path = cell(tmp_path, f"D1 a b {model} A=0.6084p P=3.12u m=2")
    assert devices(reader.read(str(path))) == {
        "1": (model, {"A": "A", "C": "B"}, {"A": 0.6084, "P": 3.12, "m": 2})}


def test_mos_call_makes_the_kit_mos4_device(tmp_path):
    path = cell(tmp_path, "XMN a b c d sg13_lv_nmos w=0.74u l=0.13u ng=2 m=2")
    (cls, nets, values), = devices(reader.read(str(path))).values()
    assert cls == "sg13_lv_nmos" and nets == {"D": "A", "G": "B", "S": "C", "B": "D"}
    assert (values["W"], values["L"], values["rfmode"]) == (1.48, 0.13, 0)


def test_tap_makes_the_kit_tap_device(tmp_path):
    path = cell(tmp_path, "RN a b ntap1 A=0.435p P=3.5u")
    assert devices(reader.read(str(path))) == {
        "N": ("ntap1", {"TIE": "A", "WELL": "B"}, {"A": 0.435, "P": 3.5})}


def test_dollar_inside_a_node_is_a_net_name(tmp_path):
    (_, nets, _), = devices(reader.read(str(cell(tmp_path, "D1 a net$1 c diodevdd_2kv")))).values()
    assert nets["E"] == "NET$1"


def test_dollar_inside_a_subcircuit_name_reads(tmp_path):
    path = tmp_path / "case.spice"
    path.write_text(".subckt inv$1 x y\n.ends\n.subckt top a b\nX1 a b inv$1\n.ends\n")
    assert reader.scan(str(path)) == ["inv$1", "top"]
    reader.read(str(path))


@pytest.mark.parametrize("commented, plain", [
    ("M1 a b c d sg13_lv_nmos w=0.74u l=0.13u ; drive", "M1 a b c d sg13_lv_nmos w=0.74u l=0.13u"),
    ("D1 a b c diodevdd_2kv m=2 ;pad c", "D1 a b c diodevdd_2kv m=2"),
    ("XMN a b c d sg13_lv_nmos w=0.74u l=0.13u\t; drive", "XMN a b c d sg13_lv_nmos w=0.74u l=0.13u"),
    ("RN a b ntap1\n+ A=0.435p P=3.5u ; tap", "RN a b ntap1 A=0.435p P=3.5u"),
    ("RN a b ntap1 A=0.435p P=3.5u\n+ ; tap", "RN a b ntap1 A=0.435p P=3.5u"),
    ("; tap\nRN a b ntap1 A=0.435p P=3.5u", "RN a b ntap1 A=0.435p P=3.5u"),
], ids=["M", "D", "X_mos", "continuation", "continuation_comment_only", "comment_line"])
def test_semicolon_comment_after_white_space_reads(tmp_path, commented, plain):
    expected = devices(reader.read(str(cell(tmp_path, plain))))
    assert devices(reader.read(str(cell(tmp_path, commented)))) == expected


def test_semicolon_comment_on_subcircuit_lines_reads(tmp_path):
    path = tmp_path / "case.spice"
    path.write_text(".subckt inner x y ; pins\n.ends inner ;\n.subckt top a b\nX1 a b inner ; c d\n.ends\n")
    assert reader.scan(str(path)) == ["inner", "top"]
    assert calls(reader.read(str(path))) == {"1": ("INNER", ["A", "B"])}


# Refused: the file, the line of the token at fault, the reason

def test_refuses_bracketed_model_before_dollar_parameters():
    path = CASES / "dollar_model.spice"
    assert refusal(path) == f"{path}:3: $[RR1]: bracketed model names are not read"


def test_refuses_dollar_parameter_on_continuation_line():
    path = CASES / "dollar_continuation.spice"
    assert refusal(path) == f"{path}:4: $L=6u: parameters starting with '$' are not read"


def test_refuses_missing_file(tmp_path):
    path = tmp_path / "nofile.spice"
    assert refusal(path) == f"{path}: cannot read (No such file or directory)"


def test_refuses_binary_file(tmp_path):
    path = tmp_path / "case.spice"
    path.write_bytes(b".subckt top a\n\xff\xfe\n.ends\n")
    assert refusal(path).startswith(f"{path}: cannot read (")


@pytest.mark.parametrize("line, fragment", [
    ("XMN a b c d sg13_lv_nmos $W=600n w=0.74u l=0.13u", "$W=600n: parameters starting with '$'"),
    ("RN a b ntap1 A=0.435p P=3.5u $foo", "$foo: inline comment '$'"),
    ("C1 a b cap_cmim $W=6u", "$W=6u: parameters starting with '$'"),
    ("D1 a b c $diodevdd_2kv m=1", "$diodevdd_2kv: model names starting with '$'"),
    ("M1 a b c d [sg13_lv_nmos] w=0.74u l=0.13u", "bracketed model"),
    ("M1 a b c d $[sg13_lv_nmos] w=0.74u l=0.13u", "bracketed model"),
    ("C1 a b 1p $[cap_cmim]", "bracketed model"),
    ("XMN a b c sg13_lv_nmos w=0.74u l=0.13u", "sg13_lv_nmos takes 4 nodes, found 3"),
    ("RN a", "too few nodes"),
    ("V1 a b 1.2", "V elements are not read"),
    ("C1 a b 1p", "C elements are not read"),
    ("RN a b ntap1 A = 0.435p P=3.5u", "stray '='"),
    ("RN a b ntap1 A=0.435p P=", "stray '='"),
    ("XMN a b c d sg13_lv_nmos w=0.74u 1=2 l=0.13u", "1=2: garbled parameter"),
    ("RN a b A=0.435p ntap1 P=3.5u", "ntap1: node or model after the parameters"),
    ("XMN a 'b c' d sg13_lv_nmos w=0.74u l=0.13u", "quotes are not read"),
    ("D1 a b c dantenna A=0.6084p P=3.12u", "dantenna takes 2 nodes, found 3"),
    ("D1 a b dantenna", "parameter A is missing"),
    ("D1 a b dpantenna A=0.6084p", "parameter P is missing"),
    ("D1 a b dantenna A=0.6084p P=3.12u w=0.78u", "parameter W is not read here"),
    ("D1 a b dschottky A=0.6084p P=3.12u", "diode model dschottky is not read"),
    ("D1 a b diodevdd_2kv m=1", "diodevdd_2kv takes 3 nodes, found 2"),
    ("D1 a b c d diodevss_2kv m=1", "diodevss_2kv takes 3 nodes, found 4"),
    ("D1 a nmoscl_2 m=1", "nmoscl_2 takes 2 nodes, found 1"),
    ("D1 a b c nmoscl_2 m=1", "nmoscl_2 takes 2 nodes, found 3"),
    ("M1 a b c d nch w=0.74u l=0.13u", "MOS model nch is not read"),
    ("R1 a b 10", "resistor model 10 is not read"),
    ("RN a b c ntap1 A=0.435p P=3.5u", "ntap1 takes 2 nodes, found 3"),
    ("D1 a b c diodevdd_2kv w=1u", "parameter W is not read here"),
    ("D1 a b c diodevdd_2kv m=1 m=2", "parameter M given twice"),
    ("D1 a b c diodevdd_2kv m=0", "M=0 must be a whole number"),
    ("D1 a b c diodevdd_2kv m=1.5", "M=1.5 must be a whole number"),
    ("XMN a b c d sg13_lv_nmos w=0.74u l=0.13u ng=0", "NG=0 must be a whole number"),
    ("XMN a b c d sg13_lv_nmos w=0 l=0.13u", "W=0 must be positive"),
    ("XMN a b c d sg13_lv_nmos w=0.74u l=-0.13u", "L=-1.3e-07 must be positive"),
    ("RN a b ntap1 A=0 P=3.5u", "A=0 must be positive"),
    ("XMN a b c d sg13_lv_nmos l=0.13u", "parameter W is missing"),
    ("RN a b ntap1 A=0.435p", "parameter P is missing"),
    ("X1 a b nocell", "subcircuit nocell is not defined"),
    ("M1 a b c d sg13_lv_nmos w=0.74u l=0.13u $ drive", "$: inline comment '$'"),
    ("M1 a b c d sg13_lv_nmos w=0.74u l=0.13u\t$drive", "$drive: inline comment '$'"),
    ("M1 a b c d sg13_lv_nmos w=0.74u l=0.13u;drive", "l=0.13u;drive: inline comment ';' must follow white space"),
    ("D1 a b c diodevdd_2kv m=2 $pad", "$pad: inline comment '$'"),
    ("D1 a b c diodevdd_2kv $ m=2", "$: inline comment '$'"),
    ("D1 a $4 c diodevdd_2kv", "$4: inline comment '$'"),
    ("D1 a b c diodevdd_2kv m=2,$pad", "m=2,$pad: inline comment '$'"),
    ("D1 a b;c c diodevdd_2kv", "b;c: inline comment ';' must follow white space"),
    ("XMN a b c d sg13_lv_nmos w=0.74u l=0.13u $ drive", "$: inline comment '$'"),
    ("XMN a b c d sg13_lv_nmos; w=0.74u l=0.13u", "sg13_lv_nmos;: inline comment ';' must follow white space"),
    ("RN a b ntap1 A=0.435p P=3.5u //tap", "//tap: inline comment '//'"),
])
def test_refuses_element_line(tmp_path, line, fragment):
    path = cell(tmp_path, line)
    message = refusal(path)
    assert message.startswith(f"{path}:3: ") and fragment in message


def test_dollar_inside_a_value_is_not_a_dollar_token(tmp_path):
    message = refusal(cell(tmp_path, "XMN a b c d sg13_lv_nmos w=0.74u$ l=0.13u"))
    assert "garbled" in message and "starting with '$'" not in message


@pytest.mark.parametrize("text, line, fragment", [
    (".subckt top a b\nRN a b ntap1\n* A and P\n+ A=0.435p P=3.5u\n.ends\n", 4, "continuation line"),
    ("+ A=0.435p\n.subckt top a b\n.ends\n", 1, "continuation line"),
    (".include inner.spice\n.subckt top a b\n.ends\n", 1, ".include is not read"),
    ("RN a b ntap1 A=0.435p P=3.5u\n", 1, "element outside a .subckt"),
    (".subckt top a\n.subckt inner b\n.ends\n.ends\n", 2, "nested .subckt"),
    (".ends\n", 1, ".ends with no open .subckt"),
    (".subckt top a\n.ends inner\n", 2, ".ends does not close top"),
    (".subckt top a\nRN a b ntap1 A=0.435p P=3.5u\n", 1, ".subckt top has no .ends"),
    (".subckt top a\n.ends\n.subckt TOP b\n.ends\n", 3, "subcircuit TOP is defined twice"),
    (".subckt top a w=1u\n.ends\n", 1, "parameters on .subckt are not read"),
    (".subckt\n.ends\n", 1, ".subckt without a name"),
    (".subckt inner x y\n.ends\n.subckt top a\nX1 a inner\n.ends\n", 4, "inner has 2 pins, the call gives 1"),
    (".subckt inner x y\n.ends\n.subckt top a b\nX1 a b inner w=1u\n.ends\n", 4, "parameters on a subcircuit call"),
    ("* no subcircuit\n", None, "no .subckt"),
    ("", None, "no .subckt"),
    (".subckt top a b\nRN a b ntap1\n+ A=0.435p P=3.5u $ tap\n.ends\n", 3, "$: inline comment '$'"),
    (".subckt top a b\nRN a b ntap1\n+ A=0.435p P=3.5u;tap\n.ends\n", 3, "P=3.5u;tap: inline comment ';'"),
    (".subckt top a b\nRN a b ntap1 ; tap\n+ A=0.435p P=3.5u\n.ends\n", 2,
     "inline comment ';' on a line continued by a '+' line"),
    (".subckt top a b\nRN a b\n+ ntap1 ; tap\n+ A=0.435p P=3.5u\n.ends\n", 3,
     "inline comment ';' on a line continued by a '+' line"),
    (".subckt top a b\nRN a b ntap1 A=0.435p P=3.5u\n; tap\n+ A=0.435p\n.ends\n", 4, "continuation line"),
    (".subckt inner x y\n.ends\n.subckt top a b\nX1 a b inner $ c\n.ends\n", 4, "$: inline comment '$'"),
    (".subckt inner x y\n.ends\n.subckt top a b\nX1 a b inner;c\n.ends\n", 4, "inner;c: inline comment ';'"),
    (".subckt top a b $ c\n.ends\n", 1, "$: inline comment '$'"),
    (".subckt top a b;c\n.ends\n", 1, "b;c: inline comment ';'"),
    (".subckt top a\n.ends top $ c\n", 2, "$: inline comment '$'"),
    ("$ note\n.subckt top a\n.ends\n", 1, "comment line starting with '$'"),
], ids=["continuation_after_comment", "continuation_first", "include", "outside_subckt", "nested",
        "ends_alone", "ends_other_name", "no_ends", "defined_twice", "subckt_parameters", "subckt_no_name",
        "pin_count", "call_parameters", "comment_only", "empty", "continuation_dollar", "continuation_glued_semicolon",
        "semicolon_then_continuation", "semicolon_on_continuation_then_more", "continuation_after_semicolon_line",
        "call_dollar", "call_glued_semicolon", "subckt_dollar", "subckt_glued_semicolon", "ends_dollar",
        "dollar_line"])
def test_refuses_file(tmp_path, text, line, fragment):
    path = tmp_path / "case.spice"
    path.write_text(text)
    message = refusal(path)
    assert message.startswith(f"{path}:{line}: " if line else f"{path}: ") and fragment in message


# The delegate without the line scan

def test_delegate_alone_refuses_other_three_node_diode(tmp_path):
    message = refusal(cell(tmp_path, "D1 a b c dschottky"), reader.load)
    assert ":3: diode model dschottky is not read" in message


def test_delegate_alone_refuses_dollar_parameter(tmp_path):
    message = refusal(cell(tmp_path, "D1 a b c diodevdd_2kv $W=600n"), reader.load)
    assert ":3: parameter $W is not read here" in message


def test_klayout_error_keeps_its_line(tmp_path):
    path = tmp_path / "case.spice"
    path.write_text(".subckt top a\n.ends\n.subckt top a\n.ends\n")
    assert refusal(path, reader.load) == f"{path}:3: Redefinition of circuit TOP"


def test_klayout_error_without_line_still_refuses():
    assert str(reader.refusal_from_klayout("case.spice", RuntimeError("odd"))) == "case.spice: odd"


# Command line

def test_cli_prints_one_line_per_file(tmp_path):
    tap = cell(tmp_path, "RN a b ntap1 A=0.435p P=3.5u", "RP c d ptap1 A=0.435p P=3.5u")
    result = run(CASES / "bu_esdin_diff.spice", tap)
    assert result.returncode == 0 and result.stderr == ""
    assert result.stdout.splitlines() == [f"{CASES / 'bu_esdin_diff.spice'}: bu_esdin_diff, 4 devices",
                                          f"{tap}: top, 2 devices"]


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_cli_counts_devices_of_every_subcircuit(tmp_path, order):
    body = {1: ".subckt one a b c\nD1 a b c diodevdd_2kv\n.ends\n",
            2: ".subckt two a b\nD1 a b nmoscl_2\nD2 a b nmoscl_4\n.ends\n"}
    path = tmp_path / "case.spice"
    path.write_text("".join(body[n] for n in order))
    assert run(path).stdout.endswith(", 3 devices\n")


def test_cli_refusal_goes_to_stderr_and_exits_1(tmp_path):
    good, bad = CASES / "bu_esdin_diff.spice", CASES / "dollar_model.spice"
    result = run(bad, good)
    assert result.returncode == 1
    assert result.stderr == f"{bad}:3: $[RR1]: bracketed model names are not read\n"
    assert result.stdout.startswith(f"{good}: ")


def test_cli_needs_a_file():
    assert run().returncode != 0


def test_cli_help():
    result = run("--help")
    assert result.returncode == 0 and "FILE:LINE" in result.stdout
