# bulkrow: IHP SG13G2 cells for the differential clock receiver's input path
SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c
PY ?= python3
VENV := build/venv
VPY := $(VENV)/bin/python
ROW := bu_tap bu_tiehi bu_tielo bu_fill1 bu_fill2 bu_fill4 bu_inv1 bu_buf2
GDS := $(ROW:%=build/gds/%.gds)
LEF := build/lef/bulkrow_site.lef $(ROW:%=build/lef/%.lef)
GEN := template.py layout/rowcells.py
export PYTHONDONTWRITEBYTECODE := 1
# The kit's ngspice .spiceinit loads its models from $PDK_ROOT/$PDK, and the
# shell may name another kit there.
export PDK := ihp-sg13g2

.PHONY: all test views signoff sweep release clean
.DELETE_ON_ERROR:

all: $(GDS) $(LEF)
	@$(VPY) layout/area_table.py

$(VPY): $(VENV)/.installed
$(VENV)/.installed: requirements.txt
	$(PY) -m venv $(VENV)
	$(VPY) -m pip install -q -r requirements.txt
	touch $@

build/gds/%.gds: $(GEN) layout/magic_tcl.py layout/finish.py layout/run_magic.sh | $(VPY)
	PYTHON=$(CURDIR)/$(VPY) layout/run_magic.sh $*

$(LEF) &: $(GEN) lef/write_lef.py | $(VPY)
	$(VPY) lef/write_lef.py build/lef $(ROW)

views: $(LEF)
	cp $(LEF) lef/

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
