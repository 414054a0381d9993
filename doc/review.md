# Design review: where each finding stands

One row per finding of the plan's design review (R0 … R10), naming the test
or run that shows its fix, or the `signoff/pending` row that keeps it open
until its part is built. Then the cases of the second review of the plan.

| id | finding (short) | shown by | state |
|----|-----------------|----------|-------|
| R0 | KLayout's stock SPICE reader refuses the three-node ESD form and takes `$[RR1]` silently | — | open: `brief:reader:dollar_and_bracket` |
| R1 | ESD added capacitance limit 90 fF per leg | — | open: `bulkrow:spec:*`, `brief:cell:bu_esdin_diff` |
| R2 | sweep misses need a legal place (`bulkrow-sweep:spec:ROW/ITEM`) | — | open: `brief:sweep:make_target`, `brief:sweep:ninety_percent` |
| R3 | CML tail mirrors VBIAS from a 100 uA reference | — | open: `brief:cell:bu_cmlbuf`, `brief:cmlbuf:table` |
| R4 | decap hand densities from a reference with the cell's own finger width | — | open: `brief:cell:bu_decap4`, `brief:cell:bu_bdecap`, `bulkrow:spec:*` |
| R5 | CI budget and decks bounded by counts | `.ci/run` prints the seconds at each stage; timed on two cores for the row-template issue (closing note) | decks: open with their benches (`bulkrow:spec:*`) |
| R6 | the ESD kinds fault must exchange PADP's diodevdd_2kv with PADN's diodevss_2kv; a swap inside one leg is the same circuit in the three-pin form | — | open: `brief:fault:esd_kinds_exchanged` |
| R7 | kpex writes ESD devices in the deck's terminal order | — | open: `brief:cell:bu_esdin_diff` |
| R8 | VBIAS collided with Via1 pads on pin track 3 | `tests/test_template.py`: every track of the pin band with every Via1 kind of the kit's tech LEF (17 kinds), and the tracks next to the band failing for some kind | fixed; the check also narrowed the pin band to tracks 4 … 7 (doc/template.md) |
| R9 | VBIAS must be a rail pin of every row cell | every `lef/bu_*.lef` has PIN VBIAS, USE POWER, SHAPE ABUTMENT on its Metal2 rail; `tests/test_cells.py` checks the rail edge to edge in each GDS; signoff lvs matches VBIAS as a port of all eight row cells | row cells: fixed; straps in the block: open, `bulkrow:routed`, `brief:block:every_cell` |
| R10 | bu_bdecap and bu_ant dropped the rails from their ports | the eight row cells drawn so far each have VBIAS VDD VSS ports (signoff lvs port_order) | bu_bdecap, bu_ant: open, `brief:cell:bu_bdecap`, `brief:cell:bu_ant` |

## Second review of the plan

Found by reading the plan; each held for the plan as written.

| case | what can go wrong | rule for the part | state |
|------|-------------------|-------------------|-------|
| 1 | PADP and PADN reach bu_esdin_diff through the ordinary route step at about 0.2 um; a 2 kV HBM strike (1.33 A) opens such a wire before the diodes clamp | the discharge path PADP/PADN → diodes → VDD/VSS, cell pins and vias included, is sized for 1.33 A; the block draws the pad nets as wide fixed routes before signal routing, and a check of the routed block measures their least width | not built yet: `brief:cell:bu_esdin_diff`, `brief:block:every_cell` |
| 2 | `make release` reads `signoff/pending` but does not run the sweep, so an ff or 150 C miss made after the last sweep passes | `make release` runs the whole sweep on the release commit first and refuses on any miss, error or Liberty difference, whatever `signoff/pending` says | rule in the Makefile (`release` depends on `sweep`); the sweep is not built yet: `brief:sweep:make_target` |
| 3 | bu_cmlbuf's input common mode is not stated: 1.05 V when driven by a CML stage, 0.6 V from the pads, where an NMOS pair leaves its tail about 0.1 V | the datasheet states the input common-mode range (0.6 … 1.05 V) and the least input swing; every cml_* bench runs at both ends of that range with the least swing | not built yet: `brief:cell:bu_cmlbuf`, `brief:cmlbuf:table` |
