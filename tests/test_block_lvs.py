"""block/lvs_kit.py: the kit's LVS deck on the routed block, its block netlist and its planted faults."""
import functools
import os
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

from conftest import apply_patch, copy_sources, load_module

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "block" / "rx_input.gds"
DEF = ROOT / "build" / "block" / "rx_input.def"
VERILOG = ROOT / "block" / "rx_input.v"
CELLS = ROOT / "cells"
ENV = dict(os.environ, PDK="ihp-sg13g2")
OUTPUTS = ("rx_input_extracted.cir", "rx_input.lvsdb", "rx_input.log")
MATCH_LINE = "Congratulations! Netlists match."
MISMATCH_LINE = "ERROR : Netlists don't match"


@functools.cache
def lvs_kit():
    return load_module("block/lvs_kit.py")


def check(root=ROOT, env=ENV, **paths):
    command = [sys.executable, str(Path(root) / "block" / "lvs_kit.py")]
    for option, path in paths.items():
        command += [f"--{option}", str(path)]
    return subprocess.run(command, cwd=root, env=env, capture_output=True, text=True)


def value(result, key):
    lines = [line for line in result.stdout.splitlines() if line.startswith(f"{key} = ")]
    assert len(lines) == 1, f"no single `{key} = ` line:\n{result.stdout}{result.stderr}"
    return lines[0].split(" = ", 1)[1]


def copy_project(dst):
    return copy_sources(dst, ("block", "cells", "measure", "netlist"))


# Deck runs, one per module

@pytest.fixture(scope="module")
def routed():
    assert GDS.is_file() and DEF.is_file(), "the routed block is missing: run make block first"
    result = check()
    return result, ROOT / value(result, "run_dir")


FAULTS = ["rx_swapped", "esd_diode_dropped", "tap_no_ntap"]


@pytest.fixture(scope="module")
def faulty(tmp_path_factory):
    runs = {}
    for fault in FAULTS:
        repo = copy_project(tmp_path_factory.mktemp(fault) / "repo")
        apply_patch(repo, f"tests/cases/faults/block_lvs_{fault}.patch")
        result = check(repo, gds=GDS, **{"def": DEF})
        runs[fault] = (result, repo / value(result, "run_dir") if "run_dir = " in result.stdout else None)
    return runs


def test_routed_block_matches(routed):
    result, _ = routed
    assert result.returncode == 0, result.stdout + result.stderr
    assert value(result, "match") == "yes"
    assert value(result, "wells") == "11"
    for kind, count in [("diodevdd_2kv", 2), ("diodevss_2kv", 2), ("ntap1", 11), ("ptap1", 1),
                        ("sg13_lv_nmos", 69), ("sg13_lv_pmos", 69)]:
        assert value(result, f"device {kind}") == (f"{count} matched, 0 mismatched, 0 layout only, "
                                                    "0 schematic only")
    assert value(result, "written ntap1") == "26"
    assert value(result, "pins").startswith("13 matched, 0 mismatched,")
    assert value(result, "ports without devices") == "VBIAS"


def test_rx_swapped_fails(faulty):
    result, _ = faulty["rx_swapped"]
    assert result.returncode == 1, result.stdout + result.stderr
    assert value(result, "match") == "no"
    assert "Port mismatch 'PADP,RXP' vs. 'PADP,RXN'" in result.stderr
    assert "the deck's log says the netlists don't match" in result.stderr


def test_esd_diode_dropped_fails(faulty):
    result, _ = faulty["esd_diode_dropped"]
    assert result.returncode == 1, result.stdout + result.stderr
    assert value(result, "written diodevss_2kv") == "1"
    assert value(result, "device diodevss_2kv") == "1 matched, 0 mismatched, 1 layout only, 0 schematic only"
    assert "device diodevss_2kv: 1 not matched" in result.stderr


def test_tap_without_ntap_fails(faulty):
    result, _ = faulty["tap_no_ntap"]
    assert result.returncode == 1, result.stdout + result.stderr
    assert value(result, "device ntap1") == "0 matched, 0 mismatched, 11 layout only, 0 schematic only"
    assert "device ntap1: 11 not matched" in result.stderr


# Inputs

@pytest.mark.parametrize("option, what", [
    ("gds", "GDS"), ("def", "DEF"), ("verilog", "Verilog netlist"), ("cells", "cell schematic"),
])
def test_missing_input_fails(tmp_path, option, what):
    result = check(**{option: tmp_path / "nothing"})
    assert result.returncode == 2, result.stdout + result.stderr
    assert what in result.stderr and "does not exist" in result.stderr
    assert "match = " not in result.stdout


def edited(tmp_path, source, old, new):
    text = source.read_text()
    assert old in text, old
    path = tmp_path / source.name
    path.write_text(text.replace(old, new, 1))
    return path


def line_with(path, text):
    return next(number for number, line in enumerate(path.read_text().splitlines(), 1) if text in line)


@pytest.mark.parametrize("old, new, says", [
    ("bu_inv1 u_ck_n (.A(ck_in), .Y(ck_n));", "bu_inv1 u_ck_n (ck_in, ck_n);", "not a named connection"),
    (".X(CLK[7])", ".X(CLK[8])", "CLK[8] lies outside [7:0]"),
    (".X(CLK[7])", ".X(CLK)", "bus CLK is connected whole"),
    (".A(ck_p0), .X(CLK[0])", ".A(ck_q0), .X(CLK[0])", "net ck_q0 is not declared"),
    (".A(ck_in)", ".A(ck_in), .A(ck_n)", "pin A of u_ck_n is connected twice"),
    ("  assign RXP = PADP;", "  always RXP = PADP;", "statement not read"),
])
def test_garbled_verilog_line_fails(tmp_path, old, new, says):
    verilog = edited(tmp_path, VERILOG, old, new)
    line = line_with(verilog, new.strip())
    result = check(verilog=verilog)
    assert result.returncode == 2, result.stdout + result.stderr
    assert f"{verilog}:{line}: " in result.stderr and says in result.stderr


@pytest.mark.parametrize("old, new, says", [
    ("endmodule", "", "expected endmodule"),
    ("  inout RXN;\n", "", "port RXN has no direction"),
    ("bu_inv1 u_ck_n (", "bu_inv1 u_ck_nn (", "instance u_ck_nn (bu_inv1) of the Verilog is not placed"),
    ("bu_inv1 u_ck_n (", "bu_buf2 u_ck_n (", "u_ck_n is bu_buf2 in the Verilog, bu_inv1 in the DEF"),
    ("bu_inv1 u_ck_n (.A(ck_in), .Y(ck_n));", "bu_inv1 u_ck_n (.B(ck_in), .Y(ck_n));", "bu_inv1 has no pin B"),
    ("  bu_buf2 u_spare5_buf1 (.A(spare5_hi), .X());\n", "",
     "component u_spare5_buf1 (bu_buf2) has signal pins but is not in the Verilog"),
])
def test_verilog_that_disagrees_fails(tmp_path, old, new, says):
    result = check(verilog=edited(tmp_path, VERILOG, old, new))
    assert result.returncode == 2, result.stdout + result.stderr
    assert says in result.stderr


def test_last_bit_of_the_bus_is_read():
    module = lvs_kit().read_verilog(str(VERILOG))
    assert "CLK[7]" in module.ports and "CLK[0]" in module.ports and "CLK[8]" not in module.nets


@pytest.mark.parametrize("old, new, says", [
    ("- u_ck_n bu_inv1 + PLACED", "- u_ck_n bu_inv1 + PLACE", "component line not read"),
    ("UNITS DISTANCE MICRONS 1000 ;", "UNITS DISTANCE MICRONS x ;", "UNITS line not read"),
])
def test_garbled_def_line_fails(tmp_path, old, new, says):
    path = edited(tmp_path, DEF, old, new)
    line = line_with(path, new)
    result = check(**{"def": path})
    assert result.returncode == 2, result.stdout + result.stderr
    assert f"{path}:{line}: {says}" in result.stderr


@pytest.mark.parametrize("count", [155, 157])
def test_def_count_just_off_fails(tmp_path, count):
    path = edited(tmp_path, DEF, "COMPONENTS 156 ;", f"COMPONENTS {count} ;")
    result = check(**{"def": path})
    assert result.returncode == 2, result.stdout + result.stderr
    assert f"COMPONENTS says {count}, 156 were read" in result.stderr


def test_def_without_units_fails(tmp_path):
    result = check(**{"def": edited(tmp_path, DEF, "UNITS DISTANCE MICRONS 1000 ;", "")})
    assert result.returncode == 2, result.stdout + result.stderr
    assert "no UNITS line" in result.stderr


def test_flipped_cell_fails(tmp_path):
    text = DEF.read_text()
    line = next(line for line in text.splitlines() if line.strip().startswith("- u_ck_n "))
    flipped = line.replace(") N ;", ") FS ;") if line.endswith(") N ;") else line.replace(") FS ;", ") N ;")
    assert flipped != line
    path = tmp_path / DEF.name
    path.write_text(text.replace(line, flipped))
    result = check(**{"def": path})
    assert result.returncode == 2, result.stdout + result.stderr
    assert "component u_ck_n is placed" in result.stderr and "not on the row's VDD side" in result.stderr


def cells_copy(tmp_path):
    cells = tmp_path / "cells"
    shutil.copytree(CELLS, cells)
    return cells


def test_pmos_body_on_another_rail_fails(tmp_path):
    cells = cells_copy(tmp_path)
    inverter = cells / "bu_inv1.spice"
    inverter.write_text(inverter.read_text().replace("XMP Y A VDD VDD", "XMP Y A VDD VBIAS"))
    result = check(cells=cells)
    assert result.returncode == 2, result.stdout + result.stderr
    assert "the nwell node VBIAS of bu_inv1 is neither VDD nor a node of its own" in result.stderr


def test_tap_well_node_used_elsewhere_fails(tmp_path):
    cells = cells_copy(tmp_path)
    tap = cells / "bu_tap.spice"
    tap.write_text(tap.read_text().replace("RP VSS sub ptap1", "RP nwell sub ptap1"))
    result = check(cells=cells)
    assert result.returncode == 2, result.stdout + result.stderr
    assert "the nwell node nwell of bu_tap is neither VDD nor a node of its own" in result.stderr


def test_garbled_cell_schematic_fails(tmp_path):
    cells = cells_copy(tmp_path)
    buffer = cells / "bu_buf2.spice"
    buffer.write_text(buffer.read_text().replace("w=0.74u l=0.13u ng=1 m=2", "w=0.74u l=0.13u ng=1 m="))
    line = next(number for number, text in enumerate(buffer.read_text().splitlines(), 1) if text.endswith("m="))
    result = check(cells=cells)
    assert result.returncode == 2, result.stdout + result.stderr
    assert f"{buffer}:{line}: " in result.stderr


# Kit and deck outputs

def test_made_up_kit_fails(tmp_path):
    result = check(env=dict(ENV, PDK_ROOT=str(tmp_path / "nokit")))
    assert result.returncode == 2, result.stdout + result.stderr
    assert "nokit" in result.stderr and "run_lvs.py" in result.stderr
    assert "match = " not in result.stdout


def fake_kit(tmp_path, outputs, exit_code=0):
    """A PDK_ROOT whose run_lvs.py copies `outputs` ({name: bytes}) into --run_dir and exits `exit_code`."""
    source = tmp_path / "outputs"
    source.mkdir()
    for name, data in outputs.items():
        (source / name).write_bytes(data)
    script = tmp_path / "fakekit" / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"
    script.parent.mkdir(parents=True)
    script.write_text(
        "import shutil, sys\n"
        "from pathlib import Path\n"
        "run = [a.split('=', 1)[1] for a in sys.argv if a.startswith('--run_dir=')][0]\n"
        f"for f in Path({str(source)!r}).iterdir():\n"
        "    shutil.copy(f, run)\n"
        f"sys.exit({exit_code})\n")
    return dict(ENV, PDK_ROOT=str(tmp_path / "fakekit"), PYTHON_EXE=sys.executable)


def outputs_of(run):
    return {name: (run / name).read_bytes() for name in OUTPUTS}


def test_fake_kit_with_the_routed_outputs_passes(tmp_path, routed):
    result = check(env=fake_kit(tmp_path, outputs_of(routed[1])))
    assert result.returncode == 0, result.stdout + result.stderr
    assert value(result, "match") == "yes"


def test_deck_crash_fails(tmp_path, routed):
    result = check(env=fake_kit(tmp_path, outputs_of(routed[1]), exit_code=3))
    assert result.returncode == 2, result.stdout + result.stderr
    assert "run_lvs.py exited 3" in result.stderr
    assert "match = " not in result.stdout


@pytest.mark.parametrize("name, what", [
    ("rx_input_extracted.cir", "extracted netlist"), ("rx_input.lvsdb", "LVS report"), ("rx_input.log", "LVS log"),
])
@pytest.mark.parametrize("empty", [False, True])
def test_missing_or_empty_output_fails(tmp_path, routed, name, what, empty):
    outputs = outputs_of(routed[1])
    if empty:
        outputs[name] = b""
    else:
        del outputs[name]
    result = check(env=fake_kit(tmp_path, outputs))
    assert result.returncode == 2, result.stdout + result.stderr
    assert what in result.stderr and ("is empty" if empty else "does not exist") in result.stderr
    assert "match = " not in result.stdout


@pytest.mark.parametrize("verdicts", ["none", "both"])
def test_log_without_a_single_verdict_fails(tmp_path, routed, verdicts):
    outputs = outputs_of(routed[1])
    log = outputs["rx_input.log"].decode()
    assert MATCH_LINE in log
    log = log.replace(MATCH_LINE, "" if verdicts == "none" else f"{MATCH_LINE}\n{MISMATCH_LINE}")
    outputs["rx_input.log"] = log.encode()
    result = check(env=fake_kit(tmp_path, outputs))
    assert result.returncode == 2, result.stdout + result.stderr
    assert "no single comparison verdict" in result.stderr


def test_matching_report_with_a_mismatching_log_fails(tmp_path, routed):
    outputs = outputs_of(routed[1])
    outputs["rx_input.log"] = outputs["rx_input.log"].decode().replace(MATCH_LINE, MISMATCH_LINE).encode()
    result = check(env=fake_kit(tmp_path, outputs))
    assert result.returncode == 1, result.stdout + result.stderr
    assert "the deck's log says the netlists don't match" in result.stderr


def test_mismatching_report_with_a_matching_log_fails(tmp_path, routed, faulty):
    fault_run = faulty["esd_diode_dropped"][1]
    outputs = outputs_of(fault_run)
    outputs["rx_input.log"] = outputs_of(routed[1])["rx_input.log"]
    result = check(env=fake_kit(tmp_path, outputs))
    assert result.returncode == 1, result.stdout + result.stderr
    assert "device diodevss_2kv: 1 not matched" in result.stderr
    assert "the deck's log says" not in result.stderr


@pytest.mark.parametrize("entry, says", [
    ("   M(E B(Port mismatch))\n", "cannot read the LVS report"),
    ("   M(X B('Port mismatch'))\n", "log entry not read"),
])
def test_garbled_report_entry_fails(tmp_path, routed, entry, says):
    outputs = outputs_of(routed[1])
    lines = outputs["rx_input.lvsdb"].decode().splitlines(keepends=True)
    index = next(i for i, line in enumerate(lines) if line.lstrip().startswith("M("))
    lines[index] = entry
    outputs["rx_input.lvsdb"] = "".join(lines).encode()
    result = check(env=fake_kit(tmp_path, outputs))
    assert result.returncode == 2, result.stdout + result.stderr
    assert says in result.stderr and str(index + 1) in result.stderr
    assert "match = " not in result.stdout


@pytest.mark.parametrize("line, entry", [
    ("   M(E B('Port mismatch \\'PADP,RXP\\' vs. \\'PADP\\''))\n", ("E", "Port mismatch 'PADP,RXP' vs. 'PADP'")),
    ("   M(W B(Ambiguous))\n", ("W", "Ambiguous")),
])
def test_report_entry_quoted_or_bare_reads(line, entry):
    assert lvs_kit().log_entry(line) == entry


@pytest.mark.parametrize("line", ["   M(E B('unclosed))\n", "   M(E B(two words))\n", "   M(E)\n"])
def test_report_entry_not_read(line):
    with pytest.raises(ValueError, match="log entry not read"):
        lvs_kit().log_entry(line)


def test_garbled_extracted_line_fails(tmp_path, routed):
    outputs = outputs_of(routed[1])
    lines = outputs["rx_input_extracted.cir"].decode().splitlines(keepends=True)
    index = next(i for i, line in enumerate(lines) if line.startswith("R$"))
    lines[index] = "R$0 VDD ntap1\n"
    outputs["rx_input_extracted.cir"] = "".join(lines).encode()
    result = check(env=fake_kit(tmp_path, outputs))
    assert result.returncode == 2, result.stdout + result.stderr
    assert f"line {index + 1}:" in result.stderr


def test_extracted_netlist_short_of_a_device_fails(tmp_path, routed):
    outputs = outputs_of(routed[1])
    lines = outputs["rx_input_extracted.cir"].decode().splitlines(keepends=True)
    index = next(i for i, line in enumerate(lines) if line.startswith("R$"))
    del lines[index]
    outputs["rx_input_extracted.cir"] = "".join(lines).encode()
    result = check(env=fake_kit(tmp_path, outputs))
    assert result.returncode == 2, result.stdout + result.stderr
    assert "the extracted netlist and the LVS report disagree" in result.stderr


def test_wrong_arguments_fail():
    result = subprocess.run([sys.executable, str(ROOT / "block" / "lvs_kit.py"), "--gds"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert "usage:" in result.stderr


# Block netlist

def test_block_netlist_ties_wells_through_taps():
    mod = lvs_kit()
    module = mod.read_verilog(str(VERILOG))
    placement = mod.read_def(str(DEF))
    text, summary = mod.block_netlist(module, placement, str(CELLS))
    lines = text.splitlines()
    assert lines[1].startswith(".subckt rx_input ")
    ports = lines[1].split()[2:]
    assert "PADP,RXP" in ports and "PADN,RXN" in ports and "RXP" not in ports
    assert summary["masters"]["bu_fill1"] == 60 and sum(summary["masters"].values()) == 156
    assert not any(line.startswith("X") for line in lines)
    pmos = [line.split() for line in lines if line.endswith("sg13_lv_pmos") or " sg13_lv_pmos " in line]
    assert pmos and all(fields[4].startswith("nwell_") for fields in pmos)
    ntap = [line.split() for line in lines if " ntap1 " in line]
    assert len(ntap) == 26 and all(fields[1] == "VDD" and fields[2].startswith("nwell_") for fields in ntap)
    ptap = [line.split() for line in lines if " ptap1 " in line]
    assert len(ptap) == 26 and all(fields[1:3] == ["VSS", "VSS"] for fields in ptap)
    assert summary["ports_without_devices"] == ["VBIAS"]


@pytest.mark.parametrize("assign", ["assign RXP = PADP;", "assign PADP = RXP;"])
def test_joined_ports_are_named_alike_in_either_order(tmp_path, assign):
    mod = lvs_kit()
    verilog = edited(tmp_path, VERILOG, "assign RXP = PADP;", assign)
    names = mod.net_names(mod.read_verilog(str(verilog)))
    assert names["RXP"] == names["PADP"] == "PADP,RXP"
    assert names["RXN"] == names["PADN"] == "PADN,RXN"


def rows(*specs):
    """Rows of a test, each (name, x, y, orient, width) in DEF units."""
    mod = lvs_kit()
    return [mod.Row(*spec) for spec in specs]


HEIGHT = 4200
# NWell bands of an N row below a FS row touch when the FS row starts 0.62 um
# above the N row's top, because each reaches 0.31 um past its row's VDD edge
TOUCH = 620


@pytest.mark.parametrize("gap, shared", [(0, True), (TOUCH, True), (TOUCH + 1, False)])
def test_rows_share_a_well_across_their_vdd_edges(gap, shared):
    wells = lvs_kit().wells(rows(("A", 0, 0, "N", 4800), ("B", 0, HEIGHT + gap, "FS", 4800)), 1000)
    assert (wells["A"] == wells["B"]) == shared


def test_rows_do_not_share_a_well_across_their_vss_edges():
    wells = lvs_kit().wells(rows(("A", 0, 0, "FS", 4800), ("B", 0, HEIGHT, "N", 4800)), 1000)
    assert wells["A"] != wells["B"]


@pytest.mark.parametrize("gap, shared", [(0, True), (1, False)])
def test_row_segments_share_a_well_when_they_abut(gap, shared):
    wells = lvs_kit().wells(rows(("A", 0, 0, "N", 4800), ("B", 4800 + gap, 0, "N", 4800)), 1000)
    assert (wells["A"] == wells["B"]) == shared


def test_flipped_orientations_keep_their_vdd_side():
    wells = lvs_kit().wells(rows(("A", 0, 0, "FN", 4800), ("B", 0, HEIGHT, "S", 4800)), 1000)
    assert wells["A"] == wells["B"]


@pytest.mark.parametrize("order", [("ROW_B", "ROW_A"), ("ROW_A", "ROW_B")])
def test_well_is_named_after_its_least_row_in_either_order(order):
    first, second = order
    wells = lvs_kit().wells(rows((first, 0, 0, "N", 4800), (second, 0, HEIGHT, "FS", 4800)), 1000)
    assert wells[first] == wells[second] == "nwell_ROW_A"


def test_row_orientation_not_read_fails():
    mod = lvs_kit()
    with pytest.raises(mod.CheckError, match="orientation E is not read"):
        mod.wells(rows(("A", 0, 0, "E", 4800)), 1000)


# Verdict

def full_match():
    summary = {"ports": ["CLK_RX", "PADP,RXP", "VBIAS", "VDD", "VSS"], "ports_without_devices": ["VBIAS"]}
    devices = {"ntap1": Counter(matched=11), "sg13_lv_pmos": Counter(matched=69)}
    return dict(summary=summary, devices=devices, nets=Counter(matched=97, ambiguous=7),
                pins=Counter(matched=4), compared={"CLK_RX", "PADP,RXP", "VDD", "VSS"}, errors=[],
                pairs_match=True, verdict=True)


def test_full_match_has_no_problem():
    assert lvs_kit().problems(**full_match()) == []


@pytest.mark.parametrize("counts", [
    {"matched": 10, "layout only": 1}, {"matched": 10, "schematic only": 1}, {"matched": 10, "mismatched": 1},
    {"layout only": 2, "schematic only": 1}, {"layout only": 1, "schematic only": 2},
])
def test_every_unmatched_pair_is_counted(counts):
    results = full_match()
    results["devices"]["ntap1"] = Counter(counts)
    off = sum(count for key, count in counts.items() if key != "matched")
    assert lvs_kit().problems(**results) == [f"device ntap1: {off} not matched"]


def test_port_with_devices_left_out_of_the_comparison_fails():
    results = full_match()
    results["compared"].discard("PADP,RXP")
    assert lvs_kit().problems(**results) == ["ports not compared: PADP,RXP"]


def test_port_names_compare_in_upper_case():
    results = full_match()
    results["summary"]["ports"].append("clk_aux")
    results["compared"].add("CLK_AUX")
    assert lvs_kit().problems(**results) == []


@pytest.mark.parametrize("pairs_match, verdict, says", [
    (False, True, ["the report holds a circuit pair that does not match"]),
    (True, False, ["the deck's log says the netlists don't match"]),
])
def test_report_and_log_must_both_match(pairs_match, verdict, says):
    results = dict(full_match(), pairs_match=pairs_match, verdict=verdict)
    assert lvs_kit().problems(**results) == says


def test_report_error_fails():
    results = dict(full_match(), errors=["Port mismatch 'PADP,RXP' vs. 'PADP'"])
    assert lvs_kit().problems(**results) == ["report: Port mismatch 'PADP,RXP' vs. 'PADP'"]
