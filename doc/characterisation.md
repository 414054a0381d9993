# Characterisation

Our Liberty comes from `char/characterise.py`. It simulates each logic row cell in ngspice on the
very netlist that `signoff extract` writes for it, with the kit's PSP models, and builds NLDM
tables on the kit's own 7 x 7 grids: the input slews of every sg13g2 cell, and the loads of
sg13g2_inv_1 (bu_inv1) and sg13g2_buf_2 (bu_buf2). Delays run from 50 % of the input to 50 % of
the output, and slews from 20 to 80 %, as in the kit's Liberty. One deck holds every load of one
input slew, and each copy sees a rising and then a falling input, each followed by time to settle
within 1 % of VDD. The pin capacitance is the charge that the input source delivers over a whole
edge, until the next one, divided by the supply. `lib/` holds typ_1p20V_27C and slow_1p08V_125C;
`make sweep-liberty` adds fast_1p32V_m40C and slow_1p08V_150C.

## The input edge

A cell in a chip is driven by another gate, not by an ideal ramp, and the kit characterised its
own cells that way (its release notes: a buf_1 active driver on every input pin). So every input
edge of our tables has the shape of a real gate's output. `char/driver_edge.py` makes it from the
kit's sg13g2_buf_1, as `signoff extract signoff/bulkrow.toml sg13g2_buf_1` extracts it. The
driver is used in this bench only and is no part of the library.

1. The buf_1 input is an ideal ramp of the index slew. The load on its output is searched, by
   regula falsi between 0 and 1 pF, until the output's 20/80 slew equals the index within 0.1 %
   (at most 12 rounds). Rising and falling outputs get their own load.
2. Each output edge is sampled at 1 to 99 % of the swing, its time counted in units of its own
   20/80 slew from the 50 % crossing.
3. The declared edge is the mean of the rising and the falling shape, its ends extrapolated to 0
   and 100 %. It is taken once, at the kit's typical corner (tt, 1.2 V, 25 C) and its middle
   index, 0.3294 ns.

`make` writes the result to `build/char/waveform.toml` and `make waveform` copies it to
`signoff/waveform.toml`, which `signoff/bulkrow.toml` includes as `[models] waveform`; a test
holds the two equal. signoff's arcs check stretches that one shape so that its 20 to 80 % part
takes the index slew, and mirrors it for a falling input. `char/input_edge.py` does the same in
the characteriser, so both simulate the same edge.

We take the edge once, as a normalised shape, for three reasons. signoff accepts one waveform, so
an edge made anew at each index could not be simulated again by the arcs check. The shape hardly
changes with the index. And at ss 1.08 V 125 C an unloaded buf_1 slews 18.67 ps, slower than the
kit's first index of 18.6 ps, so that edge could not be made at all. The table comes from
`build/venv/bin/python char/driver_edge.py --netlist build/extracted/sg13g2_buf_1.spice --survey
typ_1p20V_25C:tt:1.2:25 slow_1p08V_125C:ss:1.08:125`; times are in units of the edge's own 20/80
slew from its 50 % crossing.

| corner | index slew (ns) | edge | load (fF) | 1 % | 10 % | 90 % | 99 % |
|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | 0.0186 | rise | 1.91 | -0.788 | -0.613 | 0.871 | 1.848 |
| typ_1p20V_25C | 0.0186 | fall | 2.37 | -0.876 | -0.673 | 0.762 | 1.486 |
| typ_1p20V_25C | 0.3294 | rise | 79.84 | -0.705 | -0.563 | 0.910 | 1.924 |
| typ_1p20V_25C | 0.3294 | fall | 107.56 | -0.762 | -0.602 | 0.826 | 1.605 |
| typ_1p20V_25C | 2.5074 | rise | 624.62 | -0.688 | -0.561 | 0.912 | 1.931 |
| typ_1p20V_25C | 2.5074 | fall | 840.91 | -0.736 | -0.599 | 0.829 | 1.614 |
| slow_1p08V_125C | 0.0966 | rise | 13.02 | -0.725 | -0.576 | 0.889 | 1.837 |
| slow_1p08V_125C | 0.0966 | fall | 16.29 | -0.797 | -0.621 | 0.804 | 1.512 |
| slow_1p08V_125C | 2.5074 | rise | 403.05 | -0.699 | -0.569 | 0.895 | 1.862 |
| slow_1p08V_125C | 2.5074 | fall | 505.57 | -0.745 | -0.604 | 0.814 | 1.551 |

From 0.0966 ns up, every point of one edge lies within 0.05 slew of its value at 0.3294 ns, at
both corners. The rising output has the longer upper tail, the falling one the longer lower tail,
and the declared mean lies between them. Against a straight ramp, whose 20 to 80 % part it shares,
the edge moves faster before 50 % and slower after it, so a cell sees its input near the rail
later, and its delays grow.

## Against the kit's own cells

`reports/kit_liberty.py` characterises the kit's sg13g2_inv_1 and sg13g2_buf_2 with the same code,
on their `signoff extract` netlists, at the kit's corners (typ_1p20V_25C, slow_1p08V_125C) and
grids, once with a straight ramp and once with the declared edge. It compares every entry with
the kit's Liberty and writes `reports/kit_liberty.md`. Before it was first run we stated how close
the two must come:

| figure | bound | reason |
|---|---|---|
| median of each delay and transition table, ours over the kit's | within 3 % | the ramp came out 2 to 5 % low (design review R27), and a bound that the ramp could meet would not tell the two edges apart |
| least and greatest ratio of each table | reported | single entries carry the extraction's difference, below |
| pin capacitance, our mean over the kit's rise or fall figure | within 15 % | Magic puts 0.36 fF of wiring on sg13g2_inv_1's A and 0.43 fF on sg13g2_buf_2's, 13 and 17 % of the kit's figures; the kit's extraction tool and its files are not in the kit, and that wiring is where the two extractions can differ most |
| internal energy | reported, as rise plus fall | the kit splits each cycle's energy between its rise and fall tables, which are nearly equal, while ours books it to the edge that draws it from VDD, so only the sum compares; signoff's arcs check judges that sum |

The medians from the last run of `make reports`:

| corner | cell | table | ramp | driven edge |
|---|---|---|---|---|
| typ_1p20V_25C | sg13g2_inv_1 | cell_rise | 0.966 | 1.007 |
| typ_1p20V_25C | sg13g2_inv_1 | cell_fall | 0.953 | 0.992 |
| typ_1p20V_25C | sg13g2_inv_1 | rise_transition | 0.968 | 1.009 |
| typ_1p20V_25C | sg13g2_inv_1 | fall_transition | 0.956 | 0.992 |
| typ_1p20V_25C | sg13g2_buf_2 | cell_rise | 0.983 | 0.988 |
| typ_1p20V_25C | sg13g2_buf_2 | cell_fall | 0.974 | 0.978 |
| typ_1p20V_25C | sg13g2_buf_2 | rise_transition | 0.988 | 0.989 |
| typ_1p20V_25C | sg13g2_buf_2 | fall_transition | 0.988 | 0.989 |
| slow_1p08V_125C | sg13g2_inv_1 | cell_rise | 0.969 | 1.015 |
| slow_1p08V_125C | sg13g2_inv_1 | cell_fall | 0.951 | 0.995 |
| slow_1p08V_125C | sg13g2_inv_1 | rise_transition | 0.989 | 1.015 |
| slow_1p08V_125C | sg13g2_inv_1 | fall_transition | 0.967 | 0.997 |
| slow_1p08V_125C | sg13g2_buf_2 | cell_rise | 0.982 | 0.991 |
| slow_1p08V_125C | sg13g2_buf_2 | cell_fall | 0.978 | 0.989 |
| slow_1p08V_125C | sg13g2_buf_2 | rise_transition | 0.992 | 0.994 |
| slow_1p08V_125C | sg13g2_buf_2 | fall_transition | 0.993 | 0.995 |

Every median of the driven edge lies within its bound. The ramp's tables spread from 0.805 to
1.124 of the kit's, the driven edge's from 0.968 to 1.109. The entries that stay furthest from the
kit's sit in the 1 fF column, where the load is mostly the cell's own output capacitance, which
Magic extracts and the kit's tool extracted otherwise.

The pin capacitance of sg13g2_inv_1 meets its bound (1.06 to 1.13 of the kit's), but that of
sg13g2_buf_2 lies 1.14 to 1.22 above it, past the 15 %. The report's other columns show two
reasons:

- The kit's figures follow the charge over the input edge alone. That charge reproduces the kit's
  sg13g2_inv_1 within 2.5 % at both corners, and its range across the table (2.15 to 3.10 fF)
  resembles the kit's (2.38 to 3.27 fF), where our whole-edge charge hardly moves. The whole edge
  also holds the gate-to-output charge that flows once the output moves after the input has
  settled.
- Magic puts 0.261 fF between A and the inverted inner node of sg13g2_buf_2, and that node swings
  against A, so it draws 0.52 fF per edge. Without it the whole-edge charge is 0.94 to 1.00 of the
  kit's.

Our Liberty keeps the whole-edge charge, which is what signoff's arcs check measures, and the
sg13g2_buf_2 miss stands in `signoff/pending` under `brief:kit:comparison`.

## What the driven edge did to the block

With the driven edge, each stage of the routed block's old clock tree (a bu_buf2, a bu_inv1, two
bu_inv1 that each drove four lanes, a bu_buf2 per lane) got 4 to 9 % slower in OpenSTA. The lane
latency went from 239.6 to 253.4 ps at typ_1p20V_27C and from 380.6 to 405.5 ps at
slow_1p08V_125C, past the 400 ps that `block/lanes.py` holds. The lanes bench, which simulates the
same routed tree on the extracted cells, gave 380.2 ps, so OpenSTA now times a chain of our cells
some 7 % slow. The tables are right for the edge they state. The rest lies in the pin capacitance,
which Liberty gives as one number while a gate input draws much of its charge only after its input
is halfway, so a driver reaches 50 % sooner than its table says. A probe, not committed, drove four
bu_buf2 inputs from a bu_inv1 at ss 1.08 V 125 C: 79.5 ps, against 96.8 ps into a capacitor of
their Liberty capacitance. The ramp's optimism had hidden that pessimism.

The tree was rebalanced so that sign-off timing, which is OpenSTA's, closes with margin. The two
middle inverters, which each drove four lane buffers, are now bu_buf2, and the first stage is a
bu_inv1, so two inverters still lead the buffers. CLK_RX enters on the right edge of the block,
beside the lanes it feeds, so the clock no longer crosses the macro inside the tree.
`doc/block.md` gives the tree's figures.
