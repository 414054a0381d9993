"""block/lvs_kit.py: the kit's LVS deck on the routed block, its block netlist and its planted faults."""
import functools
import json
import os
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

from conftest import KIT, TECH_LEF, apply_patch, copy_sources, load_module

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "block" / "rx_input.gds"
ODB = ROOT / "build" / "block" / "rx_input.odb"
CELLS = ROOT / "cells"
CASES = ROOT / "tests" / "cases" / "block_lvs"
BLOCK_CELLS = ["bu_tap", "bu_tiehi", "bu_tielo", "bu_fill1", "bu_fill2", "bu_fill4", "bu_inv1", "bu_buf2",
               "bu_esdin_diff", "bu_clamp"]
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
    return copy_sources(dst, ("block", "cells", "char", "measure", "netlist"))


def edit_odb(folder, edit, *args):
    """A copy of the routed database with one edit of tests/cases/block_lvs/edit_odb.py, and its DEF."""
    odb, def_path = folder / "rx_input.odb", folder / "rx_input.def"
    done = subprocess.run(["openroad", "-python", "-exit", str(CASES / "edit_odb.py"), str(ODB), str(odb),
                           str(def_path), edit, *map(str, args)], cwd=folder, env=ENV, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return odb, def_path


# Deck runs, one per module

@pytest.fixture(scope="module")
def routed():
    assert GDS.is_file() and ODB.is_file(), "the routed block is missing: run make block first"
    result = check()
    return result, ROOT / value(result, "run_dir")


@pytest.fixture(scope="module")
def written(routed):
    """The CDL and the facts of the routed run, read, with their paths."""
    result, _ = routed
    cdl, facts = ROOT / value(result, "cdl"), ROOT / value(result, "facts")
    return cdl, facts, lvs_kit().read_cdl(str(cdl)), lvs_kit().read_facts(str(facts))


@pytest.fixture(scope="module")
def faulty(tmp_path_factory):
    runs = {}
    for fault in ("esd_diode_dropped", "tap_no_ntap"):
        repo = copy_project(tmp_path_factory.mktemp(fault) / "repo")
        apply_patch(repo, f"tests/cases/faults/block_lvs_{fault}.patch")
        result = check(repo, gds=GDS, odb=ODB)
        runs[fault] = (result, repo / value(result, "run_dir") if "run_dir = " in result.stdout else None)

    # The clamp's schematic with its nodes the other way round (VSS VDD)
    repo = copy_project(tmp_path_factory.mktemp("clamp_reversed") / "repo")
    schematic = repo / "cells" / "bu_clamp.spice"
    text = schematic.read_text()
    assert "\nD1 VDD VSS nmoscl_2 m=1\n" in text
    schematic.write_text(text.replace("\nD1 VDD VSS nmoscl_2 m=1\n", "\nD1 VSS VDD nmoscl_2 m=1\n"))
    result = check(repo, gds=GDS, odb=ODB)
    runs["clamp_reversed"] = (result, None)

    # The layout fault of signoff's block_lvs_rx_swapped needs the flow; here
    # the database's ports change nets instead, with the routed GDS as it is.
    odb, _ = edit_odb(tmp_path_factory.mktemp("rx_swapped"), "swap_receivers")
    result = check(odb=odb)
    runs["rx_swapped"] = (result, None)
    return runs


# Antenna diode: a test cell, bu_fill4 with one kit dantenna (0.78 x 0.78 um
# N+ Activ) in its substrate half, given a filler's place
ANTENNA = "t_antenna"
ANTENNA_PIN = "0.710 1.040 1.210 1.540"


@pytest.fixture(scope="module")
def antenna(tmp_path_factory):
    folder = tmp_path_factory.mktemp("antenna")
    gds = folder / f"{ANTENNA}.gds"
    fill = ROOT / "build" / "gds" / "bu_fill4.gds"
    klayout = subprocess.run(
        ["klayout", "-zz", "-r", str(CASES / "antenna_cell.py"), "-rd", f"fill={fill}", "-rd", f"cell={ANTENNA}",
         "-rd", "x=0.57", "-rd", "y=0.9", "-rd", f"out={gds}"],
        env=dict(ENV, KLAYOUT_PATH=os.path.join(KIT, "libs.tech", "klayout")), capture_output=True, text=True)
    assert klayout.returncode == 0, klayout.stdout + klayout.stderr

    lef = folder / f"{ANTENNA}.lef"
    pin = (f"  PIN A\n    DIRECTION INOUT ;\n    USE SIGNAL ;\n    PORT\n      LAYER Metal1 ;\n"
           f"        RECT {ANTENNA_PIN} ;\n    END\n  END A\n")
    text = (ROOT / "lef" / "bu_fill4.lef").read_text().replace("bu_fill4", ANTENNA)
    lef.write_text(text.replace("  PIN VBIAS\n", pin + "  PIN VBIAS\n", 1))

    cells = folder / "cells"
    shutil.copytree(CELLS, cells)
    (cells / f"{ANTENNA}.spice").write_text(
        f"* {ANTENNA}: test cell, bu_fill4 with one kit dantenna, anode on the substrate, cathode on A\n"
        f".subckt {ANTENNA} A VBIAS VDD VSS\nD1 VSS A dantenna A=0.6084p P=3.12u\n.ends {ANTENNA}\n")

    odb, def_path = edit_odb(folder, "antenna", lef, ANTENNA)
    merged = folder / "rx_input.gds"
    lefs = [TECH_LEF, ROOT / "lef" / "bulkrow_site.lef", *(ROOT / "lef" / f"{cell}.lef" for cell in BLOCK_CELLS), lef]
    merge = subprocess.run(
        [sys.executable, str(ROOT / "block" / "merge_gds.py"), str(def_path), str(merged), "--lef", *map(str, lefs),
         "--gds", *(str(ROOT / "build" / "gds" / f"{cell}.gds") for cell in BLOCK_CELLS), str(gds),
         "--map", os.path.join(KIT, "libs.tech", "klayout", "tech", "sg13g2.map")],
        env=ENV, capture_output=True, text=True)
    assert merge.returncode == 0, merge.stdout + merge.stderr
    return check(odb=odb, gds=merged, cells=cells)


def test_routed_block_matches(routed):
    result, _ = routed
    assert result.returncode == 0, result.stdout + result.stderr
    assert value(result, "match") == "yes"
    assert value(result, "wells") == "17"
    for kind, count in [("diodevdd_2kv", 2), ("diodevss_2kv", 2), ("nmoscl_2", 1), ("ntap1", 17), ("ptap1", 1),
                        ("sg13_lv_nmos", 70), ("sg13_lv_pmos", 70)]:
        assert value(result, f"device {kind}") == (f"{count} matched, 0 mismatched, 0 layout only, "
                                                    "0 schematic only")
    assert value(result, "written nmoscl_2") == "1"
    assert value(result, "written ntap1") == "50"
    assert value(result, "pins").startswith("13 matched, 0 mismatched,")
    assert value(result, "ports without devices") == "VBIAS"
    assert value(result, "own wells") == "u_clamp u_esd"
    assert value(result, "unconnected pins") == "24"


def test_extra_antenna_diode_matches(antenna):
    result = antenna
    assert result.returncode == 0, result.stdout + result.stderr
    assert "t_antenna 1" in value(result, "instances") and "bu_fill4 49" in value(result, "instances")
    assert value(result, "written dantenna") == "1"
    assert value(result, "device dantenna") == "1 matched, 0 mismatched, 0 layout only, 0 schematic only"
    assert value(result, "unconnected pins") == "25"
    netlist = (ROOT / value(result, "netlist")).read_text().splitlines()
    diode, = [line.split() for line in netlist if line.startswith("Du_antenna/")]
    assert diode[1] == "VSS" and diode[2].startswith("_unconnected_") and diode[3] == "dantenna"
    assert value(result, "match") == "yes"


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
    assert value(result, "device ntap1") == "0 matched, 0 mismatched, 17 layout only, 0 schematic only"
    assert "device ntap1: 17 not matched" in result.stderr


def test_clamp_reversed_fails(faulty):
    result, _ = faulty["clamp_reversed"]
    assert result.returncode == 1, result.stdout + result.stderr
    assert value(result, "written nmoscl_2") == "1"
    assert value(result, "device nmoscl_2") == "0 matched, 1 mismatched, 0 layout only, 0 schematic only"
    assert "device nmoscl_2: 1 not matched" in result.stderr


# Inputs

@pytest.mark.parametrize("option, what", [
    ("gds", "GDS"), ("odb", "database"), ("cells", "cell schematic folder"),
])
def test_missing_input_fails(tmp_path, option, what):
    result = check(**{option: tmp_path / "nothing"})
    assert result.returncode == 2, result.stdout + result.stderr
    assert what in result.stderr and "does not exist" in result.stderr
    assert "match = " not in result.stdout


@pytest.mark.parametrize("content, says", [
    (b"", "is empty"),
    (b"not a database\n", "is not an OpenDB database"),
    (None, "[ERROR ORD-0054]"),
], ids=["empty", "text", "cut short"])
def test_garbled_database_fails(tmp_path, content, says):
    odb = tmp_path / "rx_input.odb"
    odb.write_bytes(ODB.read_bytes()[:100000] if content is None else content)
    result = check(odb=odb)
    assert result.returncode == 2, result.stdout + result.stderr
    assert str(odb) in result.stderr and says in result.stderr
    assert "Traceback" not in result.stderr and "match = " not in result.stdout


def test_openroad_missing_fails(tmp_path):
    result = check(env=dict(ENV, PATH=str(tmp_path)))
    assert result.returncode == 2, result.stdout + result.stderr
    assert "cannot start openroad" in result.stderr


def cells_copy(tmp_path):
    cells = tmp_path / "cells"
    shutil.copytree(CELLS, cells)
    return cells


def test_schematic_missing_for_a_master_fails(tmp_path):
    cells = cells_copy(tmp_path)
    (cells / "bu_tap.spice").unlink()
    result = check(cells=cells)
    assert result.returncode == 2, result.stdout + result.stderr
    assert f"cell schematic {cells / 'bu_tap.spice'} does not exist (master bu_tap)" in result.stderr


def test_schematic_of_another_master_fails(tmp_path):
    cells = cells_copy(tmp_path)
    shutil.copy(cells / "bu_buf2.spice", cells / "bu_inv1.spice")
    module = lvs_kit()
    with pytest.raises(module.CheckError, match="bu_inv1.spice: holds bu_buf2, one subcircuit bu_inv1 is expected"):
        module.read_cell(str(cells / "bu_inv1.spice"), "bu_inv1")
    assert module.read_cell(str(cells / "bu_buf2.spice"), "bu_buf2").pins == ["A", "X", "VBIAS", "VDD", "VSS"]


def test_garbled_cell_schematic_fails(tmp_path):
    cells = cells_copy(tmp_path)
    buffer = cells / "bu_buf2.spice"
    buffer.write_text(buffer.read_text().replace("w=0.74u l=0.13u ng=1 m=2", "w=0.74u l=0.13u ng=1 m="))
    line = next(number for number, text in enumerate(buffer.read_text().splitlines(), 1) if text.endswith("m="))
    result = check(cells=cells)
    assert result.returncode == 2, result.stdout + result.stderr
    assert f"{buffer}:{line}: " in result.stderr


@pytest.mark.parametrize("cell, old, new, says", [
    ("bu_inv1", "XMP Y A VDD VDD", "XMP Y A VDD VBIAS", "the nwell node VBIAS of bu_inv1 is neither VDD nor a node"),
    ("bu_tap", "RP VSS sub ptap1", "RP nwell sub ptap1", "the nwell node nwell of bu_tap is neither VDD nor a node"),
])
def test_well_node_on_another_net_fails(tmp_path, written, cell, old, new, says):
    _, _, cdl, facts = written
    cells = cells_copy(tmp_path)
    schematic = cells / f"{cell}.spice"
    assert old in schematic.read_text()
    schematic.write_text(schematic.read_text().replace(old, new))
    with pytest.raises(lvs_kit().CheckError, match=says):
        lvs_kit().flatten(cdl, facts, str(cells))


def test_schematic_pins_other_than_the_lef_fail(tmp_path, written):
    _, _, cdl, facts = written
    cells = cells_copy(tmp_path)
    inverter = cells / "bu_inv1.spice"
    inverter.write_text(inverter.read_text().replace(".subckt bu_inv1 A Y", ".subckt bu_inv1 A ZN").replace(
        "Y A", "ZN A"))
    with pytest.raises(lvs_kit().CheckError, match="are not those of bu_inv1's LEF"):
        lvs_kit().flatten(cdl, facts, str(cells))


# CDL and facts written by the database step

def garbled(tmp_path, path, old, new):
    """A copy of PATH with the first OLD made NEW, and the number of the line changed."""
    text = path.read_text()
    assert old in text, old
    copy = tmp_path / path.name
    copy.write_text(text.replace(old, new, 1))
    return copy, text[:text.index(old)].count("\n") + 1


@pytest.mark.parametrize("old, new, says", [
    ("Xu_ck_n ", "Yu_ck_n ", "not an instance line"),
    ("Xu_ck_p0 ", "Xu_ck_n ", "instance u_ck_n is written twice"),
    (".ENDS rx_input", ".ENDS other", "expected .ENDS rx_input last"),
])
def test_garbled_cdl_line_fails(tmp_path, written, old, new, says):
    path, line = garbled(tmp_path, written[0], old, new)
    with pytest.raises(lvs_kit().CheckError) as caught:
        lvs_kit().read_cdl(str(path))
    assert str(caught.value).startswith(f"{path}:{line}: ") and says in str(caught.value)


def test_cdl_without_subckt_fails(tmp_path, written):
    path, _ = garbled(tmp_path, written[0], ".SUBCKT rx_input", ".SUBCKX rx_input")
    with pytest.raises(lvs_kit().CheckError, match="the first statement is not .SUBCKT"):
        lvs_kit().read_cdl(str(path))


@pytest.mark.parametrize("edit, says", [
    (lambda data: data.pop("rows"), "the top level has no rows"),
    (lambda data: data["instances"]["u_ck_n"].update(x="55680"), "instance u_ck_n: x is '55680'"),
    (lambda data: data["instances"]["u_ck_n"].update(placed=1), "instance u_ck_n: placed is 1"),
    (lambda data: data.update(dbu=True), "the top level: dbu is True"),
    (lambda data: data.update(dbu=0), "dbu is 0"),
    (lambda data: data["ports"].update(RXP="nonet"), "port RXP is on net nonet, which is not among the nets"),
    (lambda data: data["nets"].update(ck_in="RXP"), "net ck_in names port RXP first, which is not on it"),
    (lambda data: data["instances"]["u_ck_n"].update(master="bu_nand2"), "master bu_nand2 is not among"),
    (lambda data: data["rows"][0].pop("orient"), "rows[0] has no orient"),
])
def test_garbled_facts_fail(tmp_path, written, edit, says):
    data = json.loads(written[1].read_text())
    edit(data)
    path = tmp_path / "facts.json"
    path.write_text(json.dumps(data))
    with pytest.raises(lvs_kit().CheckError) as caught:
        lvs_kit().read_facts(str(path))
    assert str(caught.value).startswith(f"{path}: ") and says in str(caught.value)


def test_facts_not_json_fail(tmp_path, written):
    path = tmp_path / "facts.json"
    path.write_text(written[1].read_text()[:-20])
    with pytest.raises(lvs_kit().CheckError, match="not JSON"):
        lvs_kit().read_facts(str(path))


def flatten_fails(cdl, facts, says):
    with pytest.raises(lvs_kit().CheckError) as caught:
        lvs_kit().flatten(cdl, facts, str(CELLS))
    assert says in str(caught.value)


def with_call(cdl, instance, **change):
    return cdl._replace(calls=[call._replace(**change) if call.name == instance else call for call in cdl.calls])


def with_instance(facts, name, **change):
    return facts._replace(instances=dict(facts.instances, **{name: facts.instances[name]._replace(**change)}))


@pytest.mark.parametrize("extra", [1, -1])
def test_instance_with_a_net_more_or_less_fails(written, extra):
    _, _, cdl, facts = written
    nets = next(call.nets for call in cdl.calls if call.name == "u_ck_n")
    nets = nets + ["ck_n"] if extra > 0 else nets[:-1]
    flatten_fails(with_call(cdl, "u_ck_n", nets=nets), facts,
                  f"instance u_ck_n has {5 + extra} nets, bu_inv1 5 pins")


def test_cdl_and_database_disagree_fail(written):
    _, _, cdl, facts = written
    flatten_fails(with_call(cdl, "u_ck_n", master="bu_buf2"), facts, "instance u_ck_n is bu_buf2, bu_inv1 in")
    flatten_fails(with_call(cdl, "u_ck_n", name="u_ck_nn"), facts, "instance u_ck_n of the database is not written")
    flatten_fails(cdl, facts._replace(instances={name: inst for name, inst in facts.instances.items()
                                                 if name != "u_ck_n"}), "instance u_ck_n is not in the database")
    flatten_fails(cdl._replace(design="rx_other"), facts, "holds design rx_other, the database rx_input")
    flatten_fails(cdl._replace(ports=cdl.ports[:-1]), facts, "are not the database's")


def test_unknown_or_repeated_net_fails(written):
    _, _, cdl, facts = written
    call = next(call for call in cdl.calls if call.name == "u_ck_n")
    flatten_fails(with_call(cdl, "u_ck_n", nets=["ck_q"] + call.nets[1:]), facts,
                  "net ck_q on pin A of u_ck_n is not in the database")
    spare = next(call for call in cdl.calls if call.name == "u_spare0_inv0")
    loose = next(net for net in spare.nets if net.startswith("_unconnected_"))
    twice = with_call(cdl, "u_spare0_inv1", nets=[loose if net.startswith("_unconnected_") else net
                                                  for net in next(c.nets for c in cdl.calls
                                                                  if c.name == "u_spare0_inv1")])
    flatten_fails(twice, facts, f"net {loose} on pin Y of u_spare0_inv1 is written twice")


def test_nets_written_alike_fail(written):
    _, _, cdl, facts = written
    flatten_fails(cdl, facts._replace(nets=dict(facts.nets, RXP=None)),
                  "write_cdl writes nets PADP and RXP both as RXP")
    flatten_fails(cdl, facts._replace(nets={"PADP,RXP": None, **facts.nets}),
                  "two nets of the database would both be named PADP,RXP")


def test_unplaced_instance_fails(written):
    _, _, cdl, facts = written
    flatten_fails(cdl, with_instance(facts, "u_ck_n", placed=False), "instance u_ck_n (bu_inv1) is not placed")


def test_flipped_cell_fails(written):
    _, _, cdl, facts = written
    inst = facts.instances["u_ck_n"]
    flipped = {"R0": "MX", "MX": "R0"}[inst.orient]
    flatten_fails(cdl, with_instance(facts, "u_ck_n", orient=flipped), "not on the row's VDD side")


def bodies(text, name):
    """Body node of each MOS of one instance in the flat netlist."""
    return sorted(line.split()[4] for line in text.splitlines() if line.startswith(f"M{name}/"))


def test_macro_and_cell_off_the_rows_keep_their_own_bodies(written):
    _, _, cdl, facts = written
    text, _ = lvs_kit().flatten(cdl, facts, str(CELLS))
    assert bodies(text, "u_ck_n")[0] == "VSS" and bodies(text, "u_ck_n")[1].startswith("nwell_")

    off_row = with_instance(facts, "u_ck_n", y=facts.instances["u_ck_n"].y + 1)
    text, summary = lvs_kit().flatten(cdl, off_row, str(CELLS))
    assert bodies(text, "u_ck_n") == ["VDD", "VSS"] and "u_ck_n" in summary["own_wells"]

    macro = facts._replace(masters=dict(facts.masters, bu_inv1=facts.masters["bu_inv1"]._replace(kind="BLOCK")))
    text, summary = lvs_kit().flatten(cdl, macro, str(CELLS))
    assert bodies(text, "u_ck_n") == ["VDD", "VSS"] and "u_ck_n" in summary["own_wells"]


def test_odb_failure_names_what_openroad_said():
    failure = lvs_kit().odb_failure
    assert failure(-11, "reading\nSignal 11 received\n") == "openroad ended on signal 11"
    assert failure(1, "Traceback\nRuntimeError: Failed to open 'x.odb' for reading\n") == (
        "openroad exited 1: RuntimeError: Failed to open 'x.odb' for reading")
    assert failure(2, "[ERROR ODB-0287] Master bu_x was not in the masters CDL files.\nlvs_odb: write_cdl failed: "
                      "ODB-0287\n") == ("openroad exited 2: [ERROR ODB-0287] Master bu_x was not in the masters CDL "
                                        "files.; lvs_odb: write_cdl failed: ODB-0287")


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

def test_block_netlist_ties_wells_through_taps(written):
    _, _, cdl, facts = written
    esd = next(call for call in cdl.calls if call.name == "u_esd")
    assert esd.nets[:2] == ["RXP", "RXN"]
    text, summary = lvs_kit().flatten(cdl, facts, str(CELLS))
    lines = text.splitlines()
    assert lines[1].startswith(".subckt rx_input ")
    ports = lines[1].split()[2:]
    assert "PADP,RXP" in ports and "PADN,RXN" in ports and "RXP" not in ports and "PADP" not in ports
    assert [line.split()[2] for line in lines if line.startswith("Du_esd/")] == ["PADP,RXP"] * 2 + ["PADN,RXN"] * 2
    # the kit deck takes an nmoscl D line's nodes as C A, as in the cell's schematic
    assert [line for line in lines if line.startswith("Du_clamp/")] == ["Du_clamp/D1 VDD VSS nmoscl_2 m=1"]
    assert summary["masters"]["bu_fill1"] == 94 and sum(summary["masters"].values()) == 259
    assert not any(line.startswith("X") for line in lines)
    pmos = [line.split() for line in lines if line.endswith("sg13_lv_pmos") or " sg13_lv_pmos " in line]
    assert pmos and all(fields[4].startswith("nwell_") for fields in pmos)
    ntap = [line.split() for line in lines if " ntap1 " in line]
    assert len(ntap) == 50 and all(fields[1] == "VDD" and fields[2].startswith("nwell_") for fields in ntap)
    ptap = [line.split() for line in lines if " ptap1 " in line]
    assert len(ptap) == 50 and all(fields[1:3] == ["VSS", "VSS"] for fields in ptap)
    assert summary["ports_without_devices"] == ["VBIAS"]


@pytest.mark.parametrize("ports", [
    {"PADP": "PADP", "RXP": "PADP", "PADN": "PADN", "RXN": "PADN"},
    {"RXP": "PADP", "PADP": "PADP", "RXN": "PADN", "PADN": "PADN"},
])
def test_joined_ports_are_named_alike_in_either_order(ports):
    names = lvs_kit().net_names(ports, {"PADP": "RXP", "PADN": "RXN", "ck_in": None})
    assert names == {"PADP": "PADP,RXP", "PADN": "PADN,RXN", "ck_in": "ck_in"}


def rows(*specs):
    """Rows of a test, each (name, x, y, orient, width) in database units."""
    mod = lvs_kit()
    return [mod.Row(*spec) for spec in specs]


HEIGHT = 4200
# NWell bands of an R0 row below an MX row touch when the MX row starts
# 0.62 um above the R0 row's top, because each reaches 0.31 um past its row's
# VDD edge
TOUCH = 620


@pytest.mark.parametrize("gap, shared", [(0, True), (TOUCH, True), (TOUCH + 1, False)])
def test_rows_share_a_well_across_their_vdd_edges(gap, shared):
    wells = lvs_kit().wells(rows(("A", 0, 0, "R0", 4800), ("B", 0, HEIGHT + gap, "MX", 4800)), 1000)
    assert (wells["A"] == wells["B"]) == shared


def test_rows_do_not_share_a_well_across_their_vss_edges():
    wells = lvs_kit().wells(rows(("A", 0, 0, "MX", 4800), ("B", 0, HEIGHT, "R0", 4800)), 1000)
    assert wells["A"] != wells["B"]


@pytest.mark.parametrize("gap, shared", [(0, True), (1, False)])
def test_row_segments_share_a_well_when_they_abut(gap, shared):
    wells = lvs_kit().wells(rows(("A", 0, 0, "R0", 4800), ("B", 4800 + gap, 0, "R0", 4800)), 1000)
    assert (wells["A"] == wells["B"]) == shared


def test_flipped_orientations_keep_their_vdd_side():
    wells = lvs_kit().wells(rows(("A", 0, 0, "MY", 4800), ("B", 0, HEIGHT, "R180", 4800)), 1000)
    assert wells["A"] == wells["B"]


@pytest.mark.parametrize("order", [("ROW_B", "ROW_A"), ("ROW_A", "ROW_B")])
def test_well_is_named_after_its_least_row_in_either_order(order):
    first, second = order
    wells = lvs_kit().wells(rows((first, 0, 0, "R0", 4800), (second, 0, HEIGHT, "MX", 4800)), 1000)
    assert wells[first] == wells[second] == "nwell_ROW_A"


def test_row_orientation_not_read_fails():
    mod = lvs_kit()
    with pytest.raises(mod.CheckError, match="orientation R90 is not read"):
        mod.wells(rows(("A", 0, 0, "R90", 4800)), 1000)


@pytest.mark.parametrize("x, y, inside", [
    (1000, 0, True), (999, 0, False), (1000 + 4800 - 1, 0, True), (1000 + 4800, 0, False), (1000, 1, False),
])
def test_instance_stands_in_a_row_up_to_its_last_unit(x, y, inside):
    mod = lvs_kit()
    inst = mod.Placed("u_test", "bu_inv1", x, y, "R0", True)
    assert (mod.row_of(inst, rows(("A", 1000, 0, "R0", 4800))) is not None) == inside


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
