# ======================================================================
# Makefile  Benches, tests and sign-off of the WHIRL clock generator
# ======================================================================

PYTHON ?= python3
CORNER ?= tt
RUNS   ?= build/runs

BENCHES = vco divider pfd_clear pump bias gatecell hold model loop spur

.PHONY: all main test signoff behavioural logic flow loop-whole powerup powerup-cold plots \
        layout extract crossings $(BENCHES) clean

all: test signoff

# ----------------------------------------------------------------------
# Main job: typical-corner lock on transistors, with its plots
# ----------------------------------------------------------------------

main:
	$(PYTHON) benches/loop.py --corner tt --dir $(RUNS)/loop/tt --plot doc/plots/loop_lock_tt.png
	$(PYTHON) benches/vco.py --corner tt --dir $(RUNS)/vco/tt --full-table
	$(PYTHON) benches/vco_plots.py --dir $(RUNS)/vco/tt

# Pictures of the drawn blocks, from every built GDS, with KLayout's Python
.PHONY: layout-plots
layout-plots:
	$(PYTHON_EXE) layout/render.py $(patsubst build/gds/%.gds,%,$(wildcard build/gds/whirl_*.gds))

# ----------------------------------------------------------------------
# Unit tests of the measurement code and the model
# ----------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

# ----------------------------------------------------------------------
# One bench at one corner (make pump CORNER=ss)
# ----------------------------------------------------------------------

$(BENCHES):
	$(PYTHON) benches/$@.py --corner $(CORNER) --dir $(RUNS)/$@/$(CORNER)

# Whole loop on transistors, 70 to 80 minutes a corner, results recorded
# in doc/notes/loop-lock-corners.md
loop-whole:
	$(PYTHON) benches/loop.py --whole --corner $(CORNER) --dir $(RUNS)/loop-whole/$(CORNER)

behavioural:
	$(PYTHON) benches/behavioural.py --dir $(RUNS)/behavioural

# Power-up at ss, -40 C and 1.71 V, run once outside CI, results recorded
# in doc/notes/vco-tail-filter.md
powerup-cold:
	$(PYTHON) benches/powerup.py --corner ss --temp -40 --stop 4e-6 --dir $(RUNS)/powerup/ss_cold

powerup:
	$(PYTHON) benches/powerup.py --corner $(CORNER) --dir $(RUNS)/powerup/$(CORNER)

# ----------------------------------------------------------------------
# Shortest benches at the crossings, run once outside CI
# ----------------------------------------------------------------------

# make -k -j2 crossings RUNS=DIR runs every case of every bench, two at a
# time, and fails if any run fails. The vco runs take the drawn cells from
# their extracted netlists.
CROSSINGS        = slow_cold fast_hot_low_supply passives_high_fast passives_low_slow
CROSSING_BENCHES = pump gatecell hold bias divider vco

slow_cold_options           = --corner ss --temp -40
fast_hot_low_supply_options = --corner ff --temp 125 --vdd 1.71
passives_high_fast_options  = --corner ff --rescap high
passives_low_slow_options   = --corner ss --rescap low

CROSSING_RUNS = $(foreach bench,$(CROSSING_BENCHES),$(foreach case,$(CROSSINGS),crossings/$(case)/$(bench)))

.PHONY: $(CROSSING_RUNS)

crossings: $(CROSSING_RUNS)

$(filter %/vco,$(CROSSING_RUNS)): $(EXTRACTED)

$(CROSSING_RUNS): crossings/%:
	@folder=$(RUNS)/crossings/$*; mkdir -p $$folder; \
	options="$($(patsubst %/,%,$(dir $*))_options)$(if $(filter vco,$(notdir $*)), --extracted build/extracted)"; \
	echo "$(notdir $*) at $(patsubst %/,%,$(dir $*)): benches/$(notdir $*).py $$options" > $$folder/command.txt; \
	if OMP_NUM_THREADS=1 $(PYTHON) benches/$(notdir $*).py $$options --dir $$folder \
	        > $$folder/figures.txt 2> $$folder/bench.log; then \
	    echo "== $* passed ($$options)"; cat $$folder/figures.txt; \
	else \
	    echo "== $* FAILED ($$options)"; cat $$folder/figures.txt; tail -n 5 $$folder/bench.log; exit 1; \
	fi

# ----------------------------------------------------------------------
# Controller in Icarus, closed around the loop model
# ----------------------------------------------------------------------

logic:
	$(PYTHON) tb/logic.py --dir $(RUNS)/logic

# ----------------------------------------------------------------------
# Drawn blocks, one Magic script each
# ----------------------------------------------------------------------

LAYOUTS = $(patsubst layout/%.tcl,build/gds/%.gds,$(wildcard layout/whirl_*.tcl))

layout: $(LAYOUTS)

build/gds/%.gds: layout/%.tcl
	mkdir -p build/gds
	cd build/gds && magic -dnull -noconsole \
	    -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	    $(CURDIR)/$< > $*.log 2>&1 || { tail -n 20 $*.log; exit 1; }
	test -s $@

# Magic's netlist holds every finger as its own transistor, several times
# the schematic's device count, so each block with its own configuration
# is simulated from a copy with the fingers merged into nf devices.
# signoff extract refuses a configuration whose own netlist is not there
# yet, so Magic's netlist is taken with a copy that leaves the key out.
DRAWN     = $(patsubst layout/%.tcl,%,$(wildcard layout/whirl_*.tcl))
EXTRACTED = $(foreach cell,$(DRAWN),$(if $(wildcard signoff/$(cell).toml),build/extracted/$(cell)_merged.spice))

extract: $(EXTRACTED)

build/extracted/%_merged.spice: build/gds/%.gds signoff/%.toml layout/merge_fingers.py
	rm -f $@
	mkdir -p build/extracted
	sed '/^[[:space:]]*extracted[[:space:]]*=/d' signoff/$*.toml > build/extracted/$*.toml
	signoff extract build/extracted/$*.toml $*
	$(PYTHON) layout/merge_fingers.py build/extracted/$*.spice $@

# ----------------------------------------------------------------------
# Controller through the stock OpenROAD flow, slow and fast corners
# ----------------------------------------------------------------------

flow:
	$(PYTHON) flow/flow.py --dir $(RUNS)/flow

# ----------------------------------------------------------------------
# Sign-off, every configuration
# ----------------------------------------------------------------------

signoff:
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	    signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
