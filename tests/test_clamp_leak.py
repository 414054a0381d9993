"""benches/clamp.sp on bu_clamp's kpex netlist against the bare nmoscl_2 PCell, hand bounds and planted bugs."""
import math
import os
import re
import shutil
import subprocess

import pytest

from conftest import KIT, ROOT, apply_patch

MODELS = os.path.join(KIT, "libs.tech", "ngspice", "models")
PEX = os.path.join("build", "pex", "bu_clamp.spice")
BENCH = os.path.join("benches", "clamp.sp")
BARE = os.path.join(ROOT, "tests", "cases", "clamp", "bare_nmoscl_2.sp")
BOLTZ_EV = 8.617333e-5


def ileak_ua(folder, deck, temp, netlist=None):
    """ileak_ua of a deck at tt and 1.2 V, with the models, .temp and vdd set as signoff sets them."""
    header = [f"* {os.path.basename(deck)} at tt, 1.2 V, {temp} C",
              f".lib {MODELS}/cornerMOSlv.lib mos_tt", f".temp {temp}", ".param vdd=1.2"]
    if netlist:
        header.append(f".include {netlist}")
    body = open(deck).read().split("\n", 1)[1]
    folder.mkdir()
    (folder / "run.sp").write_text("\n".join(header) + "\n" + body)
    shutil.copy(os.path.join(KIT, "libs.tech", "ngspice", ".spiceinit"), folder)
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                         env=dict(os.environ, PDK="ihp-sg13g2"))
    assert run.returncode == 0 and not re.search(r"error|failed", run.stdout, re.I), run.stdout + run.stderr
    found = re.findall(r"^ileak_ua = (\S+)$", run.stdout, re.M)
    assert len(found) == 1, run.stdout
    return float(found[0])


def bench_figures(folder, root=ROOT):
    netlist = os.path.join(root, PEX)
    assert os.path.isfile(netlist), "no build/pex/bu_clamp.spice: make build/pex/bu_clamp.spice"
    return {temp: ileak_ua(folder / f"bench_{temp}", os.path.join(root, BENCH), temp, netlist)
            for temp in (27, 150)}


# checks

def equal_to_the_bare_pcell(bench, bare):
    # The kpex netlist holds the same nmoscl_2 instance and two capacitors
    # from VDD to VSS, which carry no current at DC, so the two are equal.
    assert abs(bench[27] - bare) / bare < 0.01, (bench[27], bare)


def flowing_into_vdd(bench):
    # i(vdd) is negative when the source delivers current into VDD
    assert all(value > 0 for value in bench.values()), bench


def thermally_activated(bench):
    # An off MOSFET's current goes as exp(-Ea/kT). Subthreshold conduction
    # gives Ea near q*Vth/n (a few tenths of an eV for the lv nmos) and
    # junction generation Eg/2 = 0.56 eV, so we allow 0.2 eV to 0.6 eV, a
    # ratio of about 9.5 to 848 from 27 C to 150 C. `signoff sim
    # signoff/bulkrow.toml clamp` printed 0.43012 uA and 28.15 uA at tt and
    # 1.2 V, a ratio of 65.4 (Ea = 0.37 eV). A temperature that never reaches
    # the model gives 1.
    ratio = bench[150] / bench[27]
    span = 1 / (27 + 273.15) - 1 / (150 + 273.15)
    low, high = (math.exp(energy * span / BOLTZ_EV) for energy in (0.2, 0.6))
    assert low < ratio < high, (ratio, low, high)


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return bench_figures(tmp_path_factory.mktemp("clamp"))


@pytest.fixture(scope="module")
def bare(tmp_path_factory):
    return ileak_ua(tmp_path_factory.mktemp("bare") / "run", BARE, 27)


def test_bench_equals_the_bare_pcell(bench, bare):
    equal_to_the_bare_pcell(bench, bare)


def test_supply_current_flows_into_vdd(bench):
    flowing_into_vdd(bench)


def test_leakage_rises_with_temperature_as_a_thermally_activated_current(bench):
    thermally_activated(bench)


# planted bugs, each on a copy of the bench and the netlist

@pytest.mark.parametrize("patch, check", [("pex_nmoscl_2_twice", "equal"), ("bench_sign_swapped", "sign"),
                                          ("bench_temp_pinned", "activated")])
def test_planted_bug_is_caught(tmp_path, bare, patch, check):
    repo = tmp_path / "repo"
    for path in (BENCH, PEX):
        os.makedirs(repo / os.path.dirname(path), exist_ok=True)
        shutil.copy(os.path.join(ROOT, path), repo / path)
    apply_patch(repo, os.path.join("tests", "cases", "clamp", f"{patch}.patch"))
    figures = bench_figures(tmp_path, str(repo))
    checks = {"equal": lambda: equal_to_the_bare_pcell(figures, bare), "sign": lambda: flowing_into_vdd(figures),
              "activated": lambda: thermally_activated(figures)}
    with pytest.raises(AssertionError):
        checks[check]()
