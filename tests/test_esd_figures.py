"""The ESD benches' figures against hand values and a second simulation."""
import os
import re
import shutil
import subprocess

import pytest

from conftest import ROOT, load_module

KIT = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2")
MODELS = os.path.join(KIT, "libs.tech", "ngspice", "models")
REPORT = load_module(os.path.join("reports", "esd.py"))


def signoff_sim(benches, corner, temp):
    """{bench: {figure: [values]}} from `signoff sim` at one corner and temperature."""
    result = subprocess.run(["signoff", "sim", "signoff/bulkrow.toml", *benches, "--corner", corner,
                             "--at", f"temp={temp}"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    found = REPORT.parse_sim(result.stdout)
    return {bench: found[(bench, corner, float(temp))] for bench in benches}


def ideal_c_delay_ps(tmp_path, cap_p_ff, cap_n_ff, temp, vdd=1.2):
    """benches/esd_rx.sp with the cell replaced by one ideal capacitor to ground on each pad."""
    deck = open(os.path.join(ROOT, "benches", "esd_rx.sp")).read()
    cell = re.compile(r"^XESD (\S+) (\S+) .*bu_esdin_diff$", re.M)
    assert len(cell.findall(deck)) == 1
    deck = cell.sub(lambda m: f"CESDP {m.group(1)} 0 {cap_p_ff}f\nCESDN {m.group(2)} 0 {cap_n_ff}f", deck)
    header = (f"* second simulation, ideal capacitors\n.lib {MODELS}/cornerMOSlv.lib mos_tt\n"
              f".temp {temp}\n.param vdd={vdd}\n")
    (tmp_path / "ideal.sp").write_text(header + deck.split("\n", 1)[1])
    shutil.copy(os.path.join(KIT, "libs.tech", "ngspice", ".spiceinit"), tmp_path)
    env = dict(os.environ, PDK="ihp-sg13g2")
    run = subprocess.run(["ngspice", "-b", "ideal.sp"], cwd=tmp_path, capture_output=True, text=True, env=env)
    assert run.returncode == 0, run.stdout + run.stderr
    delays = [float(v) for v in re.findall(r"^delay_add_ps\s*=\s*(\S+)", run.stdout, re.M)]
    assert len(delays) == 2, run.stdout
    return delays


@pytest.mark.parametrize("temp", [27, 150])
def test_delay_add_against_an_ideal_capacitor(tmp_path, temp):
    figures = signoff_sim(["esd", "esd_rx"], "typ_1p20V_27C", temp)
    cap_p = figures["esd"]["cadd_p_ff"][0]
    cap_n = figures["esd"]["cadd_n_ff"][0]
    bench = figures["esd_rx"]["delay_add_ps"]
    ideal = ideal_c_delay_ps(tmp_path, cap_p, cap_n, temp)
    assert worst_error(bench, ideal) < 0.10, (bench, ideal)

    # the window is tight enough to see a capacitor of twice the value
    doubled = ideal_c_delay_ps(tmp_path, 2 * cap_p, 2 * cap_n, temp)
    assert worst_error(bench, doubled) > 0.10, (bench, doubled)


def worst_error(bench, second):
    """Largest relative difference, edge by edge; signoff prints equal edges as one value."""
    bench = sorted(bench) * (2 // len(bench))
    return max(abs(a - b) / b for a, b in zip(bench, sorted(second)))


@pytest.fixture(scope="module")
def hand():
    return load_module(os.path.join("char", "esd_hand.py"))


@pytest.fixture(scope="module")
def pad_metal_ff(hand, tmp_path_factory):
    run = str(tmp_path_factory.mktemp("magic"))
    return sum(sum(hand.pad_metal_cap(os.path.join(ROOT, "build", "pcells", f"{cell}.gds"), run).values())
               for cell in hand.PCELLS)


@pytest.mark.parametrize("temp", [27, 150])
def test_cadd_against_the_model_cards_and_the_bare_pcells(hand, pad_metal_ff, temp):
    figures = signoff_sim(["esd"], "typ_1p20V_27C", temp)["esd"]
    diodes = hand.pad_values("tt", 1.2, 0.6, temp, REPORT.deck_gmin())
    expected = sum(d.cap for d in diodes.values()) * 1e15 + pad_metal_ff
    for name in ("cadd_p_ff", "cadd_n_ff"):
        for value in figures[name]:
            assert abs(value - expected) / expected < 0.10, (name, value, expected)


def leakage_case(hand, temp):
    figures = signoff_sim(["esd"], "typ_1p20V_27C", temp)["esd"]
    diodes = hand.pad_values("tt", 1.2, 0.6, temp, REPORT.deck_gmin())
    total, _net = hand.leakage(diodes["diodevdd_2kv"].drawn, diodes["diodevss_2kv"].drawn)
    expected = total * 1e9
    for name in ("leak_p_na", "leak_n_na"):
        for value in figures[name]:
            # 30 % apart at most, so that a factor of 2 either way shows
            assert abs(value - expected) / expected < 0.30, (name, value, expected)


def test_leakage_against_the_diode_equation_at_150c(hand):
    leakage_case(hand, 150)


@pytest.mark.xfail(strict=True, reason="at 27 C the diodes leak 4.9e-17 A per pad, and ngspice's source "
                                       "current comes out in steps of 1.4e-17 A (2.8e-17 A printed)")
def test_leakage_against_the_diode_equation_at_27c(hand):
    leakage_case(hand, 27)
