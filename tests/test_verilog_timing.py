"""verilog/write_models.py: specify delays against the typical Liberty, against OpenSTA, and as Icarus runs them."""
import os
import re
import shutil
import subprocess

import pytest

from conftest import ROOT, load_module

models = load_module(os.path.join("verilog", "write_models.py"))
VERILOG = os.path.join(ROOT, "verilog")
TYPICAL = os.path.join(ROOT, "lib", "bulkrow_typ_1p20V_27C.lib")
TIMING_BENCH = os.path.join(ROOT, "tests", "verilog", "tb_timing.v")
TIMED = ("bu_inv1", "bu_buf2")


def model_copy(tmp_path):
    copy = tmp_path / "verilog"
    copy.mkdir()
    for cell in TIMED:
        shutil.copy(os.path.join(VERILOG, f"{cell}.v"), copy)
    return copy


def edit(path, old, new):
    """Replace the one occurrence of old in a copied file."""
    text = path.read_text()
    assert text.count(old) == 1, (path, old)
    path.write_text(text.replace(old, new))


def specify_line(path):
    """The one specify path line of a model, and its rise and fall figures as printed."""
    with open(path) as f:
        match = re.search(r"^\s*(\(A => \w\) = \((\d\.\d+), (\d\.\d+)\);)$", f.read(), re.M)
    return match.groups()


def committed(cell):
    return os.path.join(VERILOG, f"{cell}.v")


# The committed models

def test_models_give_the_liberty_delays_at_their_stated_condition():
    assert models.check_models(VERILOG, TYPICAL) == []


def test_models_are_the_generators_output(tmp_path):
    for path in models.write_models(str(tmp_path), TYPICAL):
        name = os.path.basename(path)
        assert open(path).read() == open(os.path.join(VERILOG, name)).read(), f"{name}: run verilog/write_models.py"


def test_check_exits_0_on_the_models(capsys):
    assert models.main(["--check"]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "PASS specify delays against lib/bulkrow_typ_1p20V_27C.lib"


# Second calculation: OpenSTA's table lookup at the same condition

STA_NETLIST = """module timed (a, b, y, x);
    input a, b;
    output y, x;
    bu_inv1 u1 (.A(a), .Y(y));
    bu_buf2 u2 (.A(b), .X(x));
endmodule
"""


def sta_delays(tmp_path, slew_ns, load_ff):
    """{(cell, output edge): delay ns} from OpenSTA's report_dcalc."""
    (tmp_path / "timed.v").write_text(STA_NETLIST)
    (tmp_path / "dcalc.tcl").write_text(
        f"read_liberty {TYPICAL}\nread_verilog timed.v\nlink_design timed\n"
        f"set_input_transition {slew_ns} [all_inputs]\nset_load {load_ff / 1000} [all_outputs]\n"
        "report_dcalc -from u1/A -to u1/Y -digits 6\nreport_dcalc -from u2/A -to u2/X -digits 6\n")
    run = subprocess.run(["sta", "-no_init", "-exit", "dcalc.tcl"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    found, cell, edge = {}, None, None
    for line in run.stdout.splitlines():
        if line.startswith("Cell: "):
            cell = line.split()[1]
        elif re.fullmatch(r"A [\^v] -> [XY] [\^v]", line):
            edge = "rise" if line.endswith("^") else "fall"
        elif line.startswith("Delay = "):
            found[cell, edge] = float(line.split()[2])
    assert len(found) == 4, run.stdout
    return found


def test_generator_figures_are_opensta_lookups(tmp_path):
    cells = models.read_cells(TYPICAL)
    sta = sta_delays(tmp_path, models.SLEW_NS, models.LOAD_FF)
    for cell, pin in (("bu_inv1", "Y"), ("bu_buf2", "X")):
        rise, fall = models.arc_delays(cells, cell, models.SLEW_NS, models.LOAD_FF)["A", pin]
        assert rise == pytest.approx(sta[cell, "rise"], abs=2e-6)
        assert fall == pytest.approx(sta[cell, "fall"], abs=2e-6)


# Icarus under -gspecify

def icarus_delays(model_dir, tmp_path):
    """{(cell, output edge): delay ns} as Icarus simulates the timed models."""
    sources = [os.path.join(model_dir, f"{cell}.v") for cell in TIMED]
    compiled = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(tmp_path / "timing"), TIMING_BENCH,
                               *sources], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", str(tmp_path / "timing")], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    found = {}
    for line in run.stdout.splitlines():
        match = re.fullmatch(r"(bu_\w+) A [XY] (rise|fall) (\d+\.\d+)", line)
        if match:
            found[match.group(1), match.group(2)] = float(match.group(3))
    assert len(found) == 4, run.stdout
    return found


def test_icarus_runs_the_printed_delays(tmp_path):
    simulated = icarus_delays(VERILOG, tmp_path)
    for cell in TIMED:
        _, _, paths = models.read_model(os.path.join(VERILOG, f"{cell}.v"))
        (rise, fall), = paths.values()
        assert simulated[cell, "rise"] == pytest.approx(float(rise), abs=1e-6)
        assert simulated[cell, "fall"] == pytest.approx(float(fall), abs=1e-6)


def test_a_10_ps_precision_rounds_the_printed_delays(tmp_path):
    copy = model_copy(tmp_path)
    edit(copy / "bu_inv1.v", "`timescale 1ns/1ps", "`timescale 1ns/10ps")
    _, _, paths = models.read_model(str(copy / "bu_inv1.v"))
    (rise, _), = paths.values()
    simulated = icarus_delays(str(copy), tmp_path)
    assert simulated["bu_inv1", "rise"] == pytest.approx(round(float(rise), 2), abs=1e-6)
    assert simulated["bu_inv1", "rise"] != pytest.approx(float(rise), abs=1e-6)


# Rounding limit

@pytest.mark.parametrize("printed, value, agree", [
    ("0.369", 0.3690, True), ("0.369", 0.3695, True), ("0.369", 0.3685, True),
    ("0.369", 0.36951, False), ("0.369", 0.36849, False),
    ("0.37", 0.3749, True), ("0.37", 0.3751, False), ("0.3690", 0.36905, True), ("0.3690", 0.36906, False),
])
def test_a_figure_agrees_within_half_its_last_digit(printed, value, agree):
    assert models.agrees(printed, value) is agree


# Faults the check must catch

def test_rise_and_fall_swapped_fails(tmp_path):
    copy = model_copy(tmp_path)
    line, rise, fall = specify_line(committed("bu_inv1"))
    edit(copy / "bu_inv1.v", line, line.replace(f"({rise}, {fall})", f"({fall}, {rise})"))
    misses = models.check_models(str(copy), TYPICAL)
    assert [miss.split(" ns")[0] for miss in misses] == [f"bu_inv1: A => Y rise {fall}", f"bu_inv1: A => Y fall {rise}"]


def test_buffer_figures_at_twice_the_load_fail(tmp_path):
    wrong = tmp_path / "wrong"
    wrong.mkdir()
    models.write_models(str(wrong), TYPICAL, load_ff=2 * models.LOAD_FF)
    copy = model_copy(tmp_path)
    edit(copy / "bu_buf2.v", specify_line(committed("bu_buf2"))[0], specify_line(wrong / "bu_buf2.v")[0])
    misses = models.check_models(str(copy), TYPICAL)
    assert len(misses) == 2 and all(miss.startswith("bu_buf2: A => X ") for miss in misses), misses


def test_one_unit_off_in_the_last_digit_fails(tmp_path):
    copy = model_copy(tmp_path)
    line, rise, _ = specify_line(committed("bu_buf2"))
    edit(copy / "bu_buf2.v", line, line.replace(f"({rise},", f"({float(rise) + 0.001:.3f},"))
    misses = models.check_models(str(copy), TYPICAL)
    assert len(misses) == 1 and misses[0].startswith("bu_buf2: A => X rise"), misses


def test_a_missing_model_is_a_miss(tmp_path):
    copy = model_copy(tmp_path)
    (copy / "bu_buf2.v").unlink()
    assert models.check_models(str(copy), TYPICAL) == [f"bu_buf2: no model {copy / 'bu_buf2.v'}"]


def test_a_path_the_liberty_lacks_is_a_miss(tmp_path):
    copy = model_copy(tmp_path)
    line, _, _ = specify_line(committed("bu_inv1"))
    edit(copy / "bu_inv1.v", line, line.replace("(A => Y)", "(A => Z)"))
    assert models.check_models(str(copy), TYPICAL) == ["bu_inv1: no specify path A => Y",
                                                      "bu_inv1: specify path A => Z is no Liberty arc"]


def test_check_exits_1_on_a_miss(tmp_path, capsys):
    copy = model_copy(tmp_path)
    (copy / "bu_inv1.v").unlink()
    assert models.main(["--check", "--out", str(copy)]) == 1
    assert capsys.readouterr().out.splitlines()[-1].startswith("FAIL specify delays")


# Inputs it can't read

@pytest.mark.parametrize("old, new, says", [
    ("    specify\n", "", "0 specify blocks"),
    ("ns input slew and", "ns slew and", "0 comments of the form"),
    ("fF load\n", "fF load, like 0.3 ns input slew and 9 fF load\n", "2 comments of the form"),
    ("\n    endspecify", "\n        (A => Y) = 0.369;\n    endspecify", "is not (IN => OUT) = (rise, fall);"),
    ("\n    endspecify", "\n        PATH\n    endspecify", "two specify paths A => Y"),
    ("65 fF load", "400 fF load", "load (pF) 0.4 is outside the table's index (0.001 to 0.3)"),
    ("0.3294 ns", "3 ns", "input slew (ns) 3 is outside the table's index (0.0186 to 2.5074)"),
])
def test_an_unreadable_model_fails(tmp_path, old, new, says):
    copy = model_copy(tmp_path)
    edit(copy / "bu_inv1.v", old, new.replace("PATH", specify_line(committed("bu_inv1"))[0]))
    with pytest.raises(models.ModelError, match=re.escape(says)):
        models.check_models(str(copy), TYPICAL)


def test_a_specify_block_without_paths_fails(tmp_path):
    copy = model_copy(tmp_path)
    edit(copy / "bu_inv1.v", specify_line(committed("bu_inv1"))[0], "// none")
    with pytest.raises(models.ModelError, match="holds no path"):
        models.check_models(str(copy), TYPICAL)


def test_a_missing_or_garbled_liberty_fails(tmp_path, capsys):
    with pytest.raises(models.ModelError, match="No such file"):
        models.check_models(VERILOG, str(tmp_path / "none.lib"))
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(open(TYPICAL).read()[:5000])
    with pytest.raises(models.ModelError, match="liberty-parser"):
        models.check_models(VERILOG, str(garbled))
    assert models.main(["--check", "--liberty", str(garbled)]) == 2
    assert "write_models: " in capsys.readouterr().err


def test_the_generator_refuses_a_timed_cell_it_has_no_model_for(tmp_path):
    renamed = tmp_path / "renamed.lib"
    text = open(TYPICAL).read()
    assert text.count("cell (bu_buf2)") == 1
    renamed.write_text(text.replace("cell (bu_buf2)", "cell (bu_buf4)"))
    with pytest.raises(models.ModelError, match="times bu_buf4, for which no model"):
        models.write_models(str(tmp_path), str(renamed))
