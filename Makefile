SIGNOFF ?= signoff
IVERILOG ?= iverilog
CONFIG := signoff/roval.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# names of the [[TABLE]] entries of a configuration: $(call names,TABLE,FILE)
names = $(shell awk -F'"' '/^\[\[$(1)\]\]/ {found = 1; next} found && /^name/ {print $$2; found = 0}' $(2))
BENCHES := $(call names,bench,$(CONFIG))
CORNERS := typ slow fast
BENCH ?= frame
CORNER ?= typ
SAMPLES ?= 0

VVP := build/rtl/roval_seq.vvp
LEAVES := $(filter-out common roval,$(basename $(notdir $(wildcard layout/*.tcl))))
LAYOUTS := $(addprefix build/layout/,$(addsuffix .gds,$(LEAVES) roval))
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC ?= magic
PYTHON_EXE ?= python3
PLOT_VENV := build/venv-plots
PLOT_PYTHON := $(PLOT_VENV)/bin/python
RUN ?= build/signoff/roval

CROSSINGS := crossings/roval_crossings.toml
CROSSING_BENCHES := $(call names,bench,$(CROSSINGS))
CROSSING_CORNERS := $(call names,corner,$(CROSSINGS))
CROSSING_JOBS ?= 3

WAKE_RUNS := build/wake_cycles
WAKE_COARSE_plain ?= 12,16,20,24,28,32,36,40
WAKE_COARSE_warm ?= 4,8,12,16,20,24
WAKE_JOBS ?= 3

.PHONY: all frame model seq flow bench test unit crossings wake-cycles rtl layout picture plots check-pdk check-bench clean

all: frame

frame: BENCH = frame
frame: bench

# the model's block benches, curve and frames at one corner
model: BENCH = model
model: bench

# the sequencer's testbench and reset test, logs in build/seq
seq:
	bash benches/seq.sh

# the sequencer through the stock OpenROAD flow, into build/flow
flow: check-pdk
	bash flow/run.sh

# one bench at one corner, for design work (SAMPLES=30 adds the mismatch samples)
bench: check-pdk check-bench rtl layout
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples $(SAMPLES)

# what CI runs: build from source, the project's own tests, every configuration whole, then the open items
test: check-pdk rtl layout unit
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

# The LEF test reads the macro that make layout has just drawn.
unit: layout
	python3 -m unittest discover -s tests -p 'test_*.py'

# crossings of the locked corners, outside CI, into doc/crossings.rst
crossings: check-pdk rtl layout
	$(SIGNOFF) validate $(CROSSINGS)
	python3 crossings/table.py --check $(CROSSINGS)
	rm -rf build/crossings
	@mkdir -p build/crossings
	cp $(LAYOUTS) build/crossings/
	@$(MAKE) --no-print-directory -j$(CROSSING_JOBS) $(addprefix crossing-,$(CROSSING_BENCHES))
	python3 crossings/table.py $(CROSSINGS) build/crossings doc/crossings.rst

# A bench's corners run one after another, because two corners of one bench would share a run folder.
crossing-%:
	@for corner in $(CROSSING_CORNERS); do \
	  echo "crossings: $* at $$corner"; \
	  $(SIGNOFF) sim $(CROSSINGS) $* --corner $$corner -j 1 > build/crossings/$*.$$corner.log 2>&1; \
	  echo $$? > build/crossings/$*.$$corner.status; \
	done

# least wake_cycles of plain rows and of warm rows over the corners and the mismatch samples,
# outside CI, into doc/wake_cycles.rst and doc/wake_cycles_warm.rst (make -j2 runs both kinds at once)
# The script chooses each run from the figures so far and stops once the boundary is one value wide.
wake-cycles: wake-cycles-plain wake-cycles-warm

wake-cycles-plain: WAKE_NOTE = doc/wake_cycles.rst
wake-cycles-warm: WAKE_NOTE = doc/wake_cycles_warm.rst

wake-cycles-%: check-pdk rtl layout
	rm -rf $(WAKE_RUNS)/$*
	@mkdir -p $(WAKE_RUNS)/$*
	@while :; do \
	  step=$$(python3 sweeps/wake_cycles.py --kind $* next $(WAKE_RUNS)/$* --coarse $(WAKE_COARSE_$*)) || exit 1; \
	  test -n "$$step" || break; \
	  set -- $$step; name=$$1; bench=$$2; shift 2; \
	  echo "wake-cycles $* $$name: $(SIGNOFF) sim $(CONFIG) $$bench $$*"; \
	  $(SIGNOFF) sim $(CONFIG) $$bench $$* -j $(WAKE_JOBS) --out $(WAKE_RUNS)/$*/$$name > $(WAKE_RUNS)/$*/$$name.log 2>&1; \
	  echo $$? > $(WAKE_RUNS)/$*/$$name.status; \
	  grep -E '^row [a-z_]*ready[a-z_]*,' $(WAKE_RUNS)/$*/$$name.log || true; \
	done
	python3 sweeps/wake_cycles.py --kind $* table $(WAKE_RUNS)/$* $(WAKE_NOTE)

rtl: $(VVP)

# Every leaf and the macro are redrawn on every call, because it takes seconds and a stale GDS
# would pass a fault. The macro reads the leaves' GDS, so it comes last, with its LEF.
layout: check-pdk
	@mkdir -p build/layout
	rm -f $(LAYOUTS) build/layout/roval.lef
	@status=0; for cell in $(LEAVES) roval; do \
	  $(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) layout/$$cell.tcl < /dev/null > build/layout/$$cell.log 2>&1; \
	  test -s build/layout/$$cell.gds || { tail -20 build/layout/$$cell.log; echo "error: magic wrote no build/layout/$$cell.gds"; status=1; break; }; \
	done; test $$status = 0 && test -s build/layout/roval.lef || { echo "error: no macro or LEF in build/layout"; exit 1; }

picture: layout
	$(PYTHON_EXE) layout/picture.py doc/roval_leaves.png $(addprefix build/layout/,$(addsuffix .gds,roval_core roval_follower roval_hold roval_ctl roval_out roval_start))
	$(PYTHON_EXE) layout/picture.py doc/roval_macro.png build/layout/roval.gds

# datasheet plots from a sign-off run folder, into doc/
plots: $(PLOT_VENV)/installed
	$(PLOT_PYTHON) doc/plots.py $(RUN) doc

# The stamp is touched after pip, so an install that failed halfway is tried again.
$(PLOT_VENV)/installed:
	python3 -m venv $(PLOT_VENV)
	$(PLOT_VENV)/bin/pip install --quiet numpy==2.4.6 matplotlib==3.11.2
	touch $@

$(VVP): rtl/roval_seq.sv
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ $<

check-pdk:
	@test -n "$(PDK_ROOT)" || { echo "error: PDK_ROOT is not set; point it at the folder that holds sky130A"; exit 2; }
	@test -d "$(PDK_ROOT)/sky130A" || { echo "error: $(PDK_ROOT)/sky130A does not exist; PDK_ROOT must hold sky130A"; exit 2; }

check-bench:
	@echo " $(BENCHES) " | grep -q " $(BENCH) " || { echo "error: no bench '$(BENCH)'; benches are: $(BENCHES)"; exit 2; }
	@echo " $(CORNERS) " | grep -q " $(CORNER) " || { echo "error: no corner '$(CORNER)'; corners are: $(CORNERS)"; exit 2; }
	@echo "$(SAMPLES)" | grep -qx '[0-9][0-9]*' || { echo "error: SAMPLES must be a whole number, not '$(SAMPLES)'"; exit 2; }

clean:
	rm -rf build
