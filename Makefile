# Tintune build and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all test measure-test signoff handover-worst cpu sweep bench plots crossings noise layout core buffer macro \
	layout-picture rules \
	model clean \
	tuning-record loop-record top-record wake-record

all: test

# the README's test command
test: model measure-test layout rules signoff handover-worst

measure-test: model
	$(PYTHON) -m pytest -q tests

signoff: layout model
	@status=0; for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# window edges of the handover mismatch sample with the smallest slope ratio at each sampled corner,
# from the last signoff run
SAMPLES := build/signoff/tintune/spec/handover
handover-worst:
	@corners=$$(ls -d $(SAMPLES)/*_sample_* 2>/dev/null | sed -E 's|.*/(.*)_sample_[^/]*$$|\1|' | sort -u); \
	test -n "$$corners" || { echo "handover-worst: no mismatch samples under $(SAMPLES)" >&2; exit 1; }; \
	for corner in $$corners; do \
		samples=$$(ls -d $(SAMPLES)/$${corner}_sample_* | wc -l); \
		found=$$(grep -l '^slope_ratio = ' $(SAMPLES)/$${corner}_sample_*/post.log 2>/dev/null | wc -l); \
		test "$$found" -eq "$$samples" || \
			{ echo "handover-worst: $$found of $$samples $$corner samples give a slope ratio" >&2; exit 1; }; \
		worst=$$(grep -H '^slope_ratio = ' $(SAMPLES)/$${corner}_sample_*/post.log | \
			sort -t= -k2 -g | head -n 1 | cut -d: -f1); \
		echo "Handover mismatch sample with the smallest slope ratio at $$corner ($$(basename $$(dirname $$worst))):"; \
		grep ' = ' $$worst; \
	done

# ngspice analysis time of every run of the last signoff run, in seconds (the agreement bench's
# runs sit one folder deeper, named converter, core, model and circuit; a planted fault's runs are
# named after the fault)
# A deck that resets between analyses prints rusage time after each one, because a reset clears the
# count, and every line of a run is added up. A deck without a reset prints it once, at its end.
cpu:
	@logs=$$(find build/signoff -path '*/spec/*' -name run.log 2>/dev/null | sort); \
	test -n "$$logs" || { echo "cpu: no run logs under build/signoff" >&2; exit 1; }; \
	awk '/Total analysis time/ { total[FILENAME] += $$NF; count[FILENAME]++ } \
		END { for (file in total) printf "%s %.2f (%d analyses)\n", file, total[file], count[file] }' $$logs | \
		sort | sed -E 's|build/signoff/([^/]*)/(faults/([^/]*)/run/)?spec/(.*)/run.log |\1 \3 \4 |; s|  | |'

# typical tuning sweep, the main job, with the frequency at each of its thirteen levels and the gain
# between the even ones from the post's log
SWEEP_RUN = build/signoff/tintune.sim.sweep/spec/sweep/$(CORNER)
sweep: layout
	$(SIGNOFF) sim signoff/tintune.toml sweep --corner $(CORNER)
	@test -s $(SWEEP_RUN)/post.log || { echo "sweep: no $(SWEEP_RUN)/post.log" >&2; exit 1; }
	@echo "Tuning at $(CORNER), extracted core ($(SWEEP_RUN)/post.log):"
	@grep -E '^(point|gain) ' $(SWEEP_RUN)/post.log

# one bench at one corner: make bench BENCH=wake CORNER=ss_cold
bench: layout
	$(SIGNOFF) sim signoff/tintune.toml $(BENCH) --corner $(CORNER)

# datasheet plots from the last signoff run
plots:
	PYTHONPATH=. $(PYTHON) doc/plots.py

# shortest bench of each block at the crossings of the ranges, outside CI
crossings:
	bash benches/crossings.sh

# the top bench's mismatch samples at ss_cold, and the clock with VIN on the rail at every corner and
# at the fastest crossing, on the extracted macro, outside CI (doc/top-record.md)
top-record: layout
	$(PYTHON) benches/top_record.py --record doc/top-record.md

# Records outside CI. Each reads the model's fitted parameters from PARAMS/CORNER/tintune.params,
# which the agreement bench of the last sign-off run wrote.
PARAMS ?= build/signoff/tintune/spec/agreement

# jitter estimate at VIN = 0.6 V from .noise of the ring's bias and the fitted ring law (doc/noise.md)
noise:
	$(PYTHON) -m tintune_model noise --params $(PARAMS) --record doc/noise.md --work build/noise

# wake of the drawn macro against the power-down hold at ff_hot and ss_cold, about an hour and a
# quarter on two cores (doc/wake-record.md)
WAKE_RECORD_DIR := build/wake-record

wake-record: layout
	rm -rf $(WAKE_RECORD_DIR)
	$(PYTHON) benches/wake_record.py --work $(WAKE_RECORD_DIR) --record doc/wake-record.md

# the drawn core, buffer and macro, from the kit's Magic device generators
MAGICRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_DIR := build/layout

MAGIC = magic -dnull -noconsole -rcfile $(MAGICRC)

layout: core buffer macro

core:
	mkdir -p $(LAYOUT_DIR)
	rm -f $(LAYOUT_DIR)/tintune_core.gds
	$(MAGIC) layout/tintune_core.tcl </dev/null >$(LAYOUT_DIR)/magic.log 2>&1 \
		|| { tail -5 $(LAYOUT_DIR)/magic.log; exit 1; }
	test -s $(LAYOUT_DIR)/tintune_core.gds
	$(PYTHON) layout/extblock.py $(LAYOUT_DIR)/tintune_core.gds

buffer:
	mkdir -p $(LAYOUT_DIR)
	rm -f $(LAYOUT_DIR)/tintune_buffer.gds
	$(MAGIC) layout/tintune_buffer.tcl </dev/null >$(LAYOUT_DIR)/buffer.log 2>&1 \
		|| { tail -5 $(LAYOUT_DIR)/buffer.log; exit 1; }
	test -s $(LAYOUT_DIR)/tintune_buffer.gds

# the whole macro and its LEF abstract, from the drawn core and buffer and their port labels
macro: core buffer
	rm -f $(LAYOUT_DIR)/tintune.gds $(LAYOUT_DIR)/tintune.lef
	$(PYTHON) layout/pins.py $(LAYOUT_DIR)/tintune_core.gds tintune_core vdd vss vin pd out >$(LAYOUT_DIR)/pins.tcl
	$(PYTHON) layout/pins.py $(LAYOUT_DIR)/tintune_buffer.gds tintune_buffer vdd vss pd in out >>$(LAYOUT_DIR)/pins.tcl
	$(MAGIC) layout/tintune.tcl </dev/null >$(LAYOUT_DIR)/macro.log 2>&1 \
		|| { tail -5 $(LAYOUT_DIR)/macro.log; exit 1; }
	test -s $(LAYOUT_DIR)/tintune.gds
	test -s $(LAYOUT_DIR)/tintune.lef

# the datasheet's layout picture, in the kit's layer colours
layout-picture: layout
	$(PYTHON) doc/layout_picture.py $(LAYOUT_DIR)/tintune.gds doc/layout.png

# own LU.b and wide-metal spacing measurement on the drawn core and macro
rules: layout
	$(PYTHON) layout/rules.py $(LAYOUT_DIR)/tintune_core.gds --cell tintune_core
	$(PYTHON) layout/rules.py $(LAYOUT_DIR)/tintune.gds --cell tintune

# the behavioural model, compiled by OpenVAF
MODEL_DIR := build/model

model: $(MODEL_DIR)/tintune.osdi

$(MODEL_DIR)/tintune.osdi: model/tintune.va
	mkdir -p $(MODEL_DIR)
	openvaf $< -o $@

# tuning curve and closed loop of the model (doc/tuning-record.md, doc/loop-record.md)
RECORD_DIR := build/records

tuning-record: model
	$(PYTHON) -m tintune_model tuning-record --params $(PARAMS) --work $(RECORD_DIR)/tuning \
		--record doc/tuning-record.md --plot doc/model_tuning.png \
		--command-line "make tuning-record PARAMS=$(PARAMS)"

loop-record: model
	$(PYTHON) -m tintune_model loop-record --params $(PARAMS) --work $(RECORD_DIR)/loop \
		--record doc/loop-record.md --plot doc/model_loop.png \
		--command-line "make loop-record PARAMS=$(PARAMS)"

clean:
	rm -rf build
