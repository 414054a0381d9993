# rx_input block

rx_input is the receiver's input path on bulkrow's rows. bu_esdin_diff sits in the middle as a
fixed macro and cuts ten rows, so each of those rows has a segment on either side. A full row runs
under the macro. The left and right columns each carry a VDD/VSS pair of TopMetal1 straps, and a
third pair runs over the macro. TopMetal2 joins the pairs. The clock from CLK_RX fans out through
bu_buf2 and bu_inv1 stages to CLK[7:0], and six groups of spare gates, their inputs held by
bu_tiehi and bu_tielo, fill the rest of the rows. PADP and PADN come in on the top edge and run
as wide fixed routes onto the macro's pad bars, and a narrow branch of each goes on to RXP and
RXN on the bottom edge, which stand for the receiver's inputs.

The pad routes and the macro's supply connections are drawn by `block/pad_routes.tcl` before
placement, sized for a 2 kV strike as [doc/block.md](../doc/block.md) explains, and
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
| die | 63.36 x 54.60 um |
| rows | 384 sites in 21 row segments |
| row cells other than fillers | 252 sites |
| utilisation of the rows | 65.6 % (taps included, fillers and endcaps not) |

| cell | count |
|------|-------|
| bu_esdin_diff | 1 |
| bu_buf2 | 22 |
| bu_fill1 | 58 |
| bu_fill2 | 7 |
| bu_fill4 | 15 |
| bu_inv1 | 14 |
| bu_tap | 26 |
| bu_tiehi | 6 |
| bu_tielo | 6 |

Of the 154 row cells, 48 are logic and tie cells, 26 are taps and 80 are fillers.
42 of the bu_fill1 are endcaps at the row ends, because a cell's P+ Activ lies
0.18 um from its side and needs a neighbour's NWell for the 0.31 um of NW.c. tapcell starts a row
14.4 or 28.8 um in and so leaves the 6.24 um segments bare, which is why 20 taps are placed in
their middles, and 2 more land the VBIAS stacks of the full row.

## Routing

Global route, final congestion report:

| layer | resource | demand | usage | overflow |
|-------|----------|--------|-------|----------|
| Metal1 | 0 | 0 | 0.00 % | 0 |
| Metal2 | 117 | 12 | 10.26 % | 0 |
| Metal3 | 437 | 6 | 1.37 % | 0 |
| Metal4 | 626 | 0 | 0.00 % | 0 |
| Metal5 | 768 | 0 | 0.00 % | 0 |

Metal2 offers 117 resources against several hundred on the layers above, because the VBIAS
rail takes most of it (design review R12). Detailed routing took
4 iterations, with these violation counts after each: 8, 3, 1, 0.
It ended with 0 violations.

## Strike paths

Each pad route is drawn on Metal4 and lands on its pad bar through one Via3 array. The macro's
VDD bus (top) and VSS bus (bottom) each get Metal4 and Metal5 over them, joined by Via3 and Via4
arrays, and TopMetal1 plates with TopVia1 arrays onto the net's TopMetal1 straps.

| route | width | cuts onto the bar |
|-------|-------|-------------------|
| PADP | 4.000 um on Metal4 | 360 Via3 |
| PADN | 4.000 um on Metal4 | 360 Via3 |

| supply | Via3 | Via4 | TopVia1 |
|--------|------|------|---------|
| VDD | 483 | 483 | 176 |
| VSS | 595 | 595 | 176 |

The pad check on the routed block, per layer on every path from the block pin (pads) or the
macro's pin (supplies) to the macro's pin or the TopMetal1 straps:

| net | layer | least width or cuts | needed |
|-----|-------|---------------------|--------|
| PADP | Metal3 | 3.650 um | 2.520 um |
| PADP | Metal4 | 4.000 um | 2.520 um |
| PADP | Via3 | 360 | 342 |
| PADN | Metal3 | 3.650 um | 2.520 um |
| PADN | Metal4 | 4.000 um | 2.520 um |
| PADN | Via3 | 360 | 342 |
| VDD | Metal3 | 3.170 um | 2.520 um |
| VDD | Metal4 | 3.600 um | 2.520 um |
| VDD | Metal5 | 3.600 um | 2.520 um |
| VDD | TopMetal1 | 4.240 um | 0.620 um |
| VDD | TopVia1 | 176 | 98 |
| VDD | Via3 | 483 | 342 |
| VDD | Via4 | 483 | 342 |
| VSS | Metal3 | 3.170 um | 2.520 um |
| VSS | Metal4 | 3.600 um | 2.520 um |
| VSS | Metal5 | 3.600 um | 2.520 um |
| VSS | TopMetal1 | 4.240 um | 0.620 um |
| VSS | TopVia1 | 176 | 98 |
| VSS | Via3 | 595 | 342 |
| VSS | Via4 | 595 | 342 |

## VBIAS

| item | value |
|------|-------|
| Metal4 straps | 2 (2 midway between TopMetal1 straps, 0 added) |
| stacks | 22 |
| landing taps | 2 |

| check | instance pins | wire shapes | block pin shapes | other shapes | opens | shorts |
|-------|---------------|-------------|------------------|--------------|-------|--------|
| before detailed routing | 154 | 135 | 1 | 5045 | 0 | 0 |
| routed | 154 | 135 | 1 | 5045 | 0 | 0 |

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
| fast_1p32V_m40C | 1.02 ps | 3.98 ps |
| slow_1p08V_125C | 0.70 ps | 4.30 ps |
| slow_1p08V_150C | 0.69 ps | 4.31 ps |
| typ_1p20V_27C | 0.87 ps | 4.13 ps |

The worst paths of each corner, by slack:

| corner | check | path | edge | arrival | required | slack |
|--------|-------|------|------|---------|----------|-------|
| fast_1p32V_m40C | setup | PADN to RXN | fall | 3.98 ps | 5.00 ps | 1.02 ps |
| fast_1p32V_m40C | setup | PADN to RXN | rise | 3.98 ps | 5.00 ps | 1.02 ps |
| fast_1p32V_m40C | setup | PADP to RXP | fall | 3.98 ps | 5.00 ps | 1.02 ps |
| fast_1p32V_m40C | setup | PADP to RXP | rise | 3.98 ps | 5.00 ps | 1.02 ps |
| fast_1p32V_m40C | hold | PADN to RXN | fall | 3.98 ps | 0.00 ps | 3.98 ps |
| fast_1p32V_m40C | hold | PADN to RXN | rise | 3.98 ps | 0.00 ps | 3.98 ps |
| fast_1p32V_m40C | hold | PADP to RXP | fall | 3.98 ps | 0.00 ps | 3.98 ps |
| fast_1p32V_m40C | hold | PADP to RXP | rise | 3.98 ps | 0.00 ps | 3.98 ps |
| slow_1p08V_125C | setup | PADN to RXN | fall | 4.30 ps | 5.00 ps | 0.70 ps |
| slow_1p08V_125C | setup | PADN to RXN | rise | 4.30 ps | 5.00 ps | 0.70 ps |
| slow_1p08V_125C | setup | PADP to RXP | fall | 4.30 ps | 5.00 ps | 0.70 ps |
| slow_1p08V_125C | setup | PADP to RXP | rise | 4.30 ps | 5.00 ps | 0.70 ps |
| slow_1p08V_125C | hold | PADN to RXN | fall | 4.30 ps | 0.00 ps | 4.30 ps |
| slow_1p08V_125C | hold | PADN to RXN | rise | 4.30 ps | 0.00 ps | 4.30 ps |
| slow_1p08V_125C | hold | PADP to RXP | fall | 4.30 ps | 0.00 ps | 4.30 ps |
| slow_1p08V_125C | hold | PADP to RXP | rise | 4.30 ps | 0.00 ps | 4.30 ps |
| slow_1p08V_150C | setup | PADN to RXN | fall | 4.31 ps | 5.00 ps | 0.69 ps |
| slow_1p08V_150C | setup | PADN to RXN | rise | 4.31 ps | 5.00 ps | 0.69 ps |
| slow_1p08V_150C | setup | PADP to RXP | fall | 4.31 ps | 5.00 ps | 0.69 ps |
| slow_1p08V_150C | setup | PADP to RXP | rise | 4.31 ps | 5.00 ps | 0.69 ps |
| slow_1p08V_150C | hold | PADN to RXN | fall | 4.31 ps | 0.00 ps | 4.31 ps |
| slow_1p08V_150C | hold | PADN to RXN | rise | 4.31 ps | 0.00 ps | 4.31 ps |
| slow_1p08V_150C | hold | PADP to RXP | fall | 4.31 ps | 0.00 ps | 4.31 ps |
| slow_1p08V_150C | hold | PADP to RXP | rise | 4.31 ps | 0.00 ps | 4.31 ps |
| typ_1p20V_27C | setup | PADN to RXN | fall | 4.13 ps | 5.00 ps | 0.87 ps |
| typ_1p20V_27C | setup | PADN to RXN | rise | 4.13 ps | 5.00 ps | 0.87 ps |
| typ_1p20V_27C | setup | PADP to RXP | fall | 4.13 ps | 5.00 ps | 0.87 ps |
| typ_1p20V_27C | setup | PADP to RXP | rise | 4.13 ps | 5.00 ps | 0.87 ps |
| typ_1p20V_27C | hold | PADN to RXN | fall | 4.13 ps | 0.00 ps | 4.13 ps |
| typ_1p20V_27C | hold | PADN to RXN | rise | 4.13 ps | 0.00 ps | 4.13 ps |
| typ_1p20V_27C | hold | PADP to RXP | fall | 4.13 ps | 0.00 ps | 4.13 ps |
| typ_1p20V_27C | hold | PADP to RXP | rise | 4.13 ps | 0.00 ps | 4.13 ps |

A pad path's delay is the 50 ohm drive times the capacitance it charges, the ESD cell's pin
(Liberty, from the extracted netlist) and the wiring (SPEF). The hand value takes the product:

| corner | pad | ESD pin | wiring | R times C | OpenSTA |
|--------|-----|---------|--------|-----------|---------|
| fast_1p32V_m40C | PADP | 74.1 fF | 4.5 fF | 3.93 ps | 3.98 ps |
| fast_1p32V_m40C | PADN | 74.1 fF | 4.5 fF | 3.93 ps | 3.98 ps |
| slow_1p08V_125C | PADP | 80.5 fF | 4.5 fF | 4.25 ps | 4.30 ps |
| slow_1p08V_125C | PADN | 80.5 fF | 4.5 fF | 4.25 ps | 4.30 ps |
| slow_1p08V_150C | PADP | 80.7 fF | 4.5 fF | 4.26 ps | 4.31 ps |
| slow_1p08V_150C | PADN | 80.7 fF | 4.5 fF | 4.26 ps | 4.31 ps |
| typ_1p20V_27C | PADP | 77.1 fF | 4.5 fF | 4.08 ps | 4.13 ps |
| typ_1p20V_27C | PADN | 77.1 fF | 4.5 fF | 4.08 ps | 4.13 ps |

The lanes, by `block/lanes.py` on OpenSTA's max paths from CLK_RX to each CLK[i], one report per
output edge. Each delay is taken from the path's own launch edge. Skew is the greatest less the
least lane delay of one edge, and distortion the rise less the fall delay of one lane:

| corner | latency | slack | rise skew | fall skew | least distortion | greatest distortion |
|--------|---------|-------|-----------|-----------|------------------|---------------------|
| fast_1p32V_m40C | 151.3 ps | 248.7 ps | 1.3 ps | 1.2 ps | 1.3 ps | 1.4 ps |
| slow_1p08V_125C | 364.9 ps | 35.1 ps | 1.9 ps | 1.9 ps | 1.7 ps | 1.8 ps |
| slow_1p08V_150C | 362.3 ps | 37.7 ps | 1.9 ps | 1.9 ps | 1.2 ps | 1.3 ps |
| typ_1p20V_27C | 228.7 ps | 171.3 ps | 1.6 ps | 1.5 ps | 2.5 ps | 2.6 ps |

Every lane figure is within its limit at every corner.

The slowest lane path is checked by hand (`block/hand_sum.py`): each cell's Liberty delay at
its load (SPEF wire plus the pins on the net), with slews from the tables. A cell may differ
from OpenSTA by 6%, since the hand sum takes the whole load where OpenSTA takes
an effective capacitance.

| corner | path | cell | edge | load | hand | OpenSTA |
|--------|------|------|------|------|------|---------|
| fast_1p32V_m40C | CLK_RX to CLK[0] | u_ck_in (bu_inv1) | Y fall | 3.96 fF | 17.9 ps | 17.9 ps |
| fast_1p32V_m40C | CLK_RX to CLK[0] | u_ck_n (bu_inv1) | Y rise | 8.04 fF | 27.1 ps | 26.8 ps |
| fast_1p32V_m40C | CLK_RX to CLK[0] | u_ck_p0 (bu_buf2) | X rise | 16.40 fF | 51.6 ps | 50.8 ps |
| fast_1p32V_m40C | CLK_RX to CLK[0] | u_ck_out0 (bu_buf2) | X rise | 13.94 fF | 49.7 ps | 49.2 ps |
| slow_1p08V_125C | CLK_RX to CLK[0] | u_ck_in (bu_inv1) | Y fall | 3.71 fF | 41.4 ps | 41.4 ps |
| slow_1p08V_125C | CLK_RX to CLK[0] | u_ck_n (bu_inv1) | Y rise | 7.55 fF | 63.6 ps | 63.0 ps |
| slow_1p08V_125C | CLK_RX to CLK[0] | u_ck_p0 (bu_buf2) | X rise | 15.42 fF | 128.0 ps | 126.4 ps |
| slow_1p08V_125C | CLK_RX to CLK[0] | u_ck_out0 (bu_buf2) | X rise | 12.97 fF | 123.7 ps | 122.2 ps |
| slow_1p08V_150C | CLK_RX to CLK[0] | u_ck_in (bu_inv1) | Y fall | 3.72 fF | 41.5 ps | 41.4 ps |
| slow_1p08V_150C | CLK_RX to CLK[0] | u_ck_n (bu_inv1) | Y rise | 7.55 fF | 63.0 ps | 62.4 ps |
| slow_1p08V_150C | CLK_RX to CLK[0] | u_ck_p0 (bu_buf2) | X rise | 15.42 fF | 126.9 ps | 125.4 ps |
| slow_1p08V_150C | CLK_RX to CLK[0] | u_ck_out0 (bu_buf2) | X rise | 12.97 fF | 122.7 ps | 121.2 ps |
| typ_1p20V_27C | CLK_RX to CLK[0] | u_ck_in (bu_inv1) | Y fall | 3.83 fF | 25.9 ps | 25.9 ps |
| typ_1p20V_27C | CLK_RX to CLK[0] | u_ck_n (bu_inv1) | Y rise | 7.79 fF | 40.8 ps | 40.4 ps |
| typ_1p20V_27C | CLK_RX to CLK[0] | u_ck_p0 (bu_buf2) | X rise | 15.89 fF | 79.2 ps | 78.3 ps |
| typ_1p20V_27C | CLK_RX to CLK[0] | u_ck_out0 (bu_buf2) | X rise | 13.44 fF | 76.5 ps | 75.5 ps |

At fast_1p32V_m40C the largest difference is 1.4%.
At slow_1p08V_125C the largest difference is 1.2%.
At slow_1p08V_150C the largest difference is 1.2%.
At typ_1p20V_27C the largest difference is 1.3%.

No pin breaks a Liberty slew or capacitance limit.

## Picture

![rx_input](block.png)

`build/venv/bin/python block/report.py` drew it from build/block/rx_input.gds with the kit's
layer properties.
