# rx_input block

rx_input is the receiver's input path on bulkrow's rows. The ESD cell bu_esdin_diff sits in the
middle as a fixed macro and cuts the top ten rows, so each of those rows has a segment on either side.
The rail clamp bu_clamp, a second fixed macro, cuts the bottom six rows in the same column of sites,
and a full row runs between the two. The left and right columns each carry a VDD/VSS pair of
TopMetal1 straps, and a third pair runs over both macros. TopMetal2 joins the pairs. The clock from
CLK_RX fans out through bu_buf2 and bu_inv1 stages to CLK[7:0], and six groups of spare gates, their
inputs held by bu_tiehi and bu_tielo, fill the rest of the rows. PADP and PADN come in on the top
edge and run as wide fixed routes onto the ESD cell's pad bars, and a narrow branch of each goes on
over the clamp to RXP and RXN on the bottom edge, which stand for the receiver's inputs.

The pad routes and the supply connections of both macros are drawn by `block/pad_routes.tcl`
before placement, sized for a 2 kV strike as [doc/block.md](../doc/block.md) explains, and
`block/pad_check.py` checks them before detailed routing and again on the routed block.

VBIAS is drawn by `block/vbias_grid.tcl` before placement. A Metal4 strap runs midway between
the two TopMetal1 straps of each column, a fixed bu_tap is placed where a strap crosses a row
with no tap under it, and a Via2/Via3 stack lands on the VBIAS rail of every row segment under
a strap. `block/vbias_check.py` then checks the filled block before detailed routing and again
on the routed one.

Every figure below comes from `make block` (block/flow.tcl, log build/block/flow.log), unless it names another run.

## Size and cells

| item | value |
|------|-------|
| die | 63.36 x 79.80 um |
| rows | 624 sites in 33 row segments |
| row cells other than fillers | 300 sites |
| utilisation of the rows | 48.1 % (taps included, fillers and endcaps not) |

| macro | cell | lower left corner | size |
|-------|------|-------------------|------|
| u_esd | bu_esdin_diff | (9.12, 33.60) um | 45.12 x 42.00 um |
| u_clamp | bu_clamp | (12.48, 4.20) um | 38.40 x 25.20 um |

| row cell | count |
|----------|-------|
| bu_buf2 | 22 |
| bu_fill1 | 94 |
| bu_fill2 | 15 |
| bu_fill4 | 50 |
| bu_inv1 | 14 |
| bu_tap | 50 |
| bu_tiehi | 6 |
| bu_tielo | 6 |

Of the 257 row cells, 48 are logic and tie cells, 50 are taps and 159 are fillers.
66 of the bu_fill1 are endcaps at the row ends, because a cell's P+ Activ lies
0.18 um from its side and needs a neighbour's NWell for the 0.31 um of NW.c. tapcell starts a row
14.4 or 28.8 um in and so leaves the segments beside the macros bare (6.24 um beside the ESD cell,
9.60 um beside the clamp), which is why 32 taps are placed in their middles. 14 more land VBIAS
stacks where a strap crosses a segment with no tap under it.

## Routing

Global route, final congestion report:

| layer | resource | demand | usage | overflow |
|-------|----------|--------|-------|----------|
| Metal1 | 0 | 0 | 0.00 % | 0 |
| Metal2 | 210 | 18 | 8.57 % | 0 |
| Metal3 | 474 | 7 | 1.48 % | 0 |
| Metal4 | 882 | 0 | 0.00 % | 0 |
| Metal5 | 1041 | 0 | 0.00 % | 0 |

Metal2 offers 210 resources against several hundred on the layers above, because the VBIAS
rail takes most of it (design review R12). Detailed routing took
4 iterations, with these violation counts after each: 13, 7, 10, 0.
It ended with 0 violations.

## Strike paths

Each pad route is drawn on Metal4 and lands on its pad bar through one Via3 array. Each macro's
VDD bus (top) and VSS bus (bottom) get Metal4 and Metal5 over them, joined by Via3 and Via4
arrays, and TopMetal1 plates with TopVia1 arrays onto the net's TopMetal1 straps.

| route | width | cuts onto the bar |
|-------|-------|-------------------|
| PADP | 4.000 um on Metal4 | 360 Via3 |
| PADN | 4.000 um on Metal4 | 360 Via3 |

| supply | Via3 | Via4 | TopVia1 |
|--------|------|------|---------|
| u_esd/VDD | 483 | 483 | 176 |
| u_esd/VSS | 595 | 595 | 176 |
| u_clamp/VDD | 639 | 639 | 180 |
| u_clamp/VSS | 568 | 568 | 144 |

The pad check on the routed block, per layer on every path from the block pin (pads) or the
macro's pin (supplies) to the ESD cell's pin or the TopMetal1 straps:

| path | layer | least width or cuts | needed |
|------|-------|---------------------|--------|
| PADP | Metal3 | 3.650 um | 2.520 um |
| PADP | Metal4 | 4.000 um | 2.520 um |
| PADP | Via3 | 360 | 342 |
| PADN | Metal3 | 3.650 um | 2.520 um |
| PADN | Metal4 | 4.000 um | 2.520 um |
| PADN | Via3 | 360 | 342 |
| u_esd/VDD | Metal3 | 3.170 um | 2.520 um |
| u_esd/VDD | Metal4 | 3.600 um | 2.520 um |
| u_esd/VDD | Metal5 | 3.600 um | 2.520 um |
| u_esd/VDD | TopMetal1 | 4.240 um | 0.620 um |
| u_esd/VDD | TopVia1 | 176 | 98 |
| u_esd/VDD | Via3 | 483 | 342 |
| u_esd/VDD | Via4 | 483 | 342 |
| u_esd/VSS | Metal3 | 3.170 um | 2.520 um |
| u_esd/VSS | Metal4 | 3.600 um | 2.520 um |
| u_esd/VSS | Metal5 | 3.600 um | 2.520 um |
| u_esd/VSS | TopMetal1 | 4.240 um | 0.620 um |
| u_esd/VSS | TopVia1 | 176 | 98 |
| u_esd/VSS | Via3 | 595 | 342 |
| u_esd/VSS | Via4 | 595 | 342 |
| u_clamp/VDD | Metal3 | 4.130 um | 2.520 um |
| u_clamp/VDD | Metal4 | 4.510 um | 2.520 um |
| u_clamp/VDD | Metal5 | 4.510 um | 2.520 um |
| u_clamp/VDD | TopMetal1 | 5.150 um | 0.620 um |
| u_clamp/VDD | TopVia1 | 180 | 98 |
| u_clamp/VDD | Via3 | 639 | 342 |
| u_clamp/VDD | Via4 | 639 | 342 |
| u_clamp/VSS | Metal3 | 3.650 um | 2.520 um |
| u_clamp/VSS | Metal4 | 4.000 um | 2.520 um |
| u_clamp/VSS | Metal5 | 4.000 um | 2.520 um |
| u_clamp/VSS | TopMetal1 | 4.640 um | 0.620 um |
| u_clamp/VSS | TopVia1 | 144 | 98 |
| u_clamp/VSS | Via3 | 568 | 342 |
| u_clamp/VSS | Via4 | 568 | 342 |

## VBIAS

| item | value |
|------|-------|
| Metal4 straps | 2 (2 midway between TopMetal1 straps, 0 added) |
| stacks | 34 |
| landing taps | 14 |

| check | instance pins | wire shapes | block pin shapes | other shapes | opens | shorts |
|-------|---------------|-------------|------------------|--------------|-------|--------|
| before detailed routing | 257 | 207 | 1 | 8462 | 0 | 0 |
| routed | 257 | 207 | 1 | 8462 | 0 | 0 |

`check_power_grid` reports every shape connected on VBIAS, VDD, VSS.

## Antennas

`check_antennas` found 0 net violations and 0 pin violations. It reads the
antenna ratios of the kit's `sg13g2_tech.lef` and the areas of our cell LEF, which give
4 pins a gate area and 6 pins a diffusion area (the pad pins of bu_esdin_diff
among them). bu_ant is not drawn yet, so `repair_antennas` does not run.

## Timing

From `make block` (block/sta.tcl on build/block/rx_input.odb), one OpenSTA session per corner, with parasitics from OpenRCX on the kit's rules
and the tech LEF's sheet resistance (`-lef_res`), and the constraints of `block/rx_input.sdc`.
The CI corners take the Liberty of `lib/`, the sweep corners that of `build/sweep/lib/`.
Every check and whether it can fail:

| check | paths | bound | set in | can fail |
|-------|-------|-------|--------|----------|
| pad setup | PADP to RXP, PADN to RXN | at most 5 ps (limit row esd_delay_add) | SDC | yes |
| pad hold | the same | at least 0 ps | SDC | no, the slack is the path's own delay |
| lane latency | CLK_RX to each CLK[i] | at most 400 ps | SDC, and row lane_latency | yes |
| lane hold | none | nothing bounds a lane from below | | no check |
| lane skew | the same, per output edge | at most 5 ps | rows lane_skew_rise and lane_skew_fall | yes |
| lane distortion | the same, rise less fall delay | -5 to 5 ps | rows lane_dcd_min and lane_dcd_max | yes |
| slew and capacitance | every pin | the Liberty's limits | Liberty | yes |
| lane swing | each CLK[i] on the running clock | row lane_swing | `benches/lanes.sp`, not OpenSTA | yes |

The pad paths are driven by 50 ohm. With two nets and two edges there are four paths per check.

| corner | worst setup slack | worst hold slack |
|--------|-------------------|------------------|
| fast_1p32V_m40C | 0.89 ps | 4.11 ps |
| slow_1p08V_125C | 0.56 ps | 4.44 ps |
| slow_1p08V_150C | 0.55 ps | 4.45 ps |
| typ_1p20V_27C | 0.73 ps | 4.27 ps |

The worst paths of each corner, by slack:

| corner | check | path | edge | arrival | required | slack |
|--------|-------|------|------|---------|----------|-------|
| fast_1p32V_m40C | setup | PADP to RXP | fall | 4.11 ps | 5.00 ps | 0.89 ps |
| fast_1p32V_m40C | setup | PADP to RXP | rise | 4.11 ps | 5.00 ps | 0.89 ps |
| fast_1p32V_m40C | setup | PADN to RXN | fall | 4.11 ps | 5.00 ps | 0.89 ps |
| fast_1p32V_m40C | setup | PADN to RXN | rise | 4.11 ps | 5.00 ps | 0.89 ps |
| fast_1p32V_m40C | hold | PADN to RXN | fall | 4.11 ps | 0.00 ps | 4.11 ps |
| fast_1p32V_m40C | hold | PADN to RXN | rise | 4.11 ps | 0.00 ps | 4.11 ps |
| fast_1p32V_m40C | hold | PADP to RXP | fall | 4.11 ps | 0.00 ps | 4.11 ps |
| fast_1p32V_m40C | hold | PADP to RXP | rise | 4.11 ps | 0.00 ps | 4.11 ps |
| slow_1p08V_125C | setup | PADP to RXP | fall | 4.44 ps | 5.00 ps | 0.56 ps |
| slow_1p08V_125C | setup | PADP to RXP | rise | 4.44 ps | 5.00 ps | 0.56 ps |
| slow_1p08V_125C | setup | PADN to RXN | fall | 4.44 ps | 5.00 ps | 0.56 ps |
| slow_1p08V_125C | setup | PADN to RXN | rise | 4.44 ps | 5.00 ps | 0.56 ps |
| slow_1p08V_125C | hold | PADN to RXN | fall | 4.44 ps | 0.00 ps | 4.44 ps |
| slow_1p08V_125C | hold | PADN to RXN | rise | 4.44 ps | 0.00 ps | 4.44 ps |
| slow_1p08V_125C | hold | PADP to RXP | fall | 4.44 ps | 0.00 ps | 4.44 ps |
| slow_1p08V_125C | hold | PADP to RXP | rise | 4.44 ps | 0.00 ps | 4.44 ps |
| slow_1p08V_150C | setup | PADP to RXP | fall | 4.45 ps | 5.00 ps | 0.55 ps |
| slow_1p08V_150C | setup | PADP to RXP | rise | 4.45 ps | 5.00 ps | 0.55 ps |
| slow_1p08V_150C | setup | PADN to RXN | fall | 4.45 ps | 5.00 ps | 0.55 ps |
| slow_1p08V_150C | setup | PADN to RXN | rise | 4.45 ps | 5.00 ps | 0.55 ps |
| slow_1p08V_150C | hold | PADN to RXN | fall | 4.45 ps | 0.00 ps | 4.45 ps |
| slow_1p08V_150C | hold | PADN to RXN | rise | 4.45 ps | 0.00 ps | 4.45 ps |
| slow_1p08V_150C | hold | PADP to RXP | fall | 4.45 ps | 0.00 ps | 4.45 ps |
| slow_1p08V_150C | hold | PADP to RXP | rise | 4.45 ps | 0.00 ps | 4.45 ps |
| typ_1p20V_27C | setup | PADP to RXP | fall | 4.27 ps | 5.00 ps | 0.73 ps |
| typ_1p20V_27C | setup | PADP to RXP | rise | 4.27 ps | 5.00 ps | 0.73 ps |
| typ_1p20V_27C | setup | PADN to RXN | fall | 4.27 ps | 5.00 ps | 0.73 ps |
| typ_1p20V_27C | setup | PADN to RXN | rise | 4.27 ps | 5.00 ps | 0.73 ps |
| typ_1p20V_27C | hold | PADN to RXN | fall | 4.27 ps | 0.00 ps | 4.27 ps |
| typ_1p20V_27C | hold | PADN to RXN | rise | 4.27 ps | 0.00 ps | 4.27 ps |
| typ_1p20V_27C | hold | PADP to RXP | fall | 4.27 ps | 0.00 ps | 4.27 ps |
| typ_1p20V_27C | hold | PADP to RXP | rise | 4.27 ps | 0.00 ps | 4.27 ps |

A pad path's delay is the 50 ohm drive times the capacitance it charges, the ESD cell's pin
(Liberty, from the extracted netlist) and the wiring (SPEF). The hand value takes the product:

| corner | pad | ESD pin | wiring | R times C | OpenSTA |
|--------|-----|---------|--------|-----------|---------|
| fast_1p32V_m40C | PADP | 74.1 fF | 6.8 fF | 4.04 ps | 4.11 ps |
| fast_1p32V_m40C | PADN | 74.1 fF | 6.7 fF | 4.04 ps | 4.11 ps |
| slow_1p08V_125C | PADP | 80.5 fF | 6.8 fF | 4.36 ps | 4.44 ps |
| slow_1p08V_125C | PADN | 80.5 fF | 6.7 fF | 4.36 ps | 4.44 ps |
| slow_1p08V_150C | PADP | 80.7 fF | 6.8 fF | 4.37 ps | 4.45 ps |
| slow_1p08V_150C | PADN | 80.7 fF | 6.7 fF | 4.37 ps | 4.45 ps |
| typ_1p20V_27C | PADP | 77.1 fF | 6.8 fF | 4.19 ps | 4.27 ps |
| typ_1p20V_27C | PADN | 77.1 fF | 6.7 fF | 4.19 ps | 4.27 ps |

The lanes, by `block/lanes.py` on OpenSTA's max paths from CLK_RX to each CLK[i], one report per
output edge. Each delay is taken from the path's own launch edge. Skew is the greatest less the
least lane delay of one edge, and distortion the rise less the fall delay of one lane:

| corner | latency | slack | rise skew | fall skew | least distortion | greatest distortion |
|--------|---------|-------|-----------|-----------|------------------|---------------------|
| fast_1p32V_m40C | 149.6 ps | 250.4 ps | 1.7 ps | 1.7 ps | 1.0 ps | 1.1 ps |
| slow_1p08V_125C | 359.6 ps | 40.4 ps | 2.3 ps | 2.2 ps | 0.7 ps | 0.9 ps |
| slow_1p08V_150C | 357.1 ps | 42.9 ps | 2.3 ps | 2.2 ps | 0.4 ps | 0.5 ps |
| typ_1p20V_27C | 225.7 ps | 174.3 ps | 1.9 ps | 1.8 ps | 1.8 ps | 2.0 ps |

Every lane figure is within its limit at every corner.

The slowest lane path is checked by hand (`block/hand_sum.py`): each cell's Liberty delay at
its load (SPEF wire plus the pins on the net), with slews from the tables. A cell may differ
from OpenSTA by 6%, since the hand sum takes the whole load where OpenSTA takes
an effective capacitance.

| corner | path | cell | edge | load | hand | OpenSTA |
|--------|------|------|------|------|------|---------|
| fast_1p32V_m40C | CLK_RX to CLK[5] | u_ck_in (bu_inv1) | Y fall | 3.96 fF | 18.0 ps | 17.9 ps |
| fast_1p32V_m40C | CLK_RX to CLK[5] | u_ck_n (bu_inv1) | Y rise | 7.57 fF | 26.2 ps | 25.9 ps |
| fast_1p32V_m40C | CLK_RX to CLK[5] | u_ck_p1 (bu_buf2) | X rise | 15.76 fF | 50.6 ps | 49.6 ps |
| fast_1p32V_m40C | CLK_RX to CLK[5] | u_ck_out5 (bu_buf2) | X rise | 13.88 fF | 49.4 ps | 48.6 ps |
| slow_1p08V_125C | CLK_RX to CLK[5] | u_ck_in (bu_inv1) | Y fall | 3.71 fF | 41.6 ps | 41.6 ps |
| slow_1p08V_125C | CLK_RX to CLK[5] | u_ck_n (bu_inv1) | Y rise | 7.08 fF | 61.5 ps | 60.9 ps |
| slow_1p08V_125C | CLK_RX to CLK[5] | u_ck_p1 (bu_buf2) | X rise | 14.78 fF | 125.0 ps | 123.2 ps |
| slow_1p08V_125C | CLK_RX to CLK[5] | u_ck_out5 (bu_buf2) | X rise | 12.91 fF | 122.5 ps | 120.8 ps |
| slow_1p08V_150C | CLK_RX to CLK[5] | u_ck_in (bu_inv1) | Y fall | 3.71 fF | 41.7 ps | 41.6 ps |
| slow_1p08V_150C | CLK_RX to CLK[5] | u_ck_n (bu_inv1) | Y rise | 7.08 fF | 60.9 ps | 60.3 ps |
| slow_1p08V_150C | CLK_RX to CLK[5] | u_ck_p1 (bu_buf2) | X rise | 14.79 fF | 124.0 ps | 122.3 ps |
| slow_1p08V_150C | CLK_RX to CLK[5] | u_ck_out5 (bu_buf2) | X rise | 12.91 fF | 121.5 ps | 119.8 ps |
| typ_1p20V_27C | CLK_RX to CLK[5] | u_ck_in (bu_inv1) | Y fall | 3.83 fF | 26.0 ps | 26.0 ps |
| typ_1p20V_27C | CLK_RX to CLK[5] | u_ck_n (bu_inv1) | Y rise | 7.31 fF | 39.4 ps | 39.0 ps |
| typ_1p20V_27C | CLK_RX to CLK[5] | u_ck_p1 (bu_buf2) | X rise | 15.25 fF | 77.5 ps | 76.3 ps |
| typ_1p20V_27C | CLK_RX to CLK[5] | u_ck_out5 (bu_buf2) | X rise | 13.38 fF | 75.8 ps | 74.7 ps |

At fast_1p32V_m40C the largest difference is 1.9%.
At slow_1p08V_125C the largest difference is 1.4%.
At slow_1p08V_150C the largest difference is 1.4%.
At typ_1p20V_27C the largest difference is 1.6%.

No pin breaks a Liberty slew or capacitance limit.

## Picture

![rx_input](block.png)

`build/venv/bin/python block/report.py` drew it from build/block/rx_input.gds with the kit's
layer properties.
