# bulkrow: IHP SG13G2 cells for the differential clock receiver's input path
SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c
PY ?= python3
VENV := build/venv
VPY := $(VENV)/bin/python
# kpex needs Python 3.12, which pyenv provides beside the system's
PEX_VENV := build/pexvenv
KPEX := $(PEX_VENV)/bin/kpex
ROW := bu_tap bu_tiehi bu_tielo bu_fill1 bu_fill2 bu_fill4 bu_inv1 bu_buf2
BLOCK := bu_esdin_diff bu_clamp
GDS := $(ROW:%=build/gds/%.gds) $(BLOCK:%=build/gds/%.gds)
ESD_MODELS := diodevdd_2kv diodevss_2kv nmoscl_2
PCELLS := $(ESD_MODELS:%=build/pcells/%.gds)
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
LEF := build/lef/bulkrow_site.lef $(ROW:%=build/lef/%.lef) $(BLOCK:%=build/lef/%.lef)
GEN := template.py layout/rowcells.py
BLOCK_GEN := layout/esdcells.py layout/clampcell.py block/esd_rule.py
export PYTHONDONTWRITEBYTECODE := 1
# The kit's ngspice .spiceinit loads its models from $PDK_ROOT/$PDK, and the
# shell may name another kit there.
export PDK := ihp-sg13g2

.PHONY: all test views reports block block-lvs signoff sweep release clean
.DELETE_ON_ERROR:

all: $(GDS) $(LEF) $(BLOCK:%=build/pex/%.spice) build/reader.ok
	@$(VPY) layout/area_table.py

$(VPY): $(VENV)/.installed
$(VENV)/.installed: requirements.txt
	$(PY) -m venv $(VENV)
	$(VPY) -m pip install -q -r requirements.txt
	touch $@

$(KPEX): $(PEX_VENV)/.installed
$(PEX_VENV)/.installed: requirements-pex.txt
	PYENV_VERSION=3.12.1 python3 -m venv $(PEX_VENV)
	$(PEX_VENV)/bin/python -m pip install -q -r requirements-pex.txt
	touch $@

# Every schematic through the strict reader
build/reader.ok: netlist/reader.py $(wildcard cells/*.spice) | $(VPY)
	$(VPY) netlist/reader.py cells/*.spice
	touch $@

# ESD cells and the clamp: Magic can't extract the kit's ESD devices, kpex (2.5D) can.
# from_deck.py puts every ESD device in its model's terminal order.
build/pex/%.spice: build/gds/%.gds cells/%.spice netlist/from_deck.py | $(KPEX) $(VPY)
	rm -rf build/run/pex/$* && mkdir -p build/run/pex/$* build/pex
	cd build/run/pex/$* && $(CURDIR)/$(KPEX) extract --pdk ihp-sg13g2 --2.5D --threads 1 \
	  --gds $(CURDIR)/build/gds/$*.gds --schematic $(CURDIR)/cells/$*.spice --cell $* \
	  --out-dir out --out-netlist kpex.spice >kpex.log 2>&1 \
	  || { tail -20 kpex.log >&2; exit 1; }
	$(VPY) netlist/from_deck.py build/run/pex/$*/kpex.spice $@

build/gds/%.gds: $(GEN) layout/magic_tcl.py layout/finish.py layout/run_magic.sh | $(VPY)
	PYTHON=$(CURDIR)/$(VPY) layout/run_magic.sh $*

build/gds/bu_esdin_diff.gds: layout/esdcells.py $(PCELLS)
build/gds/bu_clamp.gds: $(BLOCK_GEN) $(PCELLS)

# The kit's ESD devices, drawn by its own PCell code
$(PCELLS) &: layout/pcells.py
	mkdir -p build/pcells
	KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -r layout/pcells.py -rd out=build/pcells \
	  -rd models="$(ESD_MODELS)"

$(LEF) &: $(GEN) $(BLOCK_GEN) $(PCELLS) lef/write_lef.py | $(VPY)
	$(VPY) lef/write_lef.py build/lef $(ROW) $(BLOCK)

views: $(LEF)
	cp $(LEF) lef/

# The input edge of every arc: a kit sg13g2_buf_1's output, normalised
# (doc/characterisation.md). signoff's arcs check and the characteriser both
# read the committed signoff/waveform.toml; `make waveform` copies a fresh
# build there, and a test compares the two.
.PHONY: waveform
all: build/char/waveform.toml

build/extracted/sg13g2_buf_1.spice:
	signoff extract signoff/bulkrow.toml sg13g2_buf_1

build/char/waveform.toml: char/driver_edge.py char/input_edge.py char/characterise.py char/waveform.py \
  build/extracted/sg13g2_buf_1.spice | $(VPY)
	$(VPY) char/driver_edge.py --netlist build/extracted/sg13g2_buf_1.spice --out $@ --run-dir build/run/edge

waveform: build/char/waveform.toml
	cp $< signoff/waveform.toml

# Liberty of the row cells, characterised on the netlists that signoff
# extracts and simulates. `make liberty` copies the CI corners' files to
# lib/, where they are committed (signoff's rebuilt check compares the two),
# and writes the specify delays of the Verilog models from the typical one.
CHAR := char/characterise.py char/waveform.py char/liberty_text.py char/input_edge.py signoff/waveform.toml
CHAR_CELLS := bu_tiehi bu_tielo bu_inv1 bu_buf2
CHAR_IN := $(CHAR) $(CHAR_CELLS:%=build/extracted/%.spice) $(ROW:%=lef/%.lef) lef/bu_esdin_diff.lef \
  build/pex/bu_esdin_diff.spice signoff/bulkrow.toml signoff/bulkrow.limits.toml
LIBERTY := build/lib/bulkrow_typ_1p20V_27C.lib build/lib/bulkrow_slow_1p08V_125C.lib
SWEEP_LIBERTY := build/sweep/lib/bulkrow_fast_1p32V_m40C.lib build/sweep/lib/bulkrow_slow_1p08V_150C.lib

.PHONY: liberty sweep-liberty
all: $(LIBERTY)

build/extracted/%.spice: build/gds/%.gds
	signoff extract signoff/bulkrow.toml $*

$(LIBERTY) &: $(CHAR_IN) | $(VPY)
	$(VPY) char/characterise.py --out-dir build/lib typ_1p20V_27C slow_1p08V_125C

liberty: $(LIBERTY)
	mkdir -p lib
	cp $(LIBERTY) lib/
	$(VPY) verilog/write_models.py

# The sweep's other corners, which no configuration lists yet. Built apart
# from build/lib, whose files the rebuilt check pairs with lib/, and never committed.
sweep-liberty: $(SWEEP_LIBERTY)

$(SWEEP_LIBERTY) &: $(CHAR_IN) | $(VPY)
	$(VPY) char/characterise.py --out-dir build/sweep/lib \
	  fast_1p32V_m40C:ff:1.32:-40 slow_1p08V_150C:ss:1.08:150

# The routed block rx_input, its GDS and its timing at every Liberty corner
KIT_LEF := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
BLOCK_LEF := lef/bulkrow_site.lef $(ROW:%=lef/%.lef) $(BLOCK:%=lef/%.lef)
BLOCK_CORNERS := typ_1p20V_27C slow_1p08V_125C fast_1p32V_m40C slow_1p08V_150C
block: build/block/rx_input.gds build/block/sta.log build/block/rx_lanes.sp build/block/lanes.ok

# signoff judges the routed block, its faults and the lanes bench, so `make`
# builds them too
all: block

build/block/rx_input.gds: block/rx_input.v block/flow.tcl block/vbias_grid.tcl block/vbias_check.py \
  block/pad_routes.tcl block/pad_check.py block/esd_rule.py block/odb_shapes.py \
  block/merge_gds.py template.py $(BLOCK_LEF) $(GDS) | $(VPY)
	mkdir -p build/block
	openroad -no_init -exit block/flow.tcl 2>&1 | tee build/block/flow.log
	$(VPY) block/merge_gds.py build/block/rx_input.def $@ --lef $(KIT_LEF) $(BLOCK_LEF) \
	  --gds $(GDS) --map $(KIT_KLAYOUT)/tech/sg13g2.map

# Timing at the CI corners (lib/) and the sweep's (build/sweep/lib/)
build/block/sta.log: build/block/rx_input.gds block/sta.tcl block/sta_corner.tcl block/pad_routes.tcl \
  block/rx_input.sdc $(LIBERTY:build/lib/%=lib/%) $(SWEEP_LIBERTY)
	STA_LIBERTY="$(LIBERTY:build/lib/%=lib/%) $(SWEEP_LIBERTY)" openroad -no_init -exit block/sta.tcl 2>&1 \
	  | tee $@.tmp && mv $@.tmp $@

# The clock lanes as a subcircuit for benches/lanes.sp, and their STA figures
# against the limits of signoff/bulkrow.toml at every corner
build/block/rx_lanes.sp: build/block/sta.log block/lanes_tree.py block/spef.py block/odb_shapes.py $(wildcard cells/*.spice)
	openroad -python -exit block/lanes_tree.py build/block/rx_input.odb build/block/rx_input.spef $@

build/block/lanes.ok: build/block/sta.log block/lanes.py signoff/bulkrow.toml | $(VPY)
	$(VPY) block/lanes.py $(BLOCK_CORNERS)
	touch $@

# The kit's KLayout LVS of the routed block, standing in for signoff's routed
# LVS, which can't extract the ESD diodes (pytest runs it too)
block-lvs: build/block/rx_input.gds | $(VPY)
	$(VPY) block/lvs_kit.py

# Committed reports; a test compares each with a fresh run
reports: all block
	$(VPY) reports/esd.py
	$(VPY) reports/clamp.py
	$(VPY) reports/vs_kit.py
	$(VPY) reports/kit_liberty.py
	$(VPY) block/report.py

test: all
	$(VPY) -m pytest -q tests
	$(MAKE) --no-print-directory signoff

signoff:
	@# the verdict is the last line, whatever the exit code: OPEN exits 0, FAIL 1
	@signoff run signoff/bulkrow.toml | tee build/signoff.txt || true; \
	echo "== signoff/pending (open items) =="; cat signoff/pending; \
	last=$$(tail -n 1 build/signoff.txt); \
	case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) exit 0 ;; *) echo "make test: $$last" >&2; exit 1 ;; esac

# A release runs the sweep on the release commit itself and refuses on any
# miss (second review, case 2); it never trusts an older sweep's pending rows.
sweep:
	@test -f signoff/bulkrow-sweep.toml || { echo "make sweep: no signoff/bulkrow-sweep.toml yet (pending: brief:sweep:make_target)" >&2; exit 1; }
	signoff run signoff/bulkrow-sweep.toml

release: all sweep
	signoff run signoff/bulkrow.toml --release

clean:
	rm -rf build
