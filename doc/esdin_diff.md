# bu_esdin_diff

bu_esdin_diff protects the receiver's two clock inputs. Each pad has one
diodevdd_2kv (P+ stripe in NWell, to VDD) and one diodevss_2kv (N+ stripe in
the substrate, to VSS), both at m=1. The diodes are the kit's own, drawn by
the `esd` PCell of the SG13_dev library (`layout/pcells.py`), and Magic
places them as read-only subcells. We draw only the wiring
(`layout/esdcells.py`).

| port | use | LEF pin |
|------|-----|---------|
| PADP | signal | Metal3 bar over the PADP leg's two pad terminals |
| PADN | signal | Metal3 bar over the PADN leg's two pad terminals |
| VDD | power | top bus and the two outer risers, Metal3 |
| VSS | ground | bottom bus and the centre riser, Metal3 |

The schematic is `cells/bu_esdin_diff.spice` in the form of the kit's ESD
documentation (IHP SG13G2 process documentation, section 4.7 "ESD Devices"),
for example `DVP VDD PADP VSS diodevdd_2kv m=1`.

## Layout

From left to right the cell holds the PADP leg's diodevdd_2kv (mirrored),
its diodevss_2kv, then the PADN leg as the mirror image about the vertical
centre line. So the two pads see the same wiring, and the legs meet at a
shared VSS riser in the middle. The pad terminals of a leg face each other
and join under one bar. Each diodevdd_2kv's VSS guard ring goes down to the
bottom bus with Via1, and each diodevss_2kv's VDD guard ring goes up to the
top bus. The wells are tied inside the PCells.

The cell is 45.12 by 42.00 um (94 sites by 10 rows), so it cuts whole rows
when the block places it. It is a LEF `CLASS BLOCK`. Metal1 and Metal2 are
obstructions over the whole cell, because the PCells' combs fill them.

Our own wiring is never narrower than the PCells' own Metal2 terminals
(3.60 um), which the kit draws for a 2 kV device. Each pad reaches its bar
through 360 Via2 cuts, where its two diodes have 144 Via1 cuts between them.
The current density that judges these widths for a 2 kV strike (1.33 A) is
stated in [block.md](block.md), from the kit's sg13g2_IOPadIn. Our wiring
meets it, and the Via1 under the PCells' terminals do not (342 cuts asked).

We add our own Via1 in the top cell wherever a PCell terminal's Metal2 lies
over the Metal1 that its own cuts land on, clear of the PCell's cuts
(`free_via1` in `layout/esdcells.py`). Each cut keeps 0.05 um of both metals
on every side, columns are 0.29 um apart (V1.b1) and the cuts of a column
0.22 um (V1.b). That finds room for one column of 45 cuts in the three gaps
between the fingers of every supply terminal, where its spine crosses the
ring, and none under the pad terminals.

| terminal | PCell's Via1 | ours | total | rule |
|----------|--------------|------|-------|------|
| PADP, PADN (each diode) | 72 | 0 | 72 | 342 |
| VDD (each diodevdd_2kv) | 144 | 45 | 189 | 342 |
| VSS (each diodevss_2kv) | 144 | 45 | 189 | 342 |

The pad terminals have no room left. In diodevdd_2kv each one lies over the
diode's Metal1 stripe in three fingers of 1.545 by 3.56 um (16.50 um2 in all,
14.70 um2 in diodevss_2kv), and with these rules a finger holds 3 by 8 cuts,
which is exactly the PCell's own array. The stripe's edge lies 0.345 um from
the PCell's first column (0.175 um in diodevss_2kv), where one more cut would
need 0.42 um (0.01 um of V1.c, the 0.19 um cut and 0.22 um of V1.b). Even the
whole stripe of diodevdd_2kv, 1.80 by 28.35 um, holds only 276 cuts with the
same rules, so the diodes at m=1 cannot meet the rule, and it stays open in
`signoff/pending`. Our cuts lie inside the PCells' own supply metal, and kpex
finds the same capacitance as without them.

## Figures

| figure | value | source |
|--------|-------|--------|
| area | 1895.04 um2 | LEF; 0.13 of sg13g2_IOPadIn's 14400 um2 (`make` area table) |
| Via1 under each terminal | 72 (pad), 189 (supply) | `block/esd_rule.py --cell build/gds/bu_esdin_diff.gds` |
| junction of each diode | 35.0028 um2 | `measure/junction_area.py` on the built GDS, signoff bench esd_geometry |
| wiring capacitance per pad | 25.3 fF (12.56 to VDD, 12.70 to VSS) | kpex 2.5D in `make` |
| added capacitance per pad | 74.7 to 80.7 fF | `reports/esd.md`, benches esd at -40 to 150 C |
| leakage per pad at 150 C | 0.040 nA | same |
| delay added to the first stage | 3.7 to 4.1 ps | same, bench esd_rx |

The kit's sg13g2_IOPadIn also holds a level shifter and its guard rings. Its
two diode cells alone, sg13g2_DCPDiode and sg13g2_DCNDiode, take 512 and
558 um2 for one pad with two stripes each, read from the kit's IO GDS with
KLayout. Our cell takes 948 um2 per pad with one stripe per diode.

## After extraction

kpex extracts the cell in `make`, and `netlist/from_deck.py` puts each
diode in its model's terminal order. The bench `benches/esd.sp` holds both
pads at 0.6 V, the receiver's common mode. It reports the reverse current
of each pad's two diodes (added, since they partly cancel in the pad's net
current) and the capacitance at 1 GHz. `benches/esd_rx.sp` drives a
resistively loaded NMOS pair, biased from the VBIAS fixture, from a 100 ohm
differential source, with and without the cell on its inputs. The
difference of the two delays is the figure. The bench's capacitance is
about 2.6 fF below the hand value from the model cards and the bare PCells,
because kpex finds 25.3 fF of wiring where Magic finds 27.9 fF on the bare
PCells. An ideal capacitor of the bench's value gives the same delay within
0.2 % (`tests/test_esd_figures.py`).

The documented junction, 27.78 by 1.26 um, is 35.0028 um2, which the
documentation rounds to 35.00. The locked rows allow 1 %.
