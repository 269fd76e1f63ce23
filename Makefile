# ======================================================================
# Makefile  Benches, tests and sign-off of the WHIRL clock generator
# ======================================================================

PYTHON ?= python3
CORNER ?= tt
RUNS   ?= build/runs

BENCHES = vco divider pfd_clear pump bias gatecell hold model loop spur

.PHONY: all main test signoff behavioural logic loop-whole powerup powerup-cold plots \
        $(BENCHES) clean

all: test signoff

# ----------------------------------------------------------------------
# Main job: typical-corner lock on transistors, with its plots
# ----------------------------------------------------------------------

main:
	$(PYTHON) benches/loop.py --corner tt --dir $(RUNS)/loop/tt --plot doc/plots/loop_lock_tt.png
	$(PYTHON) benches/vco.py --corner tt --dir $(RUNS)/vco/tt --full-table
	$(PYTHON) benches/vco_plots.py --dir $(RUNS)/vco/tt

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
# Controller in Icarus, closed around the loop model
# ----------------------------------------------------------------------

logic:
	$(PYTHON) tb/logic.py --dir $(RUNS)/logic

# ----------------------------------------------------------------------
# Sign-off, every configuration
# ----------------------------------------------------------------------

signoff:
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	    signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
