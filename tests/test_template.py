"""Row template numbers, grid and Via1 keep-out."""
import pytest

import template as T
from conftest import TECH_LEF, write_lef_module


def test_every_pin_track_keeps_out_for_every_via1_kind():
    kinds = T.read_via1_kinds(TECH_LEF)
    assert len(kinds) >= 9
    for track in T.PIN_TRACKS:
        y = T.m1_track(track)
        for name, (down, up) in kinds.items():
            assert T.keepout_ok(y, down, up), f"track {track} (y {y}) with {name}"


def test_tracks_next_to_the_band_fail_for_some_kind():
    kinds = T.read_via1_kinds(TECH_LEF).values()
    below, above = T.PIN_TRACKS[0] - 1, T.PIN_TRACKS[-1] + 1
    assert not all(T.keepout_ok(T.m1_track(below), d, u) for d, u in kinds)
    assert not all(T.keepout_ok(T.m1_track(above), d, u) for d, u in kinds)


def test_stated_reach_is_the_largest_of_the_kit():
    kinds = T.read_via1_kinds(TECH_LEF)
    assert T.VIA1_M2_REACH == pytest.approx(max(max(v) for v in kinds.values()))


def test_keepout_just_past_each_limit():
    # VBIAS side: gap exactly 0.21 passes, 5 nm less fails
    y = T.VBIAS_Y[1] + T.M2_SPACE + 0.1
    assert T.keepout_ok(y, 0.1, 0.1)
    assert not T.keepout_ok(y - 0.005, 0.1, 0.1)
    # VDD side
    y = T.VDD_Y[0] - T.M2_SPACE - 0.1
    assert T.keepout_ok(y, 0.1, 0.1)
    assert not T.keepout_ok(y + 0.005, 0.1, 0.1)
    # unequal reaches in both orders: only the reach toward the obstacle counts
    assert not T.keepout_ok(T.m1_track(3), 0.36, 0.1)
    assert T.keepout_ok(T.m1_track(3), 0.1, 0.36)


@pytest.mark.parametrize("short, ok", [(0.5e-9, True), (1.5e-9, False)])
def test_keepout_float_tolerance(short, ok):
    # gaps to VBIAS (low) and to a VDD power via pad (high), `short` under M2_SPACE
    reach = 0.1
    low = T.VBIAS_Y[1] + T.M2_SPACE + reach - short
    high = T.VDD_Y[0] + T.RAIL_W / 2 - T.POWER_VIA_M2_HALF - T.M2_SPACE - reach + short
    assert T.keepout_ok(low, reach, reach) == ok
    assert T.keepout_ok(high, reach, reach) == ok


def test_via1_reader_refuses_garbled_and_missing(tmp_path):
    empty = tmp_path / "empty.lef"
    empty.write_text("VERSION 5.8 ;\nEND LIBRARY\n")
    with pytest.raises(ValueError, match="no Via1 kind"):
        T.read_via1_kinds(str(empty))
    no_m2 = tmp_path / "nom2.lef"
    no_m2.write_text("VIA V1 DEFAULT\n  LAYER Metal1 ;\n    RECT -0.1 -0.1 0.1 0.1 ;\n"
                     "  LAYER Via1 ;\n    RECT -0.095 -0.095 0.095 0.095 ;\nEND V1\n")
    with pytest.raises(ValueError, match="no Metal2"):
        T.read_via1_kinds(str(no_m2))
    with pytest.raises(OSError):
        T.read_via1_kinds(str(tmp_path / "missing.lef"))


def test_off_grid_parameter_fails_with_a_clear_message():
    assert T.on_grid(0.745) == 0.745
    with pytest.raises(ValueError, match=r"VBIAS edge = 0.5721 um is off the 0.005 um grid"):
        T.on_grid(0.5721, "VBIAS edge")


@pytest.mark.parametrize("offset, ok", [(0.9e-9, True), (-0.9e-9, True),
                                         (1.1e-9, False), (-1.1e-9, False)])
def test_on_grid_float_tolerance(offset, ok):
    if ok:
        assert T.on_grid(0.745 + offset) == 0.745
    else:
        with pytest.raises(ValueError, match="off the 0.005 um grid"):
            T.on_grid(0.745 + offset)


def test_bands_follow_the_deck_rules():
    assert T.PSD_Y[0] + 0.30 <= T.PMOS_Y[0] and T.PMOS_Y[1] <= T.PSD_Y[1] - 0.30   # pSD.i
    assert T.NWELL_Y[0] + 0.31 <= T.PMOS_Y[0]                                    # NW.c
    assert T.NMOS_Y[1] <= T.NWELL_Y[0] - 0.31                                    # NW.d
    assert T.VBIAS_Y[0] - T.VSS_Y[1] >= T.M2_SPACE + 0.1                         # 0.35 from a VSS power via pad
    assert T.HEIGHT == pytest.approx(10 * T.M1_PITCH)
    for v in (T.VBIAS_Y + T.PSD_Y + T.NWELL_Y + T.NMOS_Y + T.PMOS_Y):
        T.on_grid(v)


def test_site_lef_is_generated_from_the_template():
    mod = write_lef_module()
    text = mod.site_lef()
    assert f"SITE {T.SITE}" in text and "SIZE 0.480 BY 4.200" in text and "SYMMETRY Y" in text
