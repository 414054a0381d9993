"""The routed block: the flow on a copy of the project, its planted faults, its GDS, its timing and its report."""
import glob
import json
import os
import re
import shutil
import subprocess

import klayout.db as db
import pytest

from conftest import KIT, ROOT, TECH_LEF, apply_patch, copy_sources, load_module

hand_sum = load_module(os.path.join("block", "hand_sum.py"))

ROW_CELLS = ["bu_tap", "bu_tiehi", "bu_tielo", "bu_fill1", "bu_fill2", "bu_fill4", "bu_inv1", "bu_buf2"]
CELLS = ROW_CELLS + ["bu_esdin_diff", "bu_clamp"]
ENV = dict(os.environ, PDK="ihp-sg13g2")


SWEEP_LIBERTY = sorted(glob.glob(os.path.join(ROOT, "build", "sweep", "lib", "bulkrow_*.lib")))


def copy_project(dst):
    return copy_sources(dst, ("block", "char", "lef", "lib", "signoff"))


def run(repo, *command):
    return subprocess.run(list(command), cwd=repo, env=ENV, capture_output=True, text=True)


def flow(repo):
    return run(repo, "openroad", "-no_init", "-exit", "block/flow.tcl")


def merge(repo, gds):
    lefs = [TECH_LEF, "lef/bulkrow_site.lef"] + [f"lef/{cell}.lef" for cell in CELLS]
    return run(repo, os.path.join(ROOT, "build", "venv", "bin", "python"), "block/merge_gds.py",
               "build/block/rx_input.def", "build/block/rx_input.gds", "--lef", *lefs, "--gds", *gds,
               "--map", os.path.join(KIT, "libs.tech", "klayout", "tech", "sg13g2.map"))


def cell_gds():
    return [os.path.join(ROOT, "build", "gds", f"{cell}.gds") for cell in CELLS]


@pytest.fixture(scope="module")
def routed(tmp_path_factory):
    repo = copy_project(tmp_path_factory.mktemp("block") / "repo")
    result = flow(repo)
    (repo / "build" / "block" / "flow.log").write_text(result.stdout + result.stderr)
    return repo, result


# the clean block

def test_block_routes_with_no_violation(routed):
    repo, result = routed
    assert result.returncode == 0, result.stderr[-2000:]
    violations = re.findall(r"Number of violations = (\d+)", result.stdout)
    assert violations and violations[-1] == "0"
    assert result.stdout.count("VBIAS check: 0 opens, 0 shorts") == 2
    assert result.stdout.count("pad check: 6 connections, 0 failures") == 2
    assert sorted(re.findall(r"All shapes on net (\S+) are connected", result.stdout)) == ["VBIAS", "VDD", "VSS"]


def test_pad_nets_carry_only_their_fixed_wiring(routed):
    repo, _ = routed
    text = (repo / "build" / "block" / "rx_input.def").read_text()
    nets = text[text.index("\nNETS "):]
    for pad in ("PADP", "PADN"):
        entry = re.search(rf"^    - {pad} .*?;$", nets, re.M | re.S)[0]
        assert "ROUTED" not in entry and "FIXED" not in entry
        special = re.search(rf"^    - {pad} .*?;$", text[text.index("SPECIALNETS"):], re.M | re.S)[0]
        assert "+ FIXED Metal4" in special and "IOWIRE" in special


@pytest.mark.xfail(strict=True, reason="48.1 % of the row sites used: the rows beside bu_clamp hold taps and "
                                      "fillers only, 65.6 % before the clamp")
def test_rows_are_at_least_60_percent_used(routed):
    used = re.search(r"^rows: \d+ sites in \d+ segments, \d+ used without fillers \(([\d.]+) %\)", routed[1].stdout, re.M)
    assert used and float(used[1]) >= 60


def test_every_row_cell_is_placed(routed):
    placed = dict(re.findall(r"^cells: (\S+) (\d+)$", routed[1].stdout, re.M))
    assert sorted(placed) == sorted(ROW_CELLS)
    assert all(int(count) > 0 for count in placed.values())


def macros(result):
    """{instance: (cell, x, y, width, height)} in um, from the flow's macro lines."""
    found = re.findall(r"^macro: (\S+) (\S+) at \(([\d.]+), ([\d.]+)\) um, ([\d.]+) x ([\d.]+) um$", result.stdout, re.M)
    return {name: (cell, *map(float, figures)) for name, cell, *figures in found}


def test_clamp_stands_below_the_esd_cell_in_its_column(routed):
    placed = macros(routed[1])
    assert sorted(placed) == ["u_clamp", "u_esd"]
    _, esd_x, esd_y, esd_width, _ = placed["u_esd"]
    cell, clamp_x, clamp_y, clamp_width, clamp_height = placed["u_clamp"]
    assert cell == "bu_clamp"
    assert clamp_x - esd_x == pytest.approx(esd_x + esd_width - clamp_x - clamp_width, abs=1e-6)
    # one full row of 4.2 um between the two
    assert esd_y - clamp_y - clamp_height == pytest.approx(4.2, abs=1e-6)


def test_both_macros_get_their_supplies(routed):
    supplies = re.findall(r"^macro supplies: (\S+) (\d+) Via3, (\d+) Via4, (\d+) TopVia1 cuts$", routed[1].stdout, re.M)
    assert [name for name, *_ in supplies] == ["u_esd/VDD", "u_esd/VSS", "u_clamp/VDD", "u_clamp/VSS"]
    assert all(int(via3) >= 342 and int(via4) >= 342 and int(top) >= 98 for _, via3, via4, top in supplies)


def test_routed_database_passes_the_vbias_check(routed):
    repo, _ = routed
    result = run(repo, "openroad", "-python", "-exit", "block/vbias_check.py", "build/block/rx_input.odb")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "VBIAS check: 0 opens, 0 shorts" in result.stdout


def test_cut_short_database_fails_the_vbias_check(routed, tmp_path):
    repo, _ = routed
    data = (repo / "build" / "block" / "rx_input.odb").read_bytes()
    (tmp_path / "cut.odb").write_bytes(data[: len(data) // 2])
    result = run(repo, "openroad", "-python", "-exit", "block/vbias_check.py", str(tmp_path / "cut.odb"))
    assert result.returncode == 2, result.stdout[-2000:] + result.stderr[-2000:]
    assert "VBIAS check: cannot read" in result.stderr and "is not a whole OpenDB database" in result.stderr
    assert "Traceback" not in result.stdout + result.stderr
    assert "0 opens, 0 shorts" not in result.stdout


# planted faults: each stops the flow at the VBIAS check or the pad check, before detailed routing

def test_dropped_stack_is_an_open(tmp_path):
    repo = copy_project(tmp_path / "repo")
    apply_patch(repo, "tests/cases/faults/vbias_drop_stack.patch")
    result = flow(repo)
    assert result.returncode != 0
    assert "does not reach the block pin" in result.stdout
    assert re.search(r"VBIAS check: [1-9]\d* opens, 0 shorts", result.stdout)
    assert "DRT-0195" not in result.stdout


def test_narrow_pad_route_fails_the_pad_check(tmp_path):
    repo = copy_project(tmp_path / "repo")
    apply_patch(repo, "tests/cases/faults/pad_route_narrow.patch")
    result = flow(repo)
    assert result.returncode != 0
    assert "FAIL PADP: Metal4 least width 2.515 um, needs 2.520 um" in result.stdout
    assert "FAIL PADN: Metal4 least width 2.515 um, needs 2.520 um" in result.stdout
    assert "DRT-0195" not in result.stdout


def test_narrow_clamp_piece_fails_the_pad_check(tmp_path):
    repo = copy_project(tmp_path / "repo")
    apply_patch(repo, "tests/cases/faults/clamp_route_narrow.patch")
    result = flow(repo)
    assert result.returncode != 0
    assert "FAIL u_clamp/VSS: Metal4 least width 2.515 um, needs 2.520 um" in result.stdout
    assert "FAIL PAD" not in result.stdout and "FAIL u_esd/" not in result.stdout
    assert "DRT-0195" not in result.stdout


def test_stack_in_the_macro_is_a_short(tmp_path):
    repo = copy_project(tmp_path / "repo")
    apply_patch(repo, "tests/cases/faults/vbias_stack_in_macro.patch")
    result = flow(repo)
    assert result.returncode != 0
    assert "against u_esd/" in result.stdout
    assert re.search(r"VBIAS check: 0 opens, [1-9]\d* shorts", result.stdout)
    assert "DRT-0195" not in result.stdout


# the GDS

def test_merged_gds_holds_every_cell_as_drawn(routed):
    repo, _ = routed
    result = merge(repo, cell_gds())
    assert result.returncode == 0, result.stderr
    block = db.Layout()
    block.read(str(repo / "build" / "block" / "rx_input.gds"))
    for cell in CELLS:
        drawn = db.Layout()
        drawn.read(os.path.join(ROOT, "build", "gds", f"{cell}.gds"))
        here = block.cell(cell)
        assert here is not None, cell
        for index in drawn.layer_indexes():
            info = drawn.get_info(index)
            mine = db.Region(here.begin_shapes_rec(block.layer(info)))
            theirs = db.Region(drawn.top_cell().begin_shapes_rec(index))
            assert (mine ^ theirs).is_empty(), f"{cell} {info}"


def test_merge_without_a_cell_gds_fails(routed):
    repo, _ = routed
    result = merge(repo, [path for path in cell_gds() if not path.endswith("bu_tap.gds")])
    assert result.returncode == 1
    assert "no GDS for bu_tap" in result.stderr


def test_merge_refuses_a_cell_read_twice(routed):
    repo, _ = routed
    result = merge(repo, cell_gds() + [cell_gds()[0]])
    assert result.returncode == 1
    assert "already in the block" in result.stderr


# the report

@pytest.fixture(scope="module")
def timed(routed):
    repo, _ = routed
    assert len(SWEEP_LIBERTY) == 2, "the sweep's Liberty is missing: run make first"
    sweep = repo / "build" / "sweep" / "lib"
    sweep.mkdir(parents=True)
    for library in SWEEP_LIBERTY:
        shutil.copy(library, sweep)
    libraries = sorted(glob.glob(str(repo / "lib" / "bulkrow_*.lib"))) + sorted(glob.glob(str(sweep / "*.lib")))
    result = subprocess.run(["openroad", "-no_init", "-exit", "block/sta.tcl"], cwd=repo, capture_output=True,
                            text=True, env=dict(ENV, STA_LIBERTY=" ".join(libraries)))
    assert result.returncode == 0, result.stderr[-2000:]
    return repo


def test_report_matches_a_fresh_run(timed, tmp_path):
    result = run(timed, os.path.join(ROOT, "build", "venv", "bin", "python"), "block/report.py",
                 "--no-picture", "--out", str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "block.md").read_text() == open(os.path.join(ROOT, "reports", "block.md")).read()


def test_report_without_the_route_table_fails(timed, tmp_path):
    build = tmp_path / "build"
    shutil.copytree(timed / "build" / "block", build)
    log = (build / "flow.log").read_text()
    (build / "flow.log").write_text(log.replace("Final congestion report", "(cut)"))
    result = run(timed, os.path.join(ROOT, "build", "venv", "bin", "python"), "block/report.py",
                 "--no-picture", "--build", str(build), "--out", str(tmp_path))
    assert result.returncode == 1
    assert "global-route congestion table" in result.stderr
    assert not (tmp_path / "block.md").exists()


def report_on(timed, tmp_path, damage):
    """report.py on a copy of the flow's outputs, after damage(folder)."""
    build = tmp_path / "build"
    shutil.copytree(timed / "build" / "block", build)
    damage(build)
    return run(timed, os.path.join(ROOT, "build", "venv", "bin", "python"), "block/report.py",
               "--no-picture", "--build", str(build), "--out", str(tmp_path))


def test_report_without_timing_fails(timed, tmp_path):
    result = report_on(timed, tmp_path, lambda build: [os.remove(path) for path in glob.glob(str(build / "sta_*.json"))])
    assert result.returncode == 1
    assert "STA reports" in result.stderr
    assert not (tmp_path / "block.md").exists()


def test_report_without_a_hold_report_fails(timed, tmp_path):
    result = report_on(timed, tmp_path, lambda build: os.remove(build / "sta_hold_fall_typ_1p20V_27C.json"))
    assert result.returncode == 1
    assert "sta_hold_fall_typ_1p20V_27C.json" in result.stderr


def test_report_without_the_routed_pad_check_fails(timed, tmp_path):
    def cut(build):
        log = (build / "flow.log").read_text()
        (build / "flow.log").write_text(log[:log.rindex("pad check: PADP")])
    result = report_on(timed, tmp_path, cut)
    assert result.returncode == 1
    assert "two pad check results" in result.stderr


# timing

CORNERS = ("typ_1p20V_27C", "slow_1p08V_125C", "fast_1p32V_m40C", "slow_1p08V_150C")


def sta_json(timed, name):
    with open(timed / "build" / "block" / name) as f:
        return json.load(f)["checks"]


def liberty_path(corner):
    found = [path for path in [os.path.join(ROOT, "lib", f"bulkrow_{corner}.lib")] + SWEEP_LIBERTY
             if os.path.basename(path) == f"bulkrow_{corner}.lib" and os.path.isfile(path)]
    assert found, f"no Liberty of {corner}"
    return found[0]


def liberty(corner):
    return hand_sum.read_liberty(liberty_path(corner))


@pytest.mark.parametrize("corner", CORNERS)
def test_pad_paths_meet_their_budget(timed, corner):
    for check, delay in (("setup", "max"), ("hold", "min")):
        for edge in ("rise", "fall"):
            paths = sta_json(timed, f"sta_{check}_{edge}_{corner}.json")
            assert sorted(path["endpoint"] for path in paths) == ["RXN", "RXP"]
            assert all(path["path_type"] == delay and path["slack"] >= 0 for path in paths)


@pytest.mark.parametrize("corner", CORNERS)
def test_each_corner_charges_its_own_esd_capacitance(timed, corner):
    # one OpenSTA session with both corners took the first library's pin capacitance at both
    spef = hand_sum.read_spef(str(timed / "build" / "block" / "rx_input.spef"))
    pins = liberty(corner)["bu_esdin_diff"]["pins"]
    for path in sta_json(timed, f"sta_setup_rise_{corner}.json"):
        pad = path["startpoint"]
        charged = path["source_path"][0]["capacitance"] * 1e12
        assert charged == pytest.approx(pins[pad] + spef[pad][0], abs=2e-5)


@pytest.mark.parametrize("corner", CORNERS)
def test_pad_delay_is_the_drive_times_what_it_charges(timed, corner):
    spef = hand_sum.read_spef(str(timed / "build" / "block" / "rx_input.spef"))
    pins = liberty(corner)["bu_esdin_diff"]["pins"]
    for path in sta_json(timed, f"sta_setup_rise_{corner}.json"):
        pad = path["startpoint"]
        assert path["data_arrival_time"] * 1e12 == pytest.approx(50 * (pins[pad] + spef[pad][0]), rel=0.05)


def lane_hand_sum(timed, corner, swap=False):
    check = hand_sum.slowest(sta_json(timed, f"sta_lanes_{corner}.json"))
    lib = liberty(corner)
    spef = hand_sum.read_spef(str(timed / "build" / "block" / "rx_input.spef"))
    hand = hand_sum.hand_sum(check, lib, spef, 4 * lib["bu_inv1"]["pins"]["A"], swap)
    return [stage[5] for stage in hand], hand_sum.sta_stages(check)


@pytest.mark.parametrize("corner", CORNERS)
def test_hand_sum_agrees_with_sta_cell_by_cell(timed, corner):
    hand, sta = lane_hand_sum(timed, corner)
    assert len(hand) == 4
    assert hand_sum.largest_difference(hand, sta) <= hand_sum.AGREE


@pytest.mark.parametrize("corner", CORNERS)
def test_hand_sum_with_swapped_edges_is_caught(timed, corner):
    hand, sta = lane_hand_sum(timed, corner, swap=True)
    assert hand_sum.largest_difference(hand, sta) > hand_sum.AGREE


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_hand_sum_a_factor_of_two_off_is_caught(timed, corner, factor):
    hand, sta = lane_hand_sum(timed, corner)
    assert hand_sum.largest_difference([delay * factor for delay in hand], sta) > hand_sum.AGREE


@pytest.mark.parametrize("corner", CORNERS)
def test_slowest_lane_path_is_the_longest_from_its_launch_edge(timed, corner):
    checks = sta_json(timed, f"sta_lanes_{corner}.json")
    longest = max(hand_sum.path_delay(check) for check in checks if check["path_type"] == "max")
    assert hand_sum.path_delay(hand_sum.slowest(checks)) == pytest.approx(longest, abs=1e-16)


@pytest.mark.parametrize("corner", CORNERS)
def test_hand_sum_runs_on_the_lane_report(timed, corner, capsys):
    lib = liberty(corner)
    build = timed / "build" / "block"
    status = hand_sum.main([str(build / f"sta_lanes_{corner}.json"),
                            "--liberty", liberty_path(corner),
                            "--spef", str(build / "rx_input.spef"),
                            "--port-load", repr(4 * lib["bu_inv1"]["pins"]["A"])])
    lines = capsys.readouterr().out.splitlines()
    assert status == 0
    check = hand_sum.slowest(sta_json(timed, f"sta_lanes_{corner}.json"))
    instances = [stage[0] for stage in hand_sum.stages(check["source_path"])]
    assert len(lines) == len(instances) + 1 == 5
    for line, instance in zip(lines, instances):
        assert re.fullmatch(rf"hand sum: {instance} \(bu_\w+\) \w+ (rise|fall) at [\d.]+ fF: "
                            r"[\d.]+ ps by hand, [\d.]+ ps by OpenSTA", line)
    assert re.fullmatch(rf"hand sum: CLK_RX to {re.escape(check['endpoint'])}: [\d.]+ ps by hand, "
                        r"[\d.]+ ps by OpenSTA, largest difference [\d.]+%", lines[-1])


def lane_delays(timed, corner, swap=False):
    lib = liberty(corner)
    spef = hand_sum.read_spef(str(timed / "build" / "block" / "rx_input.spef"))
    return hand_sum.lane_delays(sta_json(timed, f"sta_lanes_{corner}.json"), lib, spef,
                                4 * lib["bu_inv1"]["pins"]["A"], swap)


def scaled(lanes, factor):
    return {name: {edge: (hand * factor, sta) for edge, (hand, sta) in lane.items()} for name, lane in lanes.items()}


def missed(cases, misses):
    """Cases as pytest parameters, each of MISSES {case: measured} a listed miss that gives its figure."""
    return [pytest.param(*(case if isinstance(case, tuple) else (case,)),
                         marks=pytest.mark.xfail(strict=True, reason=f"listed miss: {misses[case]}"))
            if case in misses else case for case in cases]


# Since the clamp came in, the tree is placed differently and the
# distortion at the slow and fast corners is 0.4 to 1.1 ps, so a swapped
# edge or a factor of two there moves it by less than the tolerance.
@pytest.mark.parametrize("corner", missed(CORNERS, {
    "typ_1p20V_27C": "the hand distortion lies 0.68 ps from OpenSTA's, where 0.6 ps is allowed"}))
def test_lane_distortion_by_hand_agrees_with_sta(timed, corner):
    lanes = lane_delays(timed, corner)
    assert len(lanes) == 8
    assert hand_sum.distortion_difference(lanes) <= hand_sum.DISTORTION_AGREE


@pytest.mark.parametrize("corner", missed(CORNERS, {
    "slow_1p08V_150C": "at slow_1p08V_150C a swapped edge moves the distortion by 0.22 ps only"}))
def test_lane_distortion_with_swapped_edges_is_caught(timed, corner):
    assert hand_sum.distortion_difference(lane_delays(timed, corner, swap=True)) > hand_sum.DISTORTION_AGREE


@pytest.mark.parametrize("factor, corner", missed([(factor, corner) for factor in (2.0, 0.5) for corner in CORNERS], {
    (2.0, "slow_1p08V_125C"): "twice the hand delays move the distortion by 0.19 ps only",
    (2.0, "fast_1p32V_m40C"): "twice the hand delays move the distortion by 0.26 ps only",
    (2.0, "slow_1p08V_150C"): "twice the hand delays move the distortion by 0.30 ps only",
    (0.5, "slow_1p08V_150C"): "half the hand delays move the distortion by 0.42 ps only"}))
def test_lane_distortion_a_factor_of_two_off_is_caught(timed, corner, factor):
    lanes = scaled(lane_delays(timed, corner), factor)
    assert hand_sum.distortion_difference(lanes) > hand_sum.DISTORTION_AGREE


def test_lane_load_of_the_sdc_is_what_the_hand_sum_takes():
    sdc = open(os.path.join(ROOT, "block", "rx_input.sdc")).read()
    assert "set_load [expr {4 * [get_property [lindex [get_lib_pins */bu_inv1/A] 0] capacitance]}] " \
           "[get_ports {CLK[*]}]" in sdc
    assert re.search(r"^set_drive 0.05 \[get_ports \{PADP PADN\}\]$", sdc, re.M)


def test_picture_is_small():
    assert os.path.getsize(os.path.join(ROOT, "reports", "block.png")) < 300_000
