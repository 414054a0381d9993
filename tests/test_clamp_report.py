"""reports/clamp.py: its LEF, GDS, netlist and ngspice readers, its refusals and the committed report."""
import os
import stat

import pytest

from conftest import KIT, ROOT, load_module

CLAMP = load_module(os.path.join("reports", "clamp.py"))
ReportError = CLAMP.ReportError
IO = os.path.join(KIT, "libs.ref", "sg13g2_io")
KIT_SPICE = os.path.join(IO, "spice", "sg13g2_io.spi")
KIT_GDS = os.path.join(IO, "gds", "sg13g2_io.gds")
MOSLV = os.path.join(KIT, "libs.tech", "ngspice", "models", "sg13g2_moslv_mod.lib")


# LEF and GDS

def test_lef_size_of_ours_and_of_the_kit_pad_cell():
    assert CLAMP.lef_size_um(CLAMP.OUR_LEF, "bu_clamp") == (38.4, 25.2)
    assert CLAMP.lef_size_um(os.path.join(IO, "lef", "sg13g2_io.lef"), "sg13g2_IOPadVdd") == (80.0, 180.0)


@pytest.mark.parametrize("body, message", [
    ("MACRO other\n  SIZE 1 BY 1 ;\nEND other\n", "no MACRO bu_clamp"),
    ("MACRO bu_clamp\n  CLASS BLOCK ;\nEND bu_clamp\n", "0 SIZE statements"),
    ("MACRO bu_clamp\n  SIZE 1 BY 1 ;\n  SIZE 2 BY 2 ;\nEND bu_clamp\n", "2 SIZE statements"),
    ("MACRO bu_clamp\n  SIZE 38.4 BY ;\nEND bu_clamp\n", "unreadable SIZE"),
    ("MACRO bu_clamp\n  SIZE 38.4 X 25.2 ;\nEND bu_clamp\n", "unreadable SIZE"),
    ("MACRO bu_clamp\n  SIZE 0 BY 25.2 ;\nEND bu_clamp\n", "empty"),
])
def test_lef_size_refuses_a_garbled_macro(tmp_path, body, message):
    lef = tmp_path / "bu_clamp.lef"
    lef.write_text(body)
    with pytest.raises(ReportError, match=message):
        CLAMP.lef_size_um(str(lef), "bu_clamp")


def test_lef_size_refuses_a_missing_lef(tmp_path):
    with pytest.raises(ReportError, match="no such LEF"):
        CLAMP.lef_size_um(str(tmp_path / "bu_clamp.lef"), "bu_clamp")


def test_gds_size_of_the_kit_clamp_cell(tmp_path):
    sizes = CLAMP.gds_sizes_um(KIT_GDS, ["sg13g2_Clamp_N43N43D4R"])
    assert [round(value, 3) for value in sizes["sg13g2_Clamp_N43N43D4R"]] == [81.24, 25.66]


def test_gds_size_refuses_a_missing_cell_or_file(tmp_path):
    layout = CLAMP.kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("sg13g2_Clamp_N43N43D4R")
    layout.create_cell("sg13g2_RCClampResistor")
    top.shapes(layout.layer(8, 0)).insert(CLAMP.kdb.Box(0, 0, 1000, 2000))
    gds = str(tmp_path / "io.gds")
    layout.write(gds)
    assert CLAMP.gds_sizes_um(gds, ["sg13g2_Clamp_N43N43D4R"]) == {"sg13g2_Clamp_N43N43D4R": (1.0, 2.0)}
    with pytest.raises(ReportError, match="no cell sg13g2_RCClampInverter"):
        CLAMP.gds_sizes_um(gds, ["sg13g2_Clamp_N43N43D4R", "sg13g2_RCClampInverter"])
    with pytest.raises(ReportError, match="cell sg13g2_RCClampResistor is empty"):
        CLAMP.gds_sizes_um(gds, ["sg13g2_RCClampResistor"])
    with pytest.raises(ReportError, match="no such GDS"):
        CLAMP.gds_sizes_um(str(tmp_path / "sg13g2_io.gds"), ["sg13g2_Clamp_N43N43D4R"])


# Netlists

def test_kit_cells_come_with_their_guard_rings_and_a_grounded_substrate():
    ports, text = CLAMP.kit_cells(KIT_SPICE)
    assert ports == {"sg13g2_Clamp_N43N43D4R": ["iovss", "iovdd", "pad", "gate"],
                     "sg13g2_RCClampResistor": ["pin1", "pin2"],
                     "sg13g2_RCClampInverter": ["supply", "ground", "in", "out"]}
    assert ".subckt sg13g2_GuardRing_N16000W4884HFF conn" in text
    assert "[" not in text and "sub!" not in text
    assert "Xres_fing_0 pin1 conn_0_1 0 rppd" in text


def test_kit_cells_refuse_a_missing_cell_or_file(tmp_path):
    spice = tmp_path / "io.spi"
    spice.write_text(".subckt sg13g2_Clamp_N43N43D4R iovss iovdd pad gate\n.ends sg13g2_Clamp_N43N43D4R\n"
                     ".subckt sg13g2_RCClampResistor pin1 pin2\n.ends sg13g2_RCClampResistor\n")
    with pytest.raises(ReportError, match="no subcircuit sg13g2_RCClampInverter"):
        CLAMP.kit_cells(str(spice))
    with pytest.raises(ReportError, match="no such kit netlist"):
        CLAMP.kit_cells(str(tmp_path / "missing.spi"))


def test_kit_cells_refuse_a_guard_ring_with_a_device(tmp_path):
    text = open(KIT_SPICE).read().replace(
        ".subckt sg13g2_GuardRing_P15280W4164HFF conn\n",
        ".subckt sg13g2_GuardRing_P15280W4164HFF conn\nD1 conn 0 dantenna\n")
    spice = tmp_path / "io.spi"
    spice.write_text(text)
    with pytest.raises(ReportError, match="sg13g2_GuardRing_P15280W4164HFF holds devices"):
        CLAMP.kit_cells(str(spice))


def test_device_sizes_from_the_kit():
    assert CLAMP.model_size_um(MOSLV, "nmoscl_2") == (168.0, 0.36)
    count, width, lengths = CLAMP.transistors(KIT_SPICE, "sg13g2_Clamp_N43N43D4R", "sg13_hv_nmos")
    assert (count, round(width, 6), lengths) == (172, 756.8, [0.6])
    with pytest.raises(ReportError, match="no subcircuit nmoscl_9"):
        CLAMP.model_size_um(MOSLV, "nmoscl_9")


def test_transistors_refuse_a_garbled_width(tmp_path):
    spice = tmp_path / "io.spi"
    spice.write_text(".subckt clamp pad gate\nX1 pad gate 0 0 sg13_hv_nmos l=0.6um w=4.4mm\n.ends clamp\n")
    with pytest.raises(ReportError, match="unreadable length 4.4mm"):
        CLAMP.transistors(str(spice), "clamp", "sg13_hv_nmos")
    with pytest.raises(ReportError, match="holds no sg13_hv_pmos"):
        CLAMP.transistors(str(spice), "clamp", "sg13_hv_pmos")


def test_instance_connects_ports_by_name():
    ports = ["supply", "ground", "in", "out"]
    nets = {"in": "a", "out": "y", "ground": "0", "supply": "vdd"}
    assert CLAMP.instance("XI", "inv", ports, nets) == "XI vdd 0 a y inv"
    with pytest.raises(ReportError, match="unconnected \\['supply'\\]"):
        CLAMP.instance("XI", "inv", ports, {key: value for key, value in nets.items() if key != "supply"})
    with pytest.raises(ReportError, match="unknown \\['iovdd'\\]"):
        CLAMP.instance("XI", "inv", ports, dict(nets, iovdd="vdd"))


def test_deck_is_single_threaded_at_the_corner():
    ports, text = CLAMP.kit_cells(KIT_SPICE)
    deck = CLAMP.deck("ss", 1.08, ports, text)
    assert deck.count("set num_threads=1") == 1
    for lib in ("cornerMOSlv.lib mos_ss", "cornerMOShv.lib mos_ss", "cornerRES.lib res_typ", "cornerDIO.lib dio_ss"):
        assert lib in deck
    assert "XBARE 0 vbare vbare 0 sg13g2_Clamp_N43N43D4R" in deck
    assert "XINV vrc 0 rescap ngate sg13g2_RCClampInverter" in deck
    assert "foreach celsius -40 27 125 150" in deck


def test_deck_refuses_a_missing_kpex_netlist(tmp_path):
    ports, text = CLAMP.kit_cells(KIT_SPICE)
    with pytest.raises(ReportError, match="no such kpex netlist"):
        CLAMP.deck("tt", 1.2, ports, text, pex=str(tmp_path / "bu_clamp.spice"))


# ngspice output

def printed(rows):
    """ngspice's output of the temperature loop, one (temp, {figure: text}) per op."""
    out = ["Circuit: * test"]
    for temp, values in rows:
        out.append(f"Doing analysis at TEMP = {temp:.6f} and TNOM = 27.000000")
        out.extend(f"{name} = {value}" for name, value in values.items())
    return "\n".join(out) + "\n"


GOOD = {"ours_ua": "4.301183e-01", "kit_bare_ua": "5.700545e-06", "kit_rc_ua": "1.811281e-05"}


def test_parse_run_reads_each_temperature():
    table = CLAMP.parse_run(printed([(temp, GOOD) for temp in CLAMP.TEMPS]))
    assert table[27] == {"ours_ua": 0.4301183, "kit_bare_ua": 5.700545e-06, "kit_rc_ua": 1.811281e-05}
    assert list(table) == list(CLAMP.TEMPS)


@pytest.mark.parametrize("value", ["0", "0.000000e+00", "-1.2e-13", "nan", "inf", "garbled"])
def test_parse_run_refuses_a_zero_negative_or_garbled_figure(value):
    rows = [(temp, GOOD) for temp in CLAMP.TEMPS]
    rows[2] = (125, dict(GOOD, kit_rc_ua=value))
    with pytest.raises(ReportError, match="kit_rc_ua"):
        CLAMP.parse_run(printed(rows))


def test_parse_run_refuses_a_missing_or_repeated_figure():
    rows = [(temp, GOOD) for temp in CLAMP.TEMPS]
    rows[0] = (-40, {name: value for name, value in GOOD.items() if name != "ours_ua"})
    with pytest.raises(ReportError, match="ours_ua 0 times at -40 C"):
        CLAMP.parse_run(printed(rows))
    text = printed([(temp, GOOD) for temp in CLAMP.TEMPS]) + "kit_bare_ua = 1e-06\n"
    with pytest.raises(ReportError, match="kit_bare_ua 2 times at 150 C"):
        CLAMP.parse_run(text)


@pytest.mark.parametrize("temps", [(-40, 27, 125), (-40, 27, 150, 125), (27, 27, 125, 150)])
def test_parse_run_refuses_other_temperatures(temps):
    with pytest.raises(ReportError, match="ngspice ran at"):
        CLAMP.parse_run(printed([(temp, GOOD) for temp in temps]))


@pytest.mark.parametrize("line", ["Error: unknown subckt: xbare 0 vbare vbare 0 clamp",
                                  "Warning: source stepping failed", "singular matrix: check node ngate"])
def test_parse_run_refuses_an_error_or_a_failed_convergence(line):
    with pytest.raises(ReportError, match="ngspice: "):
        CLAMP.parse_run(line + "\n" + printed([(temp, GOOD) for temp in CLAMP.TEMPS]))


def test_a_deck_that_fails_in_ngspice_fails(tmp_path):
    deck = "* broken\nX1 a 0 no_such_cell\nV1 a 0 1\n.control\nop\n.endc\n.end\n"
    with pytest.raises(ReportError, match="ngspice"):
        CLAMP.run_deck(str(tmp_path / "run"), deck)


def test_missing_tools_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ReportError, match="cannot run ngspice"):
        CLAMP.run_deck(str(tmp_path / "run"), "* nothing\n.end\n")


def fake_tool(monkeypatch, tmp_path, name, script):
    """A shell script of that name ahead of the real tool on PATH."""
    folder = tmp_path / "bin"
    folder.mkdir()
    path = folder / name
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", str(folder) + os.pathsep + os.environ["PATH"])


# The whole generator

ZEROS = "".join(f"echo 'Doing analysis at TEMP = {temp} and TNOM = 27'\n"
                "echo 'ours_ua = 0'\necho 'kit_bare_ua = 0'\necho 'kit_rc_ua = 0'\n" for temp in (-40, 27, 125, 150))


@pytest.mark.parametrize("script", ["exit 1\n", ZEROS + "exit 0\n"], ids=["exit_1", "zeros"])
def test_generator_fails_when_ngspice_fails_or_prints_zero(tmp_path, monkeypatch, script):
    fake_tool(monkeypatch, tmp_path, "ngspice", script)
    out = tmp_path / "clamp.md"
    with pytest.raises(ReportError, match="ngspice"):
        CLAMP.main(["clamp.py", str(out)])
    assert not out.exists()


def test_generator_fails_without_our_lef(tmp_path, monkeypatch):
    monkeypatch.setattr(CLAMP, "OUR_LEF", str(tmp_path / "bu_clamp.lef"))
    out = tmp_path / "clamp.md"
    with pytest.raises(ReportError, match="no such LEF"):
        CLAMP.main(["clamp.py", str(out)])
    assert not out.exists()


def test_generator_fails_without_the_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    out = tmp_path / "clamp.md"
    with pytest.raises(ReportError, match="no such GDS"):
        CLAMP.main(["clamp.py", str(out)])
    assert not out.exists()


def test_committed_report_is_the_generated_one(tmp_path):
    out = tmp_path / "clamp.md"
    assert CLAMP.main(["clamp.py", str(out)]) == 0
    assert out.read_text() == open(os.path.join(ROOT, "reports", "clamp.md")).read()
