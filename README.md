# bulkrow

Physical and protection cells on IHP SG13G2 for one block: the differential
clock receiver of an optical-link chip. The row template and the eight row
cells are drawn: bu_tap, bu_tiehi, bu_tielo, bu_fill1, bu_fill2, bu_fill4,
bu_inv1, bu_buf2. Everything of the brief not built yet is a row of
`signoff/pending`.

## Commands

| command | does |
|---------|------|
| `make` | venv, every row cell's GDS (Magic) and LEF, the area table against the kit |
| `make test` | pytest, then `signoff run signoff/bulkrow.toml`, then prints `signoff/pending`; fails on SIGNOFF FAIL or ERROR |
| `make views` | copies the generated LEF from `build/lef` to `lef/`, where it is committed (signoff's rebuilt check compares the two) |
| `make release` | the sweep on this commit, then `signoff run --release` |
| `signoff extract signoff/bulkrow.toml CELL` | Magic's extracted netlist of a row cell or a kit cell, in `build/extracted/` |

Each Python script under `layout/`, `lef/` and `measure/` takes `--help`. The Makefile exports `PDK=ihp-sg13g2`, because
the kit's ngspice `.spiceinit` reads `$PDK_ROOT/$PDK` and a shell may name
another kit there.

## What the project needs on the machine

- The IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, Magic 8.3, KLayout,
  netgen and ngspice on PATH, `$PYTHON_EXE` (a Python with the klayout
  module, for the kit's LVS deck).
- The machine's `signoff` command. It is the project's sign-off: only a
  last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every check
  that failed is on the pending list `signoff/pending`; `make test` accepts
  it, and prints that list. SIGNOFF FAIL or ERROR fails `make test`.

CI runs `.ci/run`, which installs what it uses and calls `make` and
`make test`.

## Layout

| folder | holds |
|--------|-------|
| `template.py` | every number of the row template ([doc/template.md](doc/template.md)) |
| `layout/` | `rowcells.py` (shapes), `magic_tcl.py` (Magic Tcl), `run_magic.sh` (one run folder per cell), `finish.py` (KLayout: pSD band, tap markers), `area_table.py` |
| `lef/` | `write_lef.py` and the LEF it writes (committed), antenna gate and diffusion areas included |
| `cells/` | hand-written schematics, one `.subckt` per file |
| `measure/` | own checks on the built GDS: `tap_ties.py` runs the kit's KLayout LVS deck on bu_tap and requires one ntap1 and one ptap1 (signoff's lvs takes ties as wires) |
| `signoff/` | `bulkrow.toml`, the locked `bulkrow.limits.toml`, `pending` |
| `tests/` | pytest; `tests/cases/` holds inputs the project writes (`faults/*.patch` are deliberate test bugs applied to copies), `tests/fixtures/` files taken from the kit's tools, with their source |
| `doc/` | [template.md](doc/template.md), [design_review.rst](doc/design_review.rst) |
