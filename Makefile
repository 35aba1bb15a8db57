# Tintune build and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all test measure-test signoff sweep bench plots crossings layout clean

all: test

# the README's test command
test: measure-test signoff

measure-test:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# typical tuning sweep, the main job
sweep:
	$(SIGNOFF) sim signoff/tintune.toml sweep --corner $(CORNER)

# one bench at one corner: make bench BENCH=wake CORNER=ss_cold
bench:
	$(SIGNOFF) sim signoff/tintune.toml $(BENCH) --corner $(CORNER)

# datasheet plots from the last signoff run
plots:
	PYTHONPATH=. $(PYTHON) doc/plots.py

# shortest bench of each block at the crossings of the ranges, outside CI
crossings:
	bash benches/crossings.sh

# the drawn core, from the kit's Magic device generators
MAGICRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
LAYOUT_DIR := build/layout

layout:
	mkdir -p $(LAYOUT_DIR)
	rm -f $(LAYOUT_DIR)/tintune_core.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/tintune_core.tcl </dev/null >$(LAYOUT_DIR)/magic.log 2>&1 \
		|| { tail -5 $(LAYOUT_DIR)/magic.log; exit 1; }
	test -s $(LAYOUT_DIR)/tintune_core.gds
	$(KLAYOUT_PYTHON) layout/extblock.py $(LAYOUT_DIR)/tintune_core.gds

clean:
	rm -rf build

# own LU.b and wide-metal spacing measurement on the drawn core
.PHONY: rules
rules:
	@test -f build/layout/tintune_core.gds || { \
		echo "rules: build/layout/tintune_core.gds is missing (run make layout first)" >&2; exit 1; }
	$(PYTHON) layout/rules.py build/layout/tintune_core.gds --cell tintune_core
