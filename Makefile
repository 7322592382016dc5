IVERILOG ?= iverilog
VVP ?= vvp
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),$(PYTHON))

BUILD := build

# four signoff runs at once: a whole-core run holds 3.8 GB, and its transient took as long with three or four
# at once as alone but more than twice as long with six (doc/simulation.rst)
JOBS ?= 4

.PHONY: all rtl core wire-load stimulus layout logic-test unit-test test macro-tt tolerance disturb crossings key-lead margins clean

all: rtl core stimulus layout

# Python packages that the scripts and tests import, installed again whenever the list changes
PACKAGES := $(BUILD)/python-packages.stamp

$(PACKAGES): requirements.txt
	mkdir -p $(dir $@)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	touch $@

# d_cosim loads this file through ngspice's ivlng shim
rtl: $(BUILD)/rtl/keamatch_bist.vvp

$(BUILD)/rtl/keamatch_bist.vvp: rtl/keamatch_bist.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -s keamatch_bist -o $@ $<

logic-test: $(BUILD)/logic/keamatch_bist_tb.vvp
	$(VVP) -n $<

$(BUILD)/logic/keamatch_bist_tb.vvp: rtl/keamatch_bist.sv tests/logic/cam_model.sv tests/logic/keamatch_bist_tb.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -s keamatch_bist_tb -o $@ $^

unit-test: $(PACKAGES)
	$(PYTHON) -m pytest -q tests

# the drawn word row, which every search bench simulates extracted
layout: $(BUILD)/gds/cam_row.gds

$(BUILD)/gds/cam_row.gds: layout/cam_row.py
	mkdir -p $(dir $@)
	$(KLAYOUT_PYTHON) layout/cam_row.py $@

# generated netlists, checked in CI against their generators
core:
	$(PYTHON) spice/make_core.py

# the drawn energy bench probes the charger's fingers by their names in the extracted row, and the
# wire load of the schematic rows is summed from it
EXTRACTED_ROW := $(BUILD)/extracted/cam_row.spice

$(EXTRACTED_ROW): $(BUILD)/gds/cam_row.gds spice/cam_row.spice spice/cam_cell.spice spice/ml_sense.spice
	signoff extract signoff/cam_row.toml cam_row

stimulus: $(EXTRACTED_ROW)
	$(PYTHON) benches/make_energy_stimulus.py

# every schematic row carries the drawn row's extracted wiring
wire-load: $(EXTRACTED_ROW)
	$(PYTHON) spice/make_wire_load.py

# the whole check: unit tests, logic test, then every signoff configuration
test: rtl layout $(EXTRACTED_ROW) $(PACKAGES)
	$(PYTHON) spice/make_core.py --check
	$(PYTHON) spice/make_wire_load.py --check
	$(PYTHON) benches/make_energy_stimulus.py --check
	$(MAKE) --no-print-directory unit-test logic-test
	status=0; for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		signoff run -j $(JOBS) $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

macro-tt: rtl layout $(PACKAGES)
	signoff sim signoff/keamatch.toml macro_test --corner tt --at period_ns=5

# a whole-core bench's figures with its own simulator settings against reltol 1e-4, on the
# opening piece of the pattern (writes, reads and the first searches after idle)
BENCH ?= macro_test
CORNER ?= tt
tolerance: rtl layout $(PACKAGES)
	$(PYTHON) -m keamatch.tolerance $(BENCH) --corner $(CORNER)

# outside CI: the key-change disturb bench at tt and the three corners that stress it
disturb: layout
	for corner in tt fs_cold sf_hot ff_hot; do signoff sim signoff/keamatch.toml disturb --corner $$corner || exit 1; done

# outside CI: G of the first search at ss_cold with the key led by one reset phase and by 30 ns
key-lead: rtl layout $(PACKAGES)
	signoff sim signoff/keamatch.toml search_row --corner ss_cold --at idle_ns=0,26

# outside CI: each block's shortest bench at the crossings of the supply and temperature ranges
crossings: rtl layout $(PACKAGES)
	benches/crossings/run.sh

# outside CI: 300 mismatch samples of search_margin and block_ml_sense at each corner, and the plan's margins in sigma
# signoff's own verdict on these rows is not the result; keamatch.margins reads every sample and fails on a missing one
MARGIN_CORNERS ?= tt ss_cold ff_hot fs_cold sf_hot fs_hot
margins: rtl layout $(PACKAGES)
	mkdir -p $(BUILD)/margins
	for corner in $(MARGIN_CORNERS); do \
	  signoff sim benches/margins/margins.toml block_ml_sense --corner $$corner --samples 300 --out $(BUILD)/margins/$$corner/offsets > $(BUILD)/margins/$$corner.offsets.log 2>&1; \
	  signoff sim benches/margins/margins.toml search_margin --corner $$corner --samples 300 --out $(BUILD)/margins/$$corner/rows > $(BUILD)/margins/$$corner.rows.log 2>&1; \
	  $(PYTHON) -m keamatch.margins $(BUILD)/margins/$$corner --corner $$corner > $(BUILD)/margins/$$corner.txt || exit 1; \
	  cat $(BUILD)/margins/$$corner.txt; \
	done

clean:
	rm -rf $(BUILD)/rtl $(BUILD)/logic $(BUILD)/gds
