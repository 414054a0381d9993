# Row template

The numbers live in `template.py`; this page states each with its reason.
All values in um. `tests/test_template.py` checks the rules named here.

## Site, rails, tracks

| item | value | reason |
|------|-------|--------|
| SITE | `bu_site`, CLASS CORE, SYMMETRY Y, 0.48 × 4.20 (`lef/bulkrow_site.lef`) | width = Metal2 pitch; own name and height, so rows never mix with the kit's `CoreSite` (3.78) |
| height | 4.20 = 10 Metal1 tracks × 0.42 | the kit's 9 tracks plus room for the VBIAS band |
| VSS rail | Metal1, 0.44 wide, centred on y = 0 (−0.22 … 0.22) | the kit's rail convention; flipped rows share it |
| VDD rail | Metal1, 0.44 wide, centred on y = 4.20 (3.98 … 4.42) | as VSS |
| VBIAS rail | Metal2, 0.30 wide, y 0.57 … 0.87, edge to edge in every row cell | 0.35 from a power via's Metal2 pad on the VSS rail (≤ 0.22); see the keep-out below |
| Metal1 tracks | horizontal, pitch 0.42, offset 0 | kit tech LEF |
| Metal2 tracks | vertical, pitch 0.48, offset 0.24 | pins at site centres, never on a cell edge |
| pin band | Metal1 tracks 4 … 7, y 1.68 … 2.94 | computed by `template.PIN_TRACKS` from the keep-out below |
| NWell | y 2.10 … 4.51 | edge at mid-height, 0.31 past the top edge; flipped rows merge wells over the VDD rail |
| pSD | one band y 2.20 … 3.92, edge to edge, in every cell but bu_tap | pSD.i: the band encloses every PFET gate by 0.30, so gates lie in y 2.50 … 3.62; pSD.c 0.18 and NW.c 0.31 put other P+ Activ in 2.41 … 3.74 |
| P+ Activ from a cell side | ≥ 0.18 | bu_tap carries no band; pSD.c must hold beside it |
| N+ Activ top | ≤ 1.79 | NW.d: 0.31 from the NWell |
| bodies | PMOS body on VDD, NMOS body on VSS in every schematic; NWell and substrate carry VDD/VSS labels in every cell but bu_tap | cells are tapless; bu_tap's ties alone join its wells |
| tap interval | bu_tap at least every 60 sites (28.8) in every row | LU.a allows 20 from P+ Activ to an NWell tie; this keeps ≤ 15 |
| orientation | rows alternate N / FS; cells SYMMETRY X Y | standard |
| grid | 5 nm; `template.on_grid` refuses any other edge | kit |

### Changes from the plan, made before the first cell was drawn

| plan | now | why |
|------|-----|-----|
| pSD band 2.23 … 3.90 | 2.20 … 3.92 | the kit deck's pSD.i (0.30 around a PFET gate) failed on the first inverter with the plan's band (signoff drc, 8 of 8 cells, run before any commit) |
| pin band tracks 3 … 8 | tracks 4 … 7 | the kit's tech LEF has 17 Via1 kinds; Via1_XY_s reaches 0.36 and Via1_DC1T/DC1B 0.565 from the cut on Metal2, so a via on track 3 (1.26) comes within 0.03 of VBIAS (or overlaps it), and one on track 8 within 0.055 of a power via pad on VDD |

### Via1 keep-out (design review R8)

A pin's access point on track y takes a Via1 whose Metal2 reaches `down`
below and `up` above y. It must keep Mn.b = 0.21 from the VBIAS rail
(top 0.87) and from a power via's Metal2 pad on the VDD rail (bottom 3.98):

    y - down - 0.87 >= 0.21     and     3.98 - (y + up) >= 0.21

With the largest reach of any kit Via1 kind (0.565, Via1_DC1T/DC1B), tracks
4 … 7 hold; `tests/test_template.py` checks every track of the band for
every Via1 kind read from the kit's `sg13g2_tech.lef`.

## Transistors

| cell | device | W / L | reason |
|------|--------|-------|--------|
| bu_inv1 | sg13_lv_nmos, sg13_lv_pmos | 0.74 / 0.13, 1.12 / 0.13 | the kit inverter's sizes, so input capacitance and drive match sg13g2_inv_1 (2.87 fF input capacitance in its typical Liberty); a P/N ratio of 1.5 for equal rise and fall |
| bu_buf2 | stage 1: 1 × (0.74 / 1.12), stage 2: 2 × (0.74 / 1.12), L 0.13 | one shared diffusion, so every finger has the row's W; stage 2 has twice the inverter's drive; stage 1 loads A like bu_inv1 |
| bu_tiehi, bu_tielo | one sg13_lv_nmos 0.74 / 0.13, one sg13_lv_pmos 1.12 / 0.13, gates cross-coupled to the other's drain | the output is driven by a transistor whose gate never sees a net of the block; the row's diffusion heights |
| bu_tap | N+ tie (Activ 0.30 × 1.45, 4 Cont) in the NWell; P+ tie (0.30 × 1.45, 4 Cont) in the substrate | 0.40 from the NWell edge on both sides (NW.e, NW.f 0.24). The NWell carries TEXT `well` and the tie's Substrate `sub!`, the kit deck's ntap1/ptap1 markers; `measure/tap_ties.py` requires the deck to extract one of each (A 0.435 um2, P 3.5 um) and match `cells/bu_tap.spice` |

## Input pins

An input pin is one Via1 pad on a band track, joined to its poly contact, and
no larger. OpenROAD's pin access needs nothing more, and every extra square of
Metal1 and poly on A is load on the gate that drives it. In bu_inv1 the pin is
a Via1_XX pad on Metal2 column 0 (x 0.24, track 4) running right to the poly
contact, 0.105 um2 of Metal1. In bu_buf2 the contact sits on gate 1, 0.18 from
gate 2 (Gat.b), and the pin is an upright Via1_YY pad on column 1, widened to
the right until it meets M1.d (0.09 um2). The first drawing had a 0.36 um2 pin
on bu_inv1 that held no whole Via1 pad on a band track.

Wiring capacitance on A from `signoff extract signoff/bulkrow.toml bu_inv1
bu_buf2 sg13g2_inv_1 sg13g2_buf_2` (Magic), summed over the Cw elements on A,
in fF. Before is the layout of commit e2dcc3b, after that of commit 57dbd72, which
redrew the pins.

| cell | to VSS | to VDD | to the output | to n1 / net1 | to VBIAS | total |
|------|--------|--------|---------------|--------------|----------|-------|
| bu_inv1 before | 0.263 | 0.109 | 0.117 | | 0.012 | 0.501 |
| bu_inv1 after | 0.237 | 0.093 | 0.053 | | 0.008 | 0.391 |
| sg13g2_inv_1 | 0.178 | 0.110 | 0.072 | | | 0.361 |
| bu_buf2 before | 0.167 | 0.060 | 0.047 | 0.297 | 0.008 | 0.579 |
| bu_buf2 after | 0.162 | 0.060 | 0.031 | 0.217 | 0.007 | 0.477 |
| sg13g2_buf_2 | 0.108 | 0.065 | | 0.261 | | 0.434 |

Most of what is left to VSS on bu_inv1 is the gate's own poly over the field
outside the NWell: 0.25 um2 against 0.16 um2 in sg13g2_inv_1 (both read from
the GDS with KLayout). Our NMOS and PMOS rows are 1.34 apart, the kit's 0.75,
so this goes only with a template change.

## VBIAS in the views

| view | choice | why |
|------|--------|-----|
| LEF | PIN VBIAS, DIRECTION INOUT, USE POWER, SHAPE ABUTMENT, its Metal2 rail | pdngen straps only power and ground nets; as a power pin of every row cell it is a secondary supply that `add_global_connection -power` joins and whose rail Metal4 straps via down to (R9) |
| Liberty | `pg_pin (VBIAS)` with `pg_type : primary_power` and its own `voltage_name : VBIAS` | the form level shifters use for a second supply; OpenSTA and Yosys read it; no arc's `related_power_pin` names it (the timing-views issue confirms this with signoff's liberty check) |
| Verilog | a port under `USE_POWER_PINS`, like VDD and VSS | |
| schematic | a port of every `.subckt`, a feed-through where no device uses it | signoff lvs matches it as a port |

VBIAS is the gate of an NMOS current mirror: the block's bias generator
forces 100 uA into a diode-connected master, an sg13_lv_nmos of W = 2 um
and L = 0.5 um. Every bench that needs VBIAS builds it this way. The
receiver's first stage in `benches/esd_rx.sp` mirrors it 1:4 (m = 4 of the
same device). bu_cmlbuf's ratio is stated here when that cell is drawn.
The Liberty's `voltage_map` gives VBIAS the master's gate voltage at each
corner (0.6813 V at typ_1p20V_27C, 0.7760 V at slow_1p08V_125C, from
`char/characterise.py`), and the characteriser holds the rail there.
