# rx_input block

rx_input is the receiver's input path on bulkrow's rows. bu_esdin_diff sits in the middle as a
fixed macro and cuts ten rows, so each of those rows has a segment on either side. A full row runs
under the macro. The left and right columns each carry a VDD/VSS pair of TopMetal1 straps, and a
third pair over the macro feeds its Metal3 buses. TopMetal2 joins the pairs. The clock from
CLK_RX fans out through bu_buf2 and bu_inv1 stages to CLK[7:0], and six groups of spare gates,
their inputs held by bu_tiehi and bu_tielo, fill the rest of the rows. PADP and PADN reach the
macro's pad bars and the ports RXP and RXN, which stand for the receiver's inputs.

VBIAS is drawn by `block/vbias_grid.tcl` before placement. A Metal4 strap runs midway between
the two TopMetal1 straps of each column, a fixed bu_tap is placed where a strap crosses a row
with no tap under it, and a Via2/Via3 stack lands on the VBIAS rail of every row segment under
a strap. `block/vbias_check.py` then checks the filled block before detailed routing and again
on the routed one.

Every figure below comes from `make block` (block/flow.tcl, log build/block/flow.log), unless it names another run.

## Size and cells

| item | value |
|------|-------|
| die | 63.36 x 54.60 um |
| rows | 384 sites in 21 row segments |
| row cells other than fillers | 250 sites |
| utilisation of the rows | 65.1 % (taps included, fillers and endcaps not) |

| cell | count |
|------|-------|
| bu_esdin_diff | 1 |
| bu_buf2 | 21 |
| bu_fill1 | 60 |
| bu_fill2 | 5 |
| bu_fill4 | 16 |
| bu_inv1 | 15 |
| bu_tap | 26 |
| bu_tiehi | 6 |
| bu_tielo | 6 |

Of the 155 row cells, 48 are logic and tie cells, 26 are taps and 81 are fillers.
42 of the bu_fill1 are endcaps at the row ends, because a cell's P+ Activ lies
0.18 um from its side and needs a neighbour's NWell for the 0.31 um of NW.c. tapcell starts a row
14.4 or 28.8 um in and so leaves the 6.24 um segments bare, which is why 20 taps are placed in
their middles, and 2 more land the VBIAS stacks of the full row.

## Routing

Global route, final congestion report:

| layer | resource | demand | usage | overflow |
|-------|----------|--------|-------|----------|
| Metal1 | 0 | 0 | 0.00 % | 0 |
| Metal2 | 132 | 8 | 6.06 % | 0 |
| Metal3 | 439 | 5 | 1.14 % | 0 |
| Metal4 | 696 | 16 | 2.30 % | 0 |
| Metal5 | 783 | 5 | 0.64 % | 0 |

Metal2 offers 132 resources against several hundred on the layers above, because the VBIAS
rail takes most of it (design review R12). Detailed routing took
6 iterations, with these violation counts after each: 10, 6, 6, 1, 1, 0.
It ended with 0 violations.

## VBIAS

| item | value |
|------|-------|
| Metal4 straps | 2 (2 midway between TopMetal1 straps, 0 added) |
| stacks | 22 |
| landing taps | 2 |

| check | instance pins | wire shapes | block pin shapes | other shapes | opens | shorts |
|-------|---------------|-------------|------------------|--------------|-------|--------|
| before detailed routing | 155 | 135 | 1 | 2432 | 0 | 0 |
| routed | 155 | 135 | 1 | 2432 | 0 | 0 |

`check_power_grid` reports every shape connected on VBIAS, VDD, VSS.

## Antennas

`check_antennas` found 0 net violations and 0 pin violations. It reads the
antenna ratios of the kit's `sg13g2_tech.lef` and the areas of our cell LEF, which give
4 pins a gate area and 6 pins a diffusion area (the pad pins of bu_esdin_diff
among them). bu_ant is not drawn yet, so `repair_antennas` does not run.

## Timing

From `make block` (block/sta.tcl on build/block/rx_input.odb), with parasitics from the kit's OpenRCX rules and the constraints of
`block/rx_input.sdc`. The delay is from CLK_RX to each lane's output, over both edges.

| corner | least delay | greatest delay | spread between lanes |
|--------|-------------|----------------|----------------------|
| slow_1p08V_125C | 383.3 ps | 388.4 ps | 2.6 ps |
| typ_1p20V_27C | 235.0 ps | 240.2 ps | 2.2 ps |

No pin breaks a Liberty slew or capacitance limit.

## Picture

![rx_input](block.png)

`build/venv/bin/python block/report.py` drew it from build/block/rx_input.gds with the kit's
layer properties.
