"""char/characterise.py: inputs, ngspice failures, table assembly and one entry against a separate run."""
import os
import re
import shutil
import subprocess
import sys
import tomllib

import pytest

from conftest import KIT, ROOT

sys.path.insert(0, os.path.join(ROOT, "char"))
import characterise  # noqa: E402
import input_edge  # noqa: E402
from characterise import CharError, RowCell  # noqa: E402
from liberty_text import Corner, Thresholds  # noqa: E402
from waveform import MeasureError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "char")
EXTRACTED = os.path.join(ROOT, "build", "extracted")
KIT_LIBERTY = os.path.join(KIT, "libs.ref", "sg13g2_stdcell", "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")
COMMITTED = os.path.join(ROOT, "lib", "bulkrow_typ_1p20V_27C.lib")
CONFIG = "signoff/bulkrow.toml"
TYP = Corner("typ_1p20V_27C", "tt", 1.2, 27, 0.68)
SHAPE = input_edge.from_config(characterise.config_files(CONFIG))


@pytest.fixture(autouse=True)
def kit_name(monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")


def row_cell(name):
    return next(cell for cell in characterise.ROW if cell.name == name)


def extracted(name):
    path = os.path.join(EXTRACTED, f"{name}.spice")
    assert os.path.isfile(path), f"{path}: run make first"
    return path


def case(name):
    return os.path.join(CASES, name)


# Grids and corners

def kit_index(cell, key):
    with open(KIT_LIBERTY) as f:
        text = f.read()
    body = text[text.index(f"cell ({cell})"):]
    return tuple(float(v) for v in re.search(rf'{key} \("([^"]*)"\)', body).group(1).split(","))


def test_grids_are_the_kit_cells_own():
    assert characterise.SLEWS == kit_index("sg13g2_inv_1", "index_1")
    assert characterise.LOADS_X1 == kit_index("sg13g2_inv_1", "index_2")
    assert characterise.LOADS_X2 == kit_index("sg13g2_buf_2", "index_2")
    assert row_cell("bu_inv1").loads == characterise.LOADS_X1
    assert row_cell("bu_buf2").loads == characterise.LOADS_X2


def test_corner_read_through_the_include():
    with open(os.path.join(ROOT, "signoff", "bulkrow.limits.toml"), "rb") as f:
        locked = {c["name"]: c for c in tomllib.load(f)["corner"]}
    for name in ("typ_1p20V_27C", "slow_1p08V_125C"):
        entry = locked[name]
        assert characterise.parse_corner(name, CONFIG) == (name, entry["process"], entry["vdd"], entry["temp"])


def test_corner_given_in_full():
    assert characterise.parse_corner("fast_1p32V_m40C:ff:1.32:-40", CONFIG) == \
        ("fast_1p32V_m40C", "ff", 1.32, -40.0)


@pytest.mark.parametrize("text, message", [
    ("nokit_1p20V_27C", "is not in signoff/bulkrow.toml"),
    ("odd:nokit:1.2:27", "process 'nokit'"),
    ("odd:tt:1.2V:27", "must be numbers"),
    ("odd:tt:1.2", "NAME:PROCESS:VDD:TEMP"),
    ("odd:tt:12:27", "out of range"),
    ("odd:tt:1.2:270", "out of range"),
    ("odd name:tt:1.2:27", "corner name"),
])
def test_garbled_corner_fails(text, message):
    with pytest.raises(CharError, match=re.escape(message)):
        characterise.parse_corner(text, CONFIG)


def test_missing_config_fails():
    with pytest.raises(CharError, match="signoff/none.toml"):
        characterise.parse_corner("typ_1p20V_27C", "signoff/none.toml")


# LEF and netlist

def test_area_from_the_lef():
    assert characterise.lef_area(os.path.join(ROOT, "lef", "bu_inv1.lef"), "bu_inv1") == 6.048


@pytest.mark.parametrize("path, cell, message", [
    (case("no_size.lef"), "bu_inv1", "has no SIZE"),
    (os.path.join(ROOT, "lef", "bu_inv1.lef"), "bu_buf2", "no MACRO bu_buf2"),
    (case("none.lef"), "bu_inv1", "No such file"),
])
def test_unreadable_lef_fails(path, cell, message):
    with pytest.raises(CharError, match=message):
        characterise.lef_area(path, cell)


def test_ports_of_the_extracted_netlist():
    assert characterise.subckt_ports(extracted("bu_inv1"), row_cell("bu_inv1")) == \
        ["A", "Y", "VBIAS", "VDD", "VSS"]


@pytest.mark.parametrize("name, message", [
    ("bu_inv1_no_vbias.spice", "missing ['VBIAS']"),
    ("bu_inv1_extra_port.spice", "unexpected ['B']"),
])
def test_netlist_with_other_ports_fails(name, message):
    with pytest.raises(CharError, match=re.escape(message)):
        characterise.subckt_ports(case(name), row_cell("bu_inv1"))


def test_netlist_of_another_cell_fails():
    with pytest.raises(CharError, match=r"no \.subckt bu_buf2"):
        characterise.subckt_ports(extracted("bu_inv1"), row_cell("bu_buf2"))


@pytest.mark.parametrize("name, message", [
    ("garbled_wrdata.txt", ":3: '1.1999999x6e+00' is not a number"),
    ("short_wrdata.txt", ":3: 2 values for 3 columns"),
])
def test_garbled_wrdata_fails(name, message):
    with pytest.raises(CharError, match=re.escape(message)):
        characterise.read_columns(case(name))


# ngspice runs that fail

def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CharError, match="ngspice"):
        characterise.vbias_job(str(tmp_path / "run"), TYP)


def test_missing_spiceinit_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "SPICEINIT", str(tmp_path / "none" / ".spiceinit"))
    with pytest.raises(CharError, match="ngspice setup is missing"):
        characterise.vbias_job(str(tmp_path / "run"), TYP)


def test_deck_that_writes_nothing_fails(tmp_path):
    deck = "* no data\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(CharError, match="wrote no data.txt"):
        characterise.run_ngspice(str(tmp_path / "run"), "deck.sp", deck, ["data.txt"])


def test_unknown_model_fails(tmp_path):
    cell = row_cell("bu_inv1")
    path = case("bu_inv1_nomodel.spice")
    with pytest.raises(CharError, match="ngspice.log: .*sg13_lv_nmos_nomodel"):
        characterise.leakage_job(str(tmp_path / "leak"), cell, TYP, path, characterise.subckt_ports(path, cell))


def test_output_against_the_function_fails(tmp_path):
    wrong = RowCell("bu_tielo", "tie", output="LO", function="1")
    path = extracted("bu_tielo")
    with pytest.raises(CharError, match=r"bu_tielo at typ_1p20V_27C, tied: LO at \S+ V, not at 1.2 V as 1 says"):
        characterise.leakage_job(str(tmp_path / "leak"), wrong, TYP, path, characterise.subckt_ports(path, wrong))


def test_output_that_never_switches_fails_after_every_window(tmp_path):
    cell = row_cell("bu_inv1")
    path = case("bu_inv1_stuck.spice")
    with pytest.raises(CharError, match=f"not within .* after {characterise.SETTLE_TRIES} windows"):
        characterise.arc_job(str(tmp_path / "arc"), cell, TYP, path, characterise.subckt_ports(path, cell), 0,
                             Thresholds(), SHAPE)


def test_missing_vector_is_no_measurement():
    cell = row_cell("bu_inv1")
    columns = {"time": [0.0, 1.0], "v(in0)": [0.0, 1.2], "v(out0)": [1.2, 0.0], "i(vdd0)": [0.0, 0.0]}
    with pytest.raises(MeasureError, match="has no 'i\\(vbias0\\)'"):
        characterise.measure_arc(cell, TYP, columns, 1e-10, 1e-9, Thresholds(), SHAPE)


def test_failed_run_writes_no_liberty(tmp_path, capsys):
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    for name in ("bu_tiehi", "bu_tielo", "bu_buf2"):
        shutil.copy(extracted(name), netlists)
    shutil.copy(case("bu_inv1_nomodel.spice"), netlists / "bu_inv1.spice")
    out = tmp_path / "lib"
    status = characterise.main(["typ_1p20V_27C", "--out-dir", str(out), "--netlists", str(netlists),
                                "--run-dir", str(tmp_path / "run"), "--jobs", "2"])
    assert status == 1
    assert "sg13_lv_nmos_nomodel" in capsys.readouterr().err
    assert not out.exists() or not os.listdir(out)


# Table assembly

def fake_arcs(cell):
    """Arc rows whose figures tell their edge (rising input 1 ps, 2 ps, 3 fJ; falling 4 ps, 5 ps, 6 fJ),
    the delays also their place (i * 10 + j fs more)."""
    def edges(place):
        return {True: {"output_rising": not cell.inverting, "delay": 1e-12 + place, "slew": 2e-12,
                       "energy": 3e-15, "window": 1e-9, "charge": 3.6e-15},
                False: {"output_rising": cell.inverting, "delay": 4e-12 + place, "slew": 5e-12,
                        "energy": 6e-15, "window": 1e-9, "charge": -2.4e-15}}
    return [[edges((10 * i + j) * 1e-15) for j in range(len(cell.loads))] for i in range(len(characterise.SLEWS))]


@pytest.mark.parametrize("name, rising_input_gives", [("bu_inv1", "fall"), ("bu_buf2", "rise")])
def test_edges_land_in_their_tables(name, rising_input_gives):
    cell = row_cell(name)
    arcs = fake_arcs(cell)
    leakage = [("!A", 1000.0), ("A", 2000.0)]
    figures = characterise.assemble(cell, TYP, 5.0, leakage, arcs)
    other = "rise" if rising_input_gives == "fall" else "fall"
    assert figures.tables[f"cell_{rising_input_gives}"][3][4] == pytest.approx(0.001034)
    assert figures.tables[f"cell_{rising_input_gives}"][4][3] == pytest.approx(0.001043)
    assert figures.tables[f"{rising_input_gives}_transition"][3][4] == pytest.approx(0.002)
    assert figures.tables[f"cell_{other}"][3][4] == pytest.approx(0.004034)
    assert figures.tables[f"{other}_transition"][3][4] == pytest.approx(0.005)
    # leakage after a rising input is state A (2 nW), after a falling one !A (1 nW), over 1 ns each
    assert figures.tables[f"{rising_input_gives}_power"][3][4] == pytest.approx(3e-3 - 2e-6)
    assert figures.tables[f"{other}_power"][3][4] == pytest.approx(6e-3 - 1e-6)
    assert figures.rise_capacitance == [pytest.approx(0.003)] * 49
    assert figures.fall_capacitance == [pytest.approx(0.002)] * 49
    assert figures.sense == ("negative_unate" if cell.inverting else "positive_unate")


# One table entry against a separate ngspice run

def liberty_entry(path, cell, table, slew_index, load_index):
    with open(path) as f:
        text = f.read()
    body = text[text.index(f"cell ({cell})"):]
    block = body[body.index(f"{table} ("):]
    rows = re.findall(r'^\s+"([^"]*)",? \\$', block[:block.index("  );")], re.M)
    return float(rows[slew_index].split(",")[load_index])


def header_number(path, pattern):
    with open(path) as f:
        return float(re.search(pattern, f.read()).group(1))


def declared_edge(slew, start, rising, vdd):
    """pwl pairs of signoff/waveform.toml's edge, its 20 to 80 % stretched to slew, read without char/."""
    with open(os.path.join(ROOT, "signoff", "waveform.toml"), "rb") as f:
        points = tomllib.load(f)["models"]["waveform"]

    def time_at(share):
        for (t0, s0), (t1, s1) in zip(points, points[1:]):
            if s0 < share <= s1:
                return t0 + (share - s0) * (t1 - t0) / (s1 - s0)

    scale = slew / (time_at(0.8) - time_at(0.2))
    return " ".join(f"{start + t * scale:.6g} {(s if rising else 1 - s) * vdd:.6g}" for t, s in points)


SLEW_INDEX, LOAD_INDEX = 3, 3


@pytest.fixture(scope="module")
def separate_run(tmp_path_factory):
    """cell_fall and cell_rise of bu_inv1 at 0.3294 ns and 64.8 fF in ns, by .meas on a plain trap run
    with the declared input edge; a straight ramp gives a cell_fall 10 % shorter."""
    folder = tmp_path_factory.mktemp("point")
    slew = characterise.SLEWS[SLEW_INDEX] * 1e-9
    load = characterise.LOADS_X1[LOAD_INDEX] * 1e-12
    vdd = header_number(COMMITTED, r"nom_voltage : (\S+);")
    vbias = header_number(COMMITTED, r"voltage_map \(VBIAS, (\S+)\);")
    up, down = declared_edge(slew, 1e-9, True, vdd), declared_edge(slew, 6e-9, False, vdd)
    deck = f"""* bu_inv1, one table point by .meas
.lib cornerMOSlv.lib mos_tt
.include {extracted("bu_inv1")}
.temp 27
vdd vdd 0 {vdd}
vbias vbias 0 {vbias}
va a 0 pwl(0 0 {up} {down})
xinv a y vbias vdd 0 bu_inv1
cy y 0 {load}
.meas tran tfall trig v(a) val={vdd / 2} rise=1 targ v(y) val={vdd / 2} fall=1
.meas tran trise trig v(a) val={vdd / 2} fall=1 targ v(y) val={vdd / 2} rise=1
.control
set num_threads=1
tran 1p 11n
.endc
.end
"""
    shutil.copy(characterise.SPICEINIT, folder / ".spiceinit")
    (folder / "point.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "point.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    measured = {name: float(value) * 1e9 for name, value in
                re.findall(r"^(tfall|trise)\s*=\s*(\S+)", result.stdout, re.M)}
    assert set(measured) == {"tfall", "trise"}, result.stdout[-2000:]
    return measured


def test_one_entry_against_a_separate_run(separate_run):
    for table, name in (("cell_fall", "tfall"), ("cell_rise", "trise")):
        entry = liberty_entry(COMMITTED, "bu_inv1", table, SLEW_INDEX, LOAD_INDEX)
        assert entry == pytest.approx(separate_run[name], rel=0.02), table


def test_arc_that_switches_against_a_separate_run(tmp_path, separate_run):
    """The characteriser's own run of bu_inv1 at one input slew: each edge's delay at 64.8 fF, the
    output's sense, and delays and slews that grow with the load."""
    cell = row_cell("bu_inv1")
    path = extracted("bu_inv1")
    arcs = characterise.arc_job(str(tmp_path / "arc"), cell, TYP, path, characterise.subckt_ports(path, cell),
                                SLEW_INDEX, Thresholds(), SHAPE)
    assert len(arcs) == len(cell.loads)
    point = arcs[LOAD_INDEX]
    assert point[True]["output_rising"] is False and point[False]["output_rising"] is True
    # one netlist and one input edge on both sides; the two edges lie 10 % apart
    assert point[True]["delay"] * 1e9 == pytest.approx(separate_run["tfall"], rel=0.005)
    assert point[False]["delay"] * 1e9 == pytest.approx(separate_run["trise"], rel=0.005)
    for input_rising in (True, False):
        delays = [edges[input_rising]["delay"] for edges in arcs]
        slews = [edges[input_rising]["slew"] for edges in arcs]
        assert delays == sorted(delays) and slews == sorted(slews) and slews[0] > 0
