# rx_input block

rx_input is the receiver's input path: the two pads, the ESD cell bu_esdin_diff between them and
the supplies, the rail clamp bu_clamp between VDD and VSS, the ports RXP and RXN that stand for
the receiver's inputs, and the clock fan-out from CLK_RX to the eight lanes. `make block` places
and routes it with OpenROAD (`block/flow.tcl`), and `reports/block.md` holds the figures of the
last run. This document explains the parts that carry a strike and how the pad path is timed.

A 2 kV human-body strike drives 2000 V / 1500 ohm = 1.33 A into a pad. It flows through the
pad route into one of the pad's two diodes and from there into VDD or VSS. A strike that must
cross from one rail to the other, for example from a pad's VDD diode to a grounded VSS, goes
through the clamp. Router wiring of 0.2 um would open before the diodes clamp (design review,
case 1), so the pad nets and the supply connections of both macros are drawn by us, before
placement, in `block/pad_routes.tcl`.

## The rule

### Where the current density comes from

The only current densities in the kit's documents are the DC limits of the SG13G2 Process
Specification, Rev. 1.2, section 2.15 "Maximum Current Densities": 2 mA/um for Metal2 to
Metal5 and 0.4 mA per Via1 to Via4 cut, for eleven years at 105 C. They are electromigration
limits for steady current, not for a pulse of some hundred nanoseconds. At 1.33 A they would ask
667 um of Metal3, where the kit's own input pad cell gives its diodes 2.52 um. The SG13G2
Layout Rules, Rev. 0.4, section 6.8 "ESD Protection Devices" refer to separate ESD documents
for the protection level, and the kit does not hold them.

So we take the rule from the kit's input pad cell sg13g2_IOPadIn, as its GDS draws it.
`block/esd_rule.py --measure $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/gds/sg13g2_io.gds`
traces the pad net with KLayout (a LayoutToNetlist over Metal1 to TopMetal2 and their cuts,
probed at the TopMetal2 pad pin on the cell's lower edge). For each diode and each metal layer
it takes the least summed width of the pad net on a horizontal line between the pad pin and the
diode's lowest Via1, within the diode's width, and it counts the pad net's Via1 cuts over each
diode. It prints:

| layer | what the pad net of sg13g2_IOPadIn does |
|-------|------------------------------------------|
| TopMetal2 to Metal3 | only the pad pin, 70 um wide and 3 um high |
| Metal2 | two fingers of 1.26 um run from the pin up over both diodes: 2.52 um to sg13g2_DCNDiode and 2.52 um to sg13g2_DCPDiode |
| Via1 | 342 cuts into sg13g2_DCNDiode, 408 into sg13g2_DCPDiode |
| Metal1 | the diode stripes themselves |

The kit's documents do not rate that cell. Its diodes have two stripes each, twice the
junction of our diodevdd_2kv, so we take its pad path as sized for at least 1.33 A. If it is
rated higher, the rule below is on the safe side.

### What it asks

The Metal2 of the kit cell carries 1.33 A / 2.52 um = 0.529 A/um, and each of its Via1 cuts
1.33 A / 342 = 3.90 mA. Metal2 to Metal5 are all 490 nm thick (Process Specification, section
2.16), so the same density holds on each. The other metals scale with their thickness, because
a short pulse heats a wire by its current per cross-section. Cuts of other kinds scale with
their DC limits of section 2.15.

| metal | thickness | strike density | least width |
|-------|-----------|----------------|-------------|
| Metal1 | 420 nm | 0.454 A/um | 2.94 um |
| Metal2 to Metal5 | 490 nm | 0.529 A/um | 2.52 um |
| TopMetal1 | 2000 nm | 2.16 A/um | 0.62 um |
| TopMetal2 | 3000 nm | 3.24 A/um | 0.415 um |

| cut | DC limit | strike current per cut | least cuts |
|-----|----------|------------------------|------------|
| Via1 to Via4 | 0.4 mA | 3.90 mA | 342 |
| TopVia1 | 1.4 mA | 13.65 mA | 98 |
| TopVia2 | 10 mA | 97.5 mA | 14 |

`block/esd_rule.py` holds these numbers and prints them, and `tests/test_pad_rule.py` measures
the kit cell again against them.

### bu_esdin_diff against the rule

Our own wiring in the cell meets it. Each pad bar is 4.00 um of Metal3 and reaches the PCells
through 360 Via2 cuts. The PCells' own metal meets it too: their pad terminals are 3.60 um of
Metal2 with fingers of 3.56 um, and their supply terminals 2.60 um, all above 2.52 um.

The Via1 under the PCells' terminals do not. Each diodevdd_2kv and diodevss_2kv has 72 Via1
cuts of its own under its pad terminal and 144 under its supply terminal. We add 45 more under
each supply terminal in the top cell, where the terminal's Metal2 still lies over its Metal1
([esdin_diff.md](esdin_diff.md)), and there is no room under the pad terminals.
`block/esd_rule.py --cell build/gds/bu_esdin_diff.gds` counts the cuts of the built cell, the
PCell's and ours, that join each terminal's Metal2 to its Metal1:

| terminal | Via1 | strike current per cut |
|----------|------|------------------------|
| PADP, PADN (each diode) | 72 | 18.5 mA |
| VDD, VSS (each supply terminal) | 189 | 7.05 mA |

The rule asks 342 cuts, or 3.90 mA per cut as in the kit's pad cell. The bench `esd_strike` of
`signoff/bulkrow.toml` runs `block/esd_rule.py --figures` on the built cell and prints the fewest
cuts per terminal kind, and the rows `esd_strike_pad_via1` and `esd_strike_supply_via1` hold them
to 342, so signoff counts the miss with the other own limits. Both rows fail and stay open as
`bulkrow:spec:esd_strike_*`. Metal1 and the contacts belong to the diodes themselves and are not
judged.

These attempts fell short:

| attempt | Via1 under the pad terminal | Via1 under the supply terminal | run |
|---------|-----------------------------|--------------------------------|-----|
| the 2 kV PCells as placed | 72 | 144 | `tests/test_pad_rule.py`, bare PCells of `make` |
| our cuts where the terminal's Metal2 lies over its Metal1 | 72, no room | 189 | `block/esd_rule.py --cell` |
| our cuts over the whole anode stripe of diodevdd_2kv | at most 276 | | [esdin_diff.md](esdin_diff.md) |
| diodevdd_4kv and diodevss_4kv as placed | 144 | 216 | the bare PCells of `layout/pcells.py`, counted as the test counts the 2 kV ones |

No PCell at m=1 meets the rule, so it needs another device choice, and the rule is not changed.
`tests/test_pad_rule.py` keeps the counts of both 2 kV kinds as listed misses
(`test_cell_terminal_via1_meets_the_rule` for the cell and `test_pcell_terminal_via1_meets_the_rule`
for the bare PCells).

## Pad routes

Each pad comes in on Metal4 at the top edge, over its bar. The route is as wide as the bar
(4.00 um), runs from the pin down the whole bar, and lands on it through one Via3 array of 8 by
45 cuts (360). A 0.30 um Metal4 branch goes on from the bar's lower end to RXP or RXN on the
bottom edge. It carries no strike current, and it only abuts the route so that it shares no
metal with the array. The nets are special, so the router leaves them alone.

| item | drawn | rule |
|------|-------|------|
| pad route, Metal4 | 4.00 um | 2.52 um |
| Via3 onto the bar | 360 | 342 |

## Supplies onto the grid

In the flow of commit 7274450, pdngen's macro grid joined the VDD bus to its strap through one
stack of 28 Via3, 28 Via4 and 6 TopVia1 cuts, and VSS through 276, 276 and 40, all short of the
rule, so the flow no longer asks pdngen for it. `pads::draw_supplies` covers a macro's VDD bus
(top) and VSS bus (bottom) with Metal4 and Metal5 and full Via3 and Via4 arrays between them, and
with TopMetal1 plates whose TopVia1 arrays join the net's straps. The flow calls it for the ESD
cell and for the clamp, whose buses are drawn the same way. Metal4 keeps 0.6 um from the pad
routes and their branches, and each TopMetal1 plate keeps 1.64 um (TM1.b) from the other net's
straps and plates. A plate that does not reach a strap of its own net is stretched along its bus
onto the nearest one. Every cut array keeps half its spacing from the edges of its region, so that
arrays in abutting regions stay 0.29 um (Vn.b1) or 0.42 um (TV1.b) apart.

The counts of the last run are in `reports/block.md`. Each is well above the rule (483 and 595
Via3 against 342 for the ESD cell, 639 and 568 for the clamp, and at least 144 TopVia1 against
98), and the straps are 2.2 um of TopMetal1 against 0.62 um.

## The clamp in the block

bu_clamp (38.40 x 25.20 um, 80 sites by 6 rows) is a fixed macro at (12.48, 4.20) um, in the six
bottom rows of the core, in the ESD cell's column of sites and centred under it, 7 sites in from
either side. The ESD cell takes the top ten rows, and one full row of standard cells runs between
the two. That row keeps the clamp's VDD plates 1.64 um (TM1.b) from the ESD cell's VSS plates,
since each plate reaches 0.32 um past its bus. The strap pair that runs over the ESD cell crosses
the clamp too, so both macros reach the grid on the same VDD and VSS straps.

The clamp sits below the ESD cell because the pad routes come down from the top edge onto the
ESD cell's pad bars, so they never reach it. The 0.3 um branches to RXP and RXN on the bottom
edge do cross the clamp's buses on Metal4. The Metal4 over each bus is therefore cut into three
pieces, 0.6 um clear of each branch, and the Via3 and Via4 arrays sit on those pieces. The
Metal5 and the TopMetal1 plates run over the whole bus.

A strike from VDD to VSS runs from a VDD strap through TopVia1, the plate, Metal5, Via4, Metal4
and Via3 into the clamp's VDD bus, through the nmoscl_2, and out of its VSS bus the same way
onto a VSS strap. The rule of "What it asks" applies to our wiring on that path as it does to the
ESD cell's supplies. The PCell's own metal inside the clamp is not judged here. `make block`
(`reports/block.md`) gives:

| bus | Via3 | Via4 | TopVia1 | least Metal4 and Metal5 | least TopMetal1 |
|-----|------|------|---------|-------------------------|-----------------|
| VDD (4.51 um of Metal3) | 639 | 639 | 180 | 4.51 um | 5.15 um |
| VSS (4.00 um of Metal3) | 568 | 568 | 144 | 4.00 um | 4.64 um |

The rows beside the clamp are 20 sites wide on either side and hold taps, fillers and the spare
gates that the placer moves there. They cost row use, which fell from 65.6 % to 48.1 %, below the
60 % that `tests/test_block.py` asks, where it is kept as a listed miss. We tried to leave them
out. A run with the rows of the clamp's band removed before `tapcell` stopped at `check_placement`
with a failed padding check on u_clamp (DPL-0011), and so did a run with the clamp below the core
and the TopMetal1 straps extended to the die edge over it.

## The pad check

`block/pad_check.py` runs in `openroad -python` on the filled block before detailed routing,
where a failure stops the flow, and again on the routed one. It judges six connections and prints
each under its own name:

| name | from | to | shapes it takes |
|------|------|----|-----------------|
| PADP, PADN | the block pin of the same name | the ESD cell's pin | every shape of the net |
| u_esd/VDD, u_esd/VSS | the ESD cell's pin | the net's TopMetal1 straps | our wiring (shape BLOCKWIRE) and the straps |
| u_clamp/VDD, u_clamp/VSS | the clamp's pin | the net's TopMetal1 straps | the same |

The shapes that touch form a graph, with every via as one node that knows its cut count. A shape
lies on a strike path if some path from source to sink without a repeated node passes through it.
With an added edge from source to sink, these are the nodes of the biconnected block that holds
that edge, so a branch such as the one to RXP is left out. All the straps together count as one
sink node, so a path ends at the first strap it reaches. Without that, the clamp's plates, which
join two VDD straps, would lie on a path from the ESD cell's pins through one strap to the other,
and each macro's wiring would be judged on the other's path. On those shapes, per metal layer, the
least width is measured as a DRC width check does, from edge to facing edge and from corner to
corner. Per cut layer, the cuts that every path must cross are counted as a minimum cut, so two
arrays side by side add up and two in a row count as the smaller. The source is judged only where
it is our metal (the block pins), never a macro's. A missing net, macro or strap fails, and a
database that cannot be read exits 2.

On the routed block every layer passes, with the figures of `reports/block.md`. The planted
fault `tests/cases/faults/pad_route_narrow.patch` narrows the routes to 2.515 um and stops the
flow with `FAIL PADP: Metal4 least width 2.515 um, needs 2.520 um`. The planted fault
`tests/cases/faults/clamp_route_narrow.patch` draws the first Metal4 piece over the clamp's VSS
bus 2.515 um high, and its arrays with it, and stops the flow with
`FAIL u_clamp/VSS: Metal4 least width 2.515 um, needs 2.520 um` (the arrays' Metal3 fails too, at
2.210 um).

## Timing

`block/sta.tcl` extracts the routed block once with OpenRCX on the kit's rules and then runs
`block/sta_corner.tcl` in an OpenROAD session of its own at each Liberty corner it is given.
`make block` gives it the CI corners' Liberty in `lib/` and the sweep corners' in
`build/sweep/lib/` (fast_1p32V_m40C and slow_1p08V_150C), so the block is timed at all four. Two
things in it need a word.

- The kit's RCX rules give resistance per length at one width per layer, which would give the
  4 um pad route the resistance of a 0.2 um wire (15.8 ohm instead of 0.9 ohm). `-lef_res` takes
  the tech LEF's sheet resistance, which follows the width. OpenRCX also extracts regular wiring
  only, so the pad nets' special wiring is copied into regular wiring, box by box, for the
  extraction. The stored database keeps it special.
- With both corners in one session, OpenSTA took every pin capacitance from the first library it
  read, so the typical corner ran with the slow corner's 80.5 fF on the pads. One session per
  corner avoids that, and a test checks each corner's capacitance.

The ESD cell's capacitance enters as the pins of its Liberty entry. `char/characterise.py`
simulates the extracted netlist at each corner as `benches/esd.sp` does (both pads at 0.6 V, the
imaginary part of each pad's current at 1 GHz) and writes PADP and PADN with that capacitance
and no arc: 77.1 fF at typ_1p20V_27C and 80.5 fF at slow_1p08V_125C, the same as
`reports/esd.md`.

`block/rx_input.sdc` drives each pad with 50 ohm, one side of the 100 ohm differential source of
`benches/esd_rx.sp`. The receiver's input capacitance is not known until bu_cmlbuf is drawn, so
RXP and RXN carry no load, and a pad path's delay is what the ESD cell and the wiring add. Its
setup check allows 5 ps, the limit of esd_delay_add. That row bounds the ESD cell's share alone,
so the budget is the stricter for holding the wiring's share as well. The hold check asks 0 ps,
so its slack is the path's own delay and it cannot fail. `reports/block.md` lists every timing
check of the block with whether it can fail.

The last run (`make block`, `reports/block.md`) gives the pad path 4.27 ps at typ_1p20V_27C,
4.44 ps at slow_1p08V_125C, 4.11 ps at fast_1p32V_m40C and 4.45 ps at slow_1p08V_150C, so the
least setup slack is 0.55 ps. The bench esd_rx gives the ESD
cell alone 3.79 ps at 27 C and 4.06 ps at 125 C on its fixture (`reports/esd.md`). The 50 ohm
drive times the ESD pin and the 6.8 fF of wiring gives 4.19 and 4.36 ps by hand. Before the
clamp came in, the wiring was 4.5 fF and the pad path 4.13 ps at typ_1p20V_27C. The branches to
RXP and RXN now run 25.2 um further, across the clamp's band and under its Metal5, which adds the
2.3 fF.

`block/hand_sum.py` checks the lanes by hand. It takes each cell's Liberty delay at its load (the
SPEF wire plus the pins on the net, and four bu_inv1 inputs on a lane port), with each slew from
the tables. The cell of each load pin comes from the SPEF (`*D`) and the cell of each stage from
OpenSTA's report, and the two must agree on the driver. On the slowest lane path every cell is
compared with OpenSTA's delay of that cell, and a cell may differ by 6 %. The slowest path is the
one with the greatest delay from its own launch edge, because a path launched by the falling
clock edge starts at 100 ps and would otherwise win with a shorter delay. The hand sum takes the
whole load where OpenSTA takes an effective capacitance, which made up to 3.6 % on the lane paths
at both corners, while swapping the edges moved some cell of each of those paths by 8.8 % or
more. The whole path can't show a swapped edge, since the rise and fall differences of its
inverters and buffers cancel, so the comparison goes cell by cell.

The hand sum of every lane path gives each lane's rise and fall delay, named by the edge at the
lane output. From these we take the skew between lanes for each edge and the distortion of each
lane (rise less fall delay). OpenSTA's lane delay runs from the first to the last arrival of the
path, so it holds the wires as well. A run of `make block` and `tests/test_block.py` on the
routed block of commit ec67147 gave these, in ps:

| corner | source | rise skew | fall skew | least distortion | greatest distortion |
|--------|--------|-----------|-----------|------------------|---------------------|
| typ_1p20V_27C | hand | 1.35 | 1.07 | 2.09 | 2.38 |
| typ_1p20V_27C | OpenSTA | 2.20 | 1.90 | 2.40 | 2.80 |
| slow_1p08V_125C | hand | 2.09 | 1.78 | 0.82 | 1.13 |
| slow_1p08V_125C | OpenSTA | 2.60 | 2.40 | 1.20 | 1.50 |

The hand distortion must lie within 0.6 ps of OpenSTA's. It came 0.31 to 0.42 ps short, mostly
because OpenSTA's wires are 0.8 to 0.9 ps slower on a rising lane than on a falling one. A swapped
edge turned OpenSTA's distortion negative, 2.2 ps away or more. Doubling the hand delays moved the
greatest distortion 0.75 ps away at slow_1p08V_125C, and halving them 0.94 ps.

The clamp changed the placement of the tree. On the block of `make block` with the clamp in it,
the hand distortion comes 0.35 to 0.68 ps short, so it misses the 0.6 ps at typ_1p20V_27C. OpenSTA's
distortion is 0.4 to 1.1 ps at the slow and fast corners, where a swapped edge moves the hand
figure by as little as 0.22 ps (slow_1p08V_150C) and a factor of two by 0.19 to 0.42 ps.
`tests/test_block.py` keeps each of these as a listed miss with its figure. The skew is not
compared, because the wires make up a third to two thirds of OpenSTA's and a swapped edge
changes it by 0.3 ps at most. Note that OpenSTA's report gives arrivals to four digits, which is
0.1 ps on a lane.

## Clock lanes

CLK_RX enters on the right edge, beside the lanes, and fans out to the eight lanes through four
stages: two bu_inv1, two bu_buf2 that each drive four lanes, and a bu_buf2 per lane. The SDC runs
CLK_RX at 5 GHz, so data at 10 Gb/s is sampled on both edges and one unit interval is 100 ps.
Three figures bound the lanes:

| figure | limit | reason | set in |
|--------|-------|--------|--------|
| latency, CLK_RX to any CLK[i], either edge | at most 400 ps | two clock periods | `block/rx_input.sdc` (`set_max_delay`), row lane_latency |
| skew, greatest less least lane delay of one output edge | at most 5 ps | 5 % of the unit interval, taken from every lane's sampling window | rows lane_skew_rise, lane_skew_fall |
| distortion, rise less fall delay of one lane | -5 to 5 ps | 5 % of the unit interval, taken from the high or the low half | rows lane_dcd_min, lane_dcd_max |

Nothing bounds a lane from below, so the lanes have no hold check. The SDC's 400 ps and the row's
are one number, which a test holds equal.

The figures are measured twice. `block/lanes.py` takes them from OpenSTA at every corner, from
one report of max paths per output edge, and `make block` stops if one is past its limit. The
lanes bench (`benches/lanes.sp`), which signoff runs at each of its corners, simulates the routed
tree on the cells' extracted netlists. `block/lanes_tree.py` writes that tree as the subcircuit
`rx_lanes` from the routed database and the SPEF, each net as its resistors and capacitors, with
coupling to nets outside the tree taken to VSS. The bench drives two copies of it through a
bu_buf2, as the SDC does, and loads each lane with four bu_inv1 inputs. One copy sees a lone
rising edge and, 620 ps later, a lone falling edge, which gives the delays that OpenSTA takes
from the Liberty. The other runs the 5 GHz clock, and row lane_swing asks that every lane swing
over at least 90 % of VDD on it.

`make` and `signoff run signoff/bulkrow.toml --only spec` with the clamp in the block gave these,
in ps: OpenSTA's from `make block` (`reports/block.md`) and the bench's.

| corner | source | latency | rise skew | fall skew | least distortion | greatest distortion |
|--------|--------|---------|-----------|-----------|------------------|---------------------|
| typ_1p20V_27C | OpenSTA | 225.7 | 1.9 | 1.8 | 1.8 | 2.0 |
| typ_1p20V_27C | bench | 213.4 | 2.00 | 1.84 | 1.10 | 1.28 |
| slow_1p08V_125C | OpenSTA | 359.6 | 2.3 | 2.2 | 0.7 | 0.9 |
| slow_1p08V_125C | bench | 339.0 | 2.30 | 2.17 | 1.30 | 1.44 |
| fast_1p32V_m40C | OpenSTA | 149.6 | 1.7 | 1.7 | 1.0 | 1.1 |
| slow_1p08V_150C | OpenSTA | 357.1 | 2.3 | 2.2 | 0.4 | 0.5 |

The clamp moved the placement of the tree. Before it, on the commit that rebalanced the tree
(doc/characterisation.md), the bench gave a rise skew of 1.79 ps and a greatest distortion of
1.92 ps at typ_1p20V_27C, and 2.28 and 2.24 ps at slow_1p08V_125C.

Every figure is within its limit. These figures are nominal. With the kit's mismatch the lanes' skew
and distortion fail their 5 ps rows at typ_1p20V_27C and slow_1p08V_125C. The bench is the sign-off
figure and OpenSTA the second simulation. `tests/test_lanes.py` holds them together: the skew within
1 ps and the distortion within 2.5 ps, and the latency within 1 %, which it no longer meets. Since
the Liberty's input edge became a real gate's (doc/characterisation.md), OpenSTA's latency lies
5.8 % (typ) and 6.1 % (slow) above the bench's, because a Liberty pin capacitance loads its driver
with charge that a gate input draws only after its input is halfway. The test keeps the 1 % as a
listed miss and asks that OpenSTA's latency lie between the bench's and 10 % above it, so OpenSTA
may be pessimistic but never optimistic. The distortion agrees worst, because it is the difference
of two delays of some 300 ps. signoff's arcs check holds each Liberty delay within 0.6 % of ngspice,
which lets four stages move the distortion by 2 ps. The comparison catches twice or half the latency
at both corners. With the distortion of the last run, which is smaller than before, some faults lie
within the tolerances: half the fall skew at typical, twice the least distortion at typical and both
at slow, half the distortion at both corners, and a swapped distortion at slow.

On the running 5 GHz clock the lanes swing 97.6 % of VDD at typ_1p20V_27C but 0.02 % at
slow_1p08V_125C, where the lane outputs hardly move. More drive does not help. At ss 1.08 V an lv
inverter takes 100 to 110 ps at a fan-out of four against the 100 ps half period, and in the third
review's probe every sized CMOS tree of 4 to 10 stages, with inverters of up to 12 fingers, lost the
clock at both slow corners (design review R28). OpenSTA times each edge alone and cannot see it.
They lose the clock at typical process at 1.08 V and 125 C as well. At typ_1p20V_27C, where they
carry it, their distortion on the running clock fails lane_dcd_min, because each stage's delay
follows the duty of its input. The distortion rows are measured on lone edges, which cannot show
this. The fix is to keep the clock in CML from the pads to the lanes, which comes after bu_cmlbuf,
and the row stays open as `bulkrow:spec:lane_swing`.

## Still open

- The decaps, bu_ant and bu_cmlbuf are not drawn, so the block holds none of them, and the pad
  path sees no receiver load. The rows beside the clamp could take decaps once they exist.
- The Via1 under the ESD cell's terminals fall short of the rule even with ours, as above.
- The lanes do not carry the 5 GHz clock at the slow corners and distort it past lane_dcd_min at
  typ_1p20V_27C (Clock lanes, above).
