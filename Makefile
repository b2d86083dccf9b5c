SIGNOFF ?= signoff
IVERILOG ?= iverilog
CONFIG := signoff/roval.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := $(shell awk -F'"' '/^\[\[bench\]\]/ {bench = 1; next} bench && /^name/ {print $$2; bench = 0}' $(CONFIG))
CORNERS := typ slow fast
BENCH ?= frame
CORNER ?= typ

VVP := build/rtl/roval_seq.vvp

.PHONY: all frame bench test rtl check-pdk check-bench clean

all: frame

frame: BENCH = frame
frame: bench

# one bench at one corner, for design work
bench: check-pdk check-bench rtl
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# what CI runs: build from source, every configuration whole, then the open items
test: check-pdk rtl
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

rtl: $(VVP)

$(VVP): rtl/roval_seq.sv
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ $<

check-pdk:
	@test -n "$(PDK_ROOT)" || { echo "error: PDK_ROOT is not set; point it at the folder that holds sky130A"; exit 2; }
	@test -d "$(PDK_ROOT)/sky130A" || { echo "error: $(PDK_ROOT)/sky130A does not exist; PDK_ROOT must hold sky130A"; exit 2; }

check-bench:
	@echo " $(BENCHES) " | grep -q " $(BENCH) " || { echo "error: no bench '$(BENCH)'; benches are: $(BENCHES)"; exit 2; }
	@echo " $(CORNERS) " | grep -q " $(CORNER) " || { echo "error: no corner '$(CORNER)'; corners are: $(CORNERS)"; exit 2; }

clean:
	rm -rf build
