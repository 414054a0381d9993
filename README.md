# bulkrow

Physical and protection cells on IHP SG13G2 for one block: the differential
clock receiver of an optical-link chip. The row template, the eight row
cells (bu_tap, bu_tiehi, bu_tielo, bu_fill1, bu_fill2, bu_fill4, bu_inv1,
bu_buf2), the differential input protection bu_esdin_diff
([doc/esdin_diff.md](doc/esdin_diff.md)) and the rail clamp bu_clamp
([doc/clamp.md](doc/clamp.md)) are drawn. Everything of the brief
not built yet is a row of `signoff/pending`.

## Commands

| command | does |
|---------|------|
| `make` | venvs, the kit's ESD devices (`layout/pcells.py`), every cell's GDS (Magic) and LEF, every schematic through `netlist/reader.py`, kpex extraction of bu_esdin_diff and bu_clamp, the characteriser's input edge (`build/char/waveform.toml`), Liberty at the CI and sweep corners, the routed block with its timing (`make block`), the area table against the kit; everything that `signoff run` judges |
| `make test` | pytest, then `signoff run signoff/bulkrow.toml`, then prints `signoff/pending`; fails on SIGNOFF FAIL or ERROR |
| `make block` | the routed block rx_input in `build/block/`: `block/flow.tcl` (floorplan, taps, PDN, VBIAS grid, the pad routes and the supply wiring of the ESD cell and the clamp of `block/pad_routes.tcl`, place, route, the VBIAS and pad checks gating detailed routing), `block/merge_gds.py` for the GDS, `block/sta.tcl` for one extraction and then `block/sta_corner.tcl` at all four corners (`lib/` and `build/sweep/lib/`), `block/lanes_tree.py` for the lanes bench's subcircuit, and `block/lanes.py`, which stops the build when a lane figure is past its limit |
| `build/venv/bin/python block/lanes.py CORNER...` | lane latency, skew per edge and distortion from OpenSTA's lane reports in `build/block/`, against the rows of `signoff/bulkrow.toml`; exit 1 past a limit, 2 on unreadable input |
| `openroad -python -exit block/lanes_tree.py ODB SPEF OUT` | the clock lanes of the routed block as the subcircuit `rx_lanes`, each net as the SPEF's resistors and capacitors; exit 2 on unreadable input |
| `openroad -python -exit block/pad_check.py ODB` | least width and cut count on every strike path of PADP and PADN and of the VDD and VSS pins of bu_esdin_diff and bu_clamp against the rule of [doc/block.md](doc/block.md); exit 1 on a failure or a missing net or macro, 2 if it cannot read the database |
| `build/venv/bin/python block/esd_rule.py [--measure GDS] [--cell GDS]` | the strike rule per layer, optionally measured again on the kit's IO cell (`--measure`), or the Via1 under each ESD PCell terminal of a cell of ours counted against it (`--cell`, exit 1 when one falls short) |
| `build/venv/bin/python block/esd_rule.py --cell GDS --figures [--netlist SPICE]` | the fewest of those Via1 per terminal kind, as signoff's bench esd_strike prints them; the netlist must hold the ESD diodes that the GDS places; exit 2 when it cannot count |
| `build/venv/bin/python block/esd_rule.py --clamp GDS --name bu_clamp` | the least width of our Metal3 bus over each terminal of the kit's clamp PCell, and the PCell's Via2 and Via1 under it, against the rule; exit 1 when one falls short, 2 when it cannot judge |
| `build/venv/bin/python measure/deck_lvs.py GDS SCHEMATIC` | the kit's KLayout LVS deck on one cell against its schematic, with the device kinds of both sides; stands in for signoff's lvs of bu_clamp; exit 1 on a mismatch, 2 when it cannot run |
| `build/venv/bin/python measure/clamp_geometry.py GDS --cell CELL [--netlist SPICE]` | gate fingers and gate length of every nmoscl_2 or nmoscl_4 in a cell, the worst device's, as signoff's bench clamp_geometry prints them |
| `build/venv/bin/python measure/kit_nmoscl4_line.py IN OUT` | the nmoscl_4 PCell with its VDD and VSS labels copied onto Metal3, for the kit finding of [doc/kit_findings.md](doc/kit_findings.md) |
| `build/venv/bin/python block/hand_sum.py JSON --liberty LIB --spef SPEF --port-load PF` | hand sum of the Liberty delays along the slowest lane, against OpenSTA |
| `make block-lvs` | `block/lvs_kit.py`: the kit's KLayout LVS deck on the routed block against a flat netlist from its database (OpenROAD's `write_cdl` and the placement, written by `block/lvs_odb.py` under `openroad -python`) and `cells/`; it stands in for signoff's routed LVS, which can't extract the ESD diodes or the clamp's nmoscl_2 |
| `openroad -python -exit block/die_area.py ODB` | the die of a block database in um, for `block/report.py`; exit 2 on unreadable input or a block without a die |
| `openroad -python -exit block/vbias_check.py ODB` | the VBIAS check on one database: opens to the block pin and shorts to other nets' fixed metal; exit 1 on any, 2 if it cannot read the database |
| `make waveform` | copies the input edge that `make` builds from the kit's sg13g2_buf_1 to `signoff/waveform.toml`, which signoff's arcs check and the characteriser read (a test compares the two) |
| `make liberty` | copies the Liberty that `make` characterises at the CI corners (`build/lib/`) to `lib/`, where it is committed (rebuilt compares the two), and rewrites the timed Verilog models from it (`verilog/write_models.py`) |
| `make sweep-liberty` | Liberty at the sweep corners fast_1p32V_m40C and slow_1p08V_150C, in `build/sweep/lib/` (not committed) |
| `make views` | copies the generated LEF from `build/lef` to `lef/`, where it is committed (signoff's rebuilt check compares the two) |
| `make reports` | rewrites `reports/esd.md` (our ESD figures at both CI corners, hand values, the kit IO cell's diodes), `reports/clamp.md` (bu_clamp beside the kit's rail clamp), `reports/vs_kit.md` (our row cells beside the kit's, one harness), `reports/kit_liberty.md` (the kit's cells through our characteriser against the kit's Liberty) and `reports/block.md` with `block.png`; tests compare each with a fresh run |
| `make release` | the sweep on this commit, then `signoff run --release` |
| `signoff extract signoff/bulkrow.toml CELL` | Magic's extracted netlist of a row cell or a kit cell, in `build/extracted/` |
| `build/venv/bin/python verilog/write_models.py [--check]` | the Verilog models of bu_inv1 and bu_buf2, their specify delays read from `lib/bulkrow_typ_1p20V_27C.lib` at 0.3294 ns input slew and 65 fF load; `--check` compares the committed models with it instead (exit 1 on a figure off by more than its rounding, 2 on unreadable input) |
| `build/venv/bin/python netlist/reader.py FILE...` | reads schematics strictly; a refused line is printed as `FILE:LINE: reason` |
| `build/venv/bin/python measure/junction_area.py GDS --cell CELL` | junction area of each ESD diode, per pad leg |
| `build/venv/bin/python char/characterise.py --out-dir DIR CORNER...` | NLDM Liberty of the row cells on signoff's extracted netlists, every input driven by the `[models] waveform` of the configuration |
| `build/venv/bin/python char/driver_edge.py --netlist NETLIST --out FILE` | the input edge: the kit's sg13g2_buf_1 (its `signoff extract` netlist) loaded to the index slew, normalised, as a waveform file; `--survey NAME:PROCESS:VDD:TEMP...` tabulates its edges at every index slew instead |
| `build/venv/bin/python reports/kit_liberty.py [--keep DIR]` | the kit's sg13g2_inv_1 and sg13g2_buf_2 characterised with a ramp and with the driven edge, against the kit's Liberty, into `reports/kit_liberty.md` ([doc/characterisation.md](doc/characterisation.md)) |
| `build/venv/bin/python reports/clamp.py [--keep DIR]` | bu_clamp's area and off leakage beside the kit's rail clamp of sg13g2_IOPadVdd (sg13g2_Clamp_N43N43D4R alone and with its RC trigger) at both CI corners, into `reports/clamp.md` |
| `build/venv/bin/python reports/vs_kit.py [--keep DIR]` | our row cells and the kit's in one ngspice harness, into `reports/vs_kit.md` |
| `build/venv/bin/python netlist/from_deck.py IN OUT` | ESD devices of an extracted netlist in their models' terminal order |
| `build/venv/bin/python char/esd_hand.py --temp T --vdd V` | hand values of one ESD pad: junction C and leakage from the kit's model cards, pad metal of the bare PCells from Magic |
| `signoff sim signoff/bulkrow.toml esd esd_rx --corner CORNER` | the ESD benches on the extracted netlist, without a sign-off |
| `signoff sim signoff/bulkrow.toml clamp clamp_geometry` | the clamp's leakage and geometry benches, without a sign-off |
| `signoff sim signoff/bulkrow.toml lanes` | the lanes bench on the routed tree and the extracted cells, without a sign-off |
| `KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/pcells.py -rd out=DIR -rd models="M ..."` | one flat GDS per kit ESD device (`make` runs it) |

Each Python script under `layout/`, `lef/`, `netlist/`, `measure/`, `char/`, `block/`, `reports/` and `verilog/` takes `--help`, except `layout/pcells.py`, which runs inside KLayout. The Makefile exports `PDK=ihp-sg13g2`, because
the kit's ngspice `.spiceinit` reads `$PDK_ROOT/$PDK` and a shell may name
another kit there.

## What the project needs on the machine

- The IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, Magic 8.3, KLayout,
  netgen, ngspice, OpenROAD, OpenSTA (`sta`) and Icarus Verilog on PATH,
  `$PYTHON_EXE` (a Python with the klayout module, for the kit's LVS deck).
- pyenv's Python 3.12.1, for the kpex venv (`requirements-pex.txt`).
- The machine's `signoff` command. It is the project's sign-off: only a
  last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every check
  that failed is on the pending list `signoff/pending`; `make test` accepts
  it, and prints that list. SIGNOFF FAIL or ERROR fails `make test`.

CI runs `.ci/run`, which installs what it uses, calls `make`, runs `signoff run`
on what `make` alone built, then calls `make test` and requires the same verdict.

## Layout

| folder | holds |
|--------|-------|
| `template.py` | every number of the row template ([doc/template.md](doc/template.md)) |
| `layout/` | `rowcells.py` (row cell shapes), `esdcells.py` (bu_esdin_diff: kit devices and our wiring), `clampcell.py` (bu_clamp: the kit's nmoscl_2, our buses and substrate tie), `pcells.py` (the kit's ESD PCells, in KLayout), `magic_tcl.py` (Magic Tcl), `run_magic.sh` (one run folder per cell), `finish.py` (KLayout: pSD band, tap markers, block checks), `area_table.py` |
| `lef/` | `write_lef.py` and the LEF it writes (committed), antenna gate and diffusion areas included |
| `cells/` | hand-written schematics, one `.subckt` per file |
| `netlist/` | `reader.py`, the strict SPICE reader (kit ESD form and `;` comments after white space accepted, `$` parameters, `$` comments and bracketed models refused); `from_deck.py`, extracted ESD devices in model order |
| `benches/` | ngspice benches that signoff runs: `esd.sp` (leakage, added capacitance, mismatch), `esd_rx.sp` (delay added to a first-stage fixture), `lanes.sp` (the block's clock lanes: latency, skew, distortion and swing on the 5 GHz clock), `clamp.sp` (bu_clamp's off-state leakage) |
| `char/` | `characterise.py` with `waveform.py`, `input_edge.py` and `liberty_text.py` (the Liberty characteriser), `driver_edge.py` (its input edge), `liberty_read.py` (Liberty through liberty-parser and its bilinear table lookup, for the hand sum, the kit comparison and the Verilog models), `esd_hand.py` (hand values for the ESD benches) |
| `lib/` | committed Liberty at typ_1p20V_27C and slow_1p08V_125C, generated by `char/characterise.py`; bu_esdin_diff's entry carries its pads' capacitance from the kpex netlist |
| `verilog/` | functional models, rails under `USE_POWER_PINS`; `tests/verilog/tb_cells.v` checks them in Icarus. The timed models of bu_inv1 and bu_buf2 are written by `write_models.py`, and `tests/verilog/tb_timing.v` runs their delays |
| `block/` | the routed block: `rx_input.v` and `.sdc`, `flow.tcl` (OpenROAD), `vbias_grid.tcl` and `vbias_check.py` (the VBIAS grid and its check), `pad_routes.tcl`, `pad_check.py` and `esd_rule.py` (strike paths and their rule), `merge_gds.py`, `sta.tcl` and `sta_corner.tcl`, `lanes.py` and `lanes_tree.py`, `hand_sum.py`, `spef.py` (the SPEF reader of both), `lvs_kit.py` with `lvs_odb.py` (the kit deck's LVS of the block), `report.py` with `die_area.py` (writes `reports/block.md`) |
| `reports/` | committed reports with their generators: `esd.py` writes `esd.md`, `clamp.py` writes `clamp.md`, `vs_kit.py` writes `vs_kit.md`, `kit_liberty.py` writes `kit_liberty.md`, `block/report.py` writes `block.md` |
| `measure/` | own checks on the built GDS: `tap_ties.py` runs the kit's KLayout LVS deck on bu_tap and requires one ntap1 and one ptap1 (signoff's lvs takes ties as wires); `junction_area.py` measures each ESD junction (signoff bench esd_geometry); `clamp_geometry.py` counts the clamp's fingers and measures its gate length (bench clamp_geometry); `deck_lvs.py` runs the kit's deck on a cell and names the device kinds of both sides; `kit_nmoscl4_line.py` labels the nmoscl_4 PCell's pins for the kit finding |
| `signoff/` | `bulkrow.toml`, the locked `bulkrow.limits.toml`, `waveform.toml` (the input edge, written by `char/driver_edge.py`), `pending` |
| `tests/` | pytest; `tests/cases/` holds inputs the project writes (`faults/*.patch` are deliberate test bugs applied to copies), `tests/fixtures/` files taken from the kit's tools, with their source |
| `doc/` | [template.md](doc/template.md), [esdin_diff.md](doc/esdin_diff.md), [characterisation.md](doc/characterisation.md), [block.md](doc/block.md), [clamp.md](doc/clamp.md), [kit_findings.md](doc/kit_findings.md), [design_review.rst](doc/design_review.rst) |
