# teapipe

PYTHON ?= python3
# one simulation a core, up to 8: a run holds at most about 0.9 GB (convert, residue and
# model benches; a stability stage 0.75 GB), so eight fit in 8 GB. More than the cores
# would only share them and stretch each run towards its time-out.
JOBS ?= $(shell n=$$(nproc); echo $$(( n < 8 ? n : 8 )))

# every configuration in signoff/ but the locked limits, so a new one cannot be skipped
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
COSIM := build/cosim/correct.vvp
RTL := rtl/teapipe_logic.sv rtl/teapipe_correct.sv

.PHONY: all convert cosim levels overrange-levels ota-probe unit test signoff clean

all: convert

# main job: the 32-level conversion at typical
convert: $(COSIM) layout
	signoff sim signoff/teapipe.toml convert --corner tt

cosim: $(COSIM)

$(COSIM): benches/correct_cosim.sv $(RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ benches/correct_cosim.sv $(RTL)

# regenerate the sweep levels and the over-range levels
levels:
	$(PYTHON) scripts/levels.py tests/cases/levels.inc

overrange-levels:
	$(PYTHON) scripts/overrange_levels.py tests/cases/overrange_levels.inc

# regenerate the stability bench's probed amplifier copy after changing ota.spice
ota-probe:
	$(PYTHON) scripts/ota_probe.py netlist/ota.spice benches/ota_probe.inc

unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

signoff: $(COSIM) layout
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config -j $(JOBS) || exit 1; \
	done

test: $(COSIM) unit signoff
	@echo "== signoff/pending"
	@cat signoff/pending

# core and pair from one Magic script, the comparator from its own, rebuilt every time; a
# script error leaves no GDS
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
LAYOUT_CELLS := core pair

.PHONY: layout layout-png

layout:
	@mkdir -p build/layout
	rm -f $(LAYOUT_CELLS:%=build/layout/%.gds) build/layout/comparator.gds
	@for cell in $(LAYOUT_CELLS); do \
	  echo "== layout $$cell"; \
	  CELL=$$cell magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/amplifier_cell.tcl < /dev/null > build/layout/$$cell.log 2>&1; \
	  tail -3 build/layout/$$cell.log; \
	  test -s build/layout/$$cell.gds || { echo "no GDS for $$cell, see build/layout/$$cell.log"; exit 1; }; \
	done
	@echo "== layout comparator"
	@magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/comparator.tcl < /dev/null > build/layout/comparator.log 2>&1; \
	  tail -3 build/layout/comparator.log; \
	  test -s build/layout/comparator.gds || { echo "no GDS for comparator, see build/layout/comparator.log"; exit 1; }

layout-png: layout
	@for cell in $(LAYOUT_CELLS); do \
	  $(PYTHON_EXE) scripts/layout_png.py build/layout/$$cell.gds doc/$${cell}_layout.png 800 || exit 1; \
	done
	$(PYTHON_EXE) scripts/layout_png.py build/layout/comparator.gds doc/comparator_layout.png 600

clean:
	rm -rf build

# recorded runs outside CI, each writing its section of doc/records.md
RECORD_JOBS ?= 3

.PHONY: crossings overrange mismatch couplings tone

crossings: $(COSIM) layout
	$(PYTHON) scripts/records.py crossings --jobs $(RECORD_JOBS)

overrange: $(COSIM) layout
	$(PYTHON) scripts/records.py overrange --jobs $(RECORD_JOBS)

mismatch: $(COSIM) layout
	$(PYTHON) scripts/records.py mismatch --jobs $(RECORD_JOBS)

# transistor tone against the model on the same instants, every corner in both modes
tone: $(COSIM) layout
	$(PYTHON) scripts/records.py tone --jobs $(RECORD_JOBS)

# summing-side couplings of the extracted core, with groups moved to ground; two runs at a time
couplings: $(COSIM) layout
	$(PYTHON) scripts/couplings.py --jobs 2

# self-checking testbench of the correction logic, with its reset test
.PHONY: logic

logic:
	sh benches/logic/run.sh

# logic through the stock OpenROAD flow, into build/flow
.PHONY: flow

flow:
	$(PYTHON) flow/run.py

# model bench at typical: block characterisation, then SNDR and DNL of the model
.PHONY: model

model: layout
	signoff sim signoff/teapipe.toml model --corner tt

# long transistor run at typical in which valid rises, with the codes after it
.PHONY: valid-record

valid-record: $(COSIM) layout
	signoff sim records/valid.toml valid_rise --corner tt --out build/records/valid

# datasheet plots, with their own Python packages in build/plots-venv; CI does not run this
PLOTS_VENV := build/plots-venv

.PHONY: plots

plots:
	python3 -m venv $(PLOTS_VENV)
	$(PLOTS_VENV)/bin/pip install --quiet matplotlib
	$(PLOTS_VENV)/bin/python scripts/plots.py
