# bu_clamp

bu_clamp clamps the block's rails. It holds one nmoscl_2, the kit's grounded-gate NMOS for a
rail clamp (IHP SG13G2 process documentation, section 4.7.9): 12 fingers of 0.36 um gate length
in an isolated P-well, its drain on VDD and its gate, source and well on VSS. In normal operation
the device is off and only leaks. A strike on VDD breaks it down and carries the current to VSS.
The device is drawn by the `esd` PCell of the SG13_dev library (`layout/pcells.py`), and Magic
places it as a read-only subcell. We draw the supply buses and the substrate tie
(`layout/clampcell.py`).

| port | use | LEF pin |
|------|-----|---------|
| VDD | power | Metal3 bus along the top, 37.60 by 4.51 um |
| VSS | ground | Metal3 bus along the bottom, 37.60 by 4.00 um |

The schematic `cells/bu_clamp.spice` holds the documented line `D1 VDD VSS nmoscl_2 m=1`.

## Layout

The cell is 38.40 by 25.20 um (80 sites by 6 rows, 967.68 um2), so it cuts whole rows when the
block places it. It is a LEF `CLASS BLOCK`. The PCell brings its own Metal3 terminals, a VDD bar
along its top edge and a VSS bar along its bottom edge, with interleaved Metal3 fingers between
them. We lay a bus over each bar from one side of the cell to the other. The VDD bus is the
PCell's bar, 4.51 um high. The VSS bar is only 2.90 um, so our VSS bus reaches 1.10 um further
down to 4.00 um. Metal1 and Metal2 are obstructions over the whole cell, and Metal3 between the
buses.

The PCell's well ring is VDD, and nothing in it reaches the substrate around it, so the kit's
deck and kpex would leave a floating `sub!` net. Under the VSS bus we draw a P+ tap strip across
the cell, with its contacts, Via1 and Via2 up to the bus, which ties the substrate to VSS as a
block must.

## Strike path

A strike enters the VDD bus from the block's straps and leaves through the VSS bus. The rule of
[block.md](block.md) asks 2.52 um of Metal3 and 342 cuts of Via1 or Via2 on the path. The buses
are ours, and the cuts below them are the PCell's. `block/esd_rule.py --clamp
build/gds/bu_clamp.gds --name bu_clamp` measures both on the built cell:

| terminal | our Metal3 | PCell's Via2 under the bar | PCell's Via1 below them | rule |
|----------|-----------|----------------------------|-------------------------|------|
| VDD | 4.51 um | 360 | 590 | 2.52 um, 342 cuts |
| VSS | 4.00 um | 420 | 420 | 2.52 um, 342 cuts |

The generator refuses a bus narrower than the rule, and `tests/test_clamp.py` holds the cell to it,
with a copy whose VSS bus is one grid step too narrow failing. How the block's wiring reaches the
buses is in [block.md](block.md).

## LVS and extraction

Magic extracts nmoscl_2 as sg13_hv_nmos transistors (the kit's Magic README lists it so), so the
clamp goes through the kit's KLayout deck and kpex, as bu_esdin_diff does. kpex writes the device
in the model's terminal order and 50.1 fF between VDD and VSS (41.7 and 8.3 fF), which
`netlist/from_deck.py` passes on to `build/pex/bu_clamp.spice`.

signoff's lvs fails the clamp for a reason of its own. The kit's deck reads an nmoscl_2 line's
nodes as cathode, anode (VDD VSS) and writes them back as anode, cathode (VSS VDD), and signoff
takes the written order as the model's, so it sees the device on swapped nets. With the nets of
the schematic swapped it passes, while the kit's deck then says the netlists don't match. The row
`bulkrow:lvs:bu_clamp` of `signoff/pending` records it, and `measure/deck_lvs.py` stands in: it
runs the kit's deck on the built GDS against the schematic and prints the device kinds of both
sides.

```
build/venv/bin/python measure/deck_lvs.py build/gds/bu_clamp.gds cells/bu_clamp.spice
layout nmoscl_2 = 1
schematic nmoscl_2 = 1
match = yes
```

The fault `clamp_nmoscl4` of `signoff/bulkrow.toml` makes the generator place the nmoscl_4 PCell
(24 fingers) under the same schematic, and the deck finds `layout nmoscl_4 = 1` against
`schematic nmoscl_2 = 1`. Against a schematic that names nmoscl_4 the same layout matches, so the
device kind is all the deck tells apart (`tests/test_deck_lvs.py`).

## Geometry

The bench `clamp_geometry` runs `measure/clamp_geometry.py` on the built GDS. Each Recog.esd
shape is one device, each piece of GatPoly over Activ inside it one finger, and a finger's length
is its extent between the two sides that source and drain Activ touch. With more than one device
it prints the worst: the fewest fingers and the length farthest from 0.36 um. It also requires
the extracted netlist to hold the devices it measured.

| figure | measured | section 4.7.9 | limit row |
|--------|----------|---------------|-----------|
| fingers | 12 | 12 | clamp_fingers, 12 to 12 |
| gate_l_um | 0.360 | 0.36 | clamp_gate_l, 0.359 to 0.361 |

The figures are those of `signoff sim signoff/bulkrow.toml clamp_geometry`, the same at both
corners.

## Leakage

nmoscl_2 is a PSP model with its gate tied to its source, W 168 um and L 0.36 um, so at DC the
clamp is an off transistor from VDD to VSS. The bench `clamp` (`benches/clamp.sp`) holds the kpex
netlist at the corner's VDD and prints the current that the supply delivers, at four
temperatures. `signoff sim signoff/bulkrow.toml clamp` gave:

| corner | -40 C | 27 C | 125 C | 150 C | limit |
|--------|-------|------|-------|-------|-------|
| typ_1p20V_27C | 0.0112 uA | 0.430 uA | 14.4 uA | 28.2 uA | 50 uA |
| slow_1p08V_125C | 0.00108 uA | 0.0720 uA | 3.95 uA | 8.55 uA | 50 uA |

`tests/test_clamp_leak.py` runs the bench deck and a second deck with the bare PCell model
(`X1 vdd 0 nmoscl_2`, no wiring) at 27 C, tt and 1.2 V, and both give 0.4301 uA. The extracted
capacitors carry nothing at DC, so the two must be equal.

## Against the kit's clamp

The kit clamps its core supply in sg13g2_IOPadVdd with sg13g2_Clamp_N43N43D4R, 172 sg13_hv_nmos
of 0.6 um gate length, whose gate an RC trigger holds low. `reports/clamp.py` puts both clamps
into one ngspice deck per corner and writes [reports/clamp.md](../reports/clamp.md). At 27 C and
1.2 V bu_clamp leaks 0.430 uA, and the kit's clamp with its trigger 1.8e-5 uA. The kit's model of
nmoscl_2 takes the oxide of the lv transistor (toxo 2.24 nm in `sg13g2_moslv_parm.lib`), though the
PCell draws ThickGateOx, and the hv transistors of 0.6 um leak far less. bu_clamp takes 967.7 um2, and
the kit's clamp transistor cell alone 2084.6 um2.
