# Auto-ranging TIA macro: cosimulation build, typical run, tests and sign-off

SIGNOFF ?= signoff
PYTHON_EXE ?= python3
CONFIG := signoff/tia.toml
JOBS ?= $(shell nproc)
CORNER ?= tt
BENCH ?= cal

RTL := rtl/tia_ctrl_cosim.sv rtl/tia_ctrl.sv
VVP := build/rtl/tia_ctrl.vvp
GDS := build/gds/core.gds
ARRAY_GDS := build/gds/fbarray.gds
EXTRACTED := build/extracted/core_merged.spice

.PHONY: all rtl layout extract array plots characterise typical sim crossings test signoff clean

all: typical

rtl: $(VVP)

$(VVP): $(RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $(RTL)

# The drawn core and feedback array, from the kit's PCells
layout:
	@mkdir -p $(dir $(GDS))
	$(PYTHON_EXE) layout/core.py $(GDS)
	$(PYTHON_EXE) layout/fbarray.py $(ARRAY_GDS)

ARRAY_EXTRACT = $(SIGNOFF) extract signoff/feedback.toml fbarray --to build/magic && \
	python3 layout/fold_bodies.py build/magic/fbarray.spice build/extracted/fbarray_folded.spice

# Magic's extractions for the benches: the core's with its parallel fingers merged, the array's with
# its strips' bodies folded onto their ends
extract: layout
	$(SIGNOFF) extract signoff/core.toml core -D merged= --to build/magic
	python3 layout/merge_fingers.py build/magic/core.spice $(EXTRACTED)
	$(ARRAY_EXTRACT)

# The array alone, drawn and extracted, for the planted faults that change it
array:
	@mkdir -p $(dir $(ARRAY_GDS))
	$(PYTHON_EXE) layout/fbarray.py $(ARRAY_GDS)
	$(ARRAY_EXTRACT)

# Committed pictures, each named with its generator in doc/plots.md, from benches run in build/plots
plots: $(VVP) extract
	$(PYTHON_EXE) layout/plot.py $(GDS) doc/core_layout.png
	$(PYTHON_EXE) layout/plot.py $(ARRAY_GDS) doc/fbarray_layout.png
	python3 scripts/plots.py -j $(JOBS)

# Datasheet figures that no row holds, into doc/characterisation.md, from benches run in build/characterise
characterise: $(VVP) extract
	python3 scripts/characterise.py -j $(JOBS)

# Calibration from power-up and a read on every range, at the typical corner
typical: $(VVP) extract
	$(SIGNOFF) sim $(CONFIG) cal read --corner tt --samples 0 -j $(JOBS) --out build/typical
	@cat build/typical/spec/table.md
	@grep -h "^reading:" build/typical/spec/read/tt/run.log

# One bench at one corner while designing: make sim BENCH=loop CORNER=fast
sim: $(VVP) extract
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) -j $(JOBS) --out build/sim-$(BENCH)-$(CORNER)

# cal, read, loop, trim, gain and gainleak once at each crossing of the corners, into doc/crossings.md
crossings: $(VVP) extract
	python3 scripts/crossings.py -j $(JOBS)

# The project's own tests first, then the sign-off
test: $(VVP)
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep . || echo none
	python3 -m pytest -q model tests/layout tests/loop tests/plots flow
	bash tests/logic/test_logic_bench.sh
	$(MAKE) signoff

# Sign-off of every configuration, one after the other with every core each, so that no run waits
# on a core that another configuration holds; OPEN passes (every miss is on signoff/pending), FAIL and
# ERROR do not.
signoff: $(VVP) extract
	@status=0; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  name=$$(basename $$config .toml); \
	  $(SIGNOFF) run $$config -j $(JOBS) > build/signoff-$$name.log 2>&1; \
	  cat build/signoff-$$name.log; \
	  last=$$(tail -n 1 build/signoff-$$name.log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "$$config: $$last"; status=1;; esac; \
	done; exit $$status

clean:
	rm -rf build
