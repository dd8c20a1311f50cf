# SPAD pixel front end

PYTHON ?= python3
SIGNOFF ?= signoff
export TMPDIR ?= /tmp

.PHONY: all rtl layout layout-png test typical signoff schematic crossed dead-recharge stuck-timer clean plots logic flow count-loss vq-range

all: rtl layout

# Icarus image for the self-test co-simulation
rtl: build/rtl/self_test.vvp

build/rtl/self_test.vvp: rtl/self_test.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# Drawn quench core, from the kit's device generators
MAGIC ?= magic
KLAYOUT ?= klayout
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/quench_core.gds

build/layout/quench_core.gds: layout/quench_core.tcl
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	test -s $@

# Picture of the drawn core for the documents
layout-png: build/layout/quench_core.gds
	$(KLAYOUT) -zz -rd source=$< -rd target=doc/quench_core_layout.png -r layout/quench_core_png.py

# Measurement scripts and logic co-simulation
test: rtl
	OPENBLAS_NUM_THREADS=1 $(PYTHON) -m pytest -q tests

# One optical event and the photon train at the typical corner
typical: rtl layout
	$(SIGNOFF) sim signoff/pixel.toml event --corner tt --samples 0
	$(SIGNOFF) sim signoff/pixel.toml train --corner tt --samples 0

# Every bench at every corner, mismatch and planted faults
signoff: rtl layout
	$(SIGNOFF) run signoff/pixel.toml
	$(SIGNOFF) run signoff/core.toml

# Every bench at every corner with the core's schematic, for the results tables
schematic: rtl
	mkdir -p build
	$(SIGNOFF) sim signoff/pixel.toml event idle train startup stress selftest jitter --schematic --samples 0 -j 6 --out build/schematic 2>&1 | tee build/schematic.log
	$(SIGNOFF) sim signoff/pixel.toml event --corner tt --schematic --samples 30 -j 6 --out build/schematic_mismatch 2>&1 | tee build/schematic_mismatch.log

# Crossed corners beyond the locked five, recorded in doc/design_notes.rst
CROSSED = ss_cold_vhigh,ff_hot_vlow,ff_cold_vlow,ff_hot_rchigh,ff_cold_rchigh,ss_cold_rclow,ss_hot_rclow,sf_cold,fs_hot
crossed: rtl layout
	mkdir -p build
	$(SIGNOFF) sim benches/crossed.toml event idle train stress selftest --corner $(CROSSED) --samples 0 -j 5 --out build/crossed 2>&1 | tee build/crossed.log

# Rows with VQ either side of 0.1 V, recorded in doc/datasheet.rst
# The decks lift VHV with VQ, so the SPAD keeps its excess bias.
VQ_VALUES = 0.05,0.15
VQ_BENCHES = event idle train startup stress

vq-range: rtl layout
	mkdir -p build
	$(SIGNOFF) sim signoff/pixel.toml $(VQ_BENCHES) --at vq=$(VQ_VALUES) --samples 0 -j 6 --out build/vq_range 2>&1 | tee build/vq_range.log

clean:
	rm -rf build

# Self-test of a copy whose recharge switch is removed
# A pixel that cannot recharge must read pass = 0 at every corner. The target
# fails when the copy passes at any corner or when a corner prints no verdict.
DEAD_RECHARGE = build/dead_recharge
DEAD_RECHARGE_CORNERS = tt,ss_cold,ss_hot,ff_cold,ff_hot
DEAD_RECHARGE_RUNS = $(DEAD_RECHARGE)/build/signoff/pixel.sim.selftest/spec/selftest

dead-recharge:
	@echo "dead-recharge: copying the project to $(DEAD_RECHARGE)"
	rm -rf $(DEAD_RECHARGE)
	mkdir -p $(DEAD_RECHARGE)
	git ls-files | tar cf - -T - | tar xf - -C $(DEAD_RECHARGE)
	@echo "dead-recharge: removing the recharge switch from the copy"
	cd $(DEAD_RECHARGE) && patch -p1 < tests/cases/dead_recharge.patch
	cd $(DEAD_RECHARGE) && $(MAKE) rtl
	@echo "dead-recharge: running the self-test bench at $(DEAD_RECHARGE_CORNERS)"
	-cd $(DEAD_RECHARGE) && $(SIGNOFF) sim signoff/pixel.toml selftest --corner $(DEAD_RECHARGE_CORNERS) --samples 0 --schematic -j 2
	@missed=0; \
	for corner in $$(echo $(DEAD_RECHARGE_CORNERS) | tr , ' '); do \
		log=$(DEAD_RECHARGE_RUNS)/$$corner/run.log; \
		figures=$$(grep -h -E "^(detected|pass|dead_time_diff_pct) = " $$log 2>/dev/null | tr '\n' ' '); \
		if grep -q -E "^pass = 0$$" $$log 2>/dev/null; then \
			echo "dead-recharge: $$corner rejects the copy ($$figures)"; \
		elif grep -q -E "^pass = " $$log 2>/dev/null; then \
			echo "dead-recharge: MISS at $$corner, the self-test passes a pixel without Mr ($$figures)"; missed=1; \
		else \
			echo "dead-recharge: MISS at $$corner, the bench printed no verdict"; missed=1; \
		fi; \
	done; \
	exit $$missed

# Self-test at code 3 of a copy whose long timer is stuck
# The copy's first current unit is off, so the code-3 timer never ends and
# the self-test must read pass = 0 at every listed corner. A run takes about
# 15 minutes a corner, so the target stays outside CI, where the fault is
# aimed at the hold-off bench's code-3 row.
STUCK_TIMER = build/stuck_timer
STUCK_TIMER_CORNERS = tt,ss_hot
STUCK_TIMER_RUNS = $(STUCK_TIMER)/build/signoff/pixel.sim.selftest_long/spec/selftest_long

stuck-timer:
	@echo "stuck-timer: copying the project to $(STUCK_TIMER)"
	rm -rf $(STUCK_TIMER)
	mkdir -p $(STUCK_TIMER)
	git ls-files | tar cf - -T - | tar xf - -C $(STUCK_TIMER)
	@echo "stuck-timer: turning off the long timer's first current unit in the copy"
	cd $(STUCK_TIMER) && patch -p1 < tests/faults/stuck_long_timer.patch
	cd $(STUCK_TIMER) && $(MAKE) rtl
	@echo "stuck-timer: running the self-test at code 3 at $(STUCK_TIMER_CORNERS)"
	-cd $(STUCK_TIMER) && $(SIGNOFF) sim signoff/pixel.toml selftest_long --corner $(STUCK_TIMER_CORNERS) --at hocode=3 --samples 0 --schematic -j 2
	@missed=0; \
	for corner in $$(echo $(STUCK_TIMER_CORNERS) | tr , ' '); do \
		log=$$(echo $(STUCK_TIMER_RUNS)/$${corner}_hocode_3*/run.log); \
		figures=$$(grep -h -E "^(detected|pass) = " $$log 2>/dev/null | tr '\n' ' '); \
		if grep -q -E "^pass = 0$$" $$log 2>/dev/null; then \
			echo "stuck-timer: $$corner rejects the copy ($$figures)"; \
		elif grep -q -E "^pass = " $$log 2>/dev/null; then \
			echo "stuck-timer: MISS at $$corner, the self-test passes a pixel whose code-3 timer is stuck ($$figures)"; missed=1; \
		else \
			echo "stuck-timer: MISS at $$corner, the bench printed no verdict"; missed=1; \
		fi; \
	done; \
	exit $$missed

# Plots for the datasheet
# The target needs matplotlib, which CI does not use. The event run writes
# its raw file in ASCII only when SPICE_ASCIIRAWFILE is set, because the deck
# leaves ngspice's file type alone. The corner plot reads the last sign-off run,
# and the count-rate plot its model bench at tt and the record of count-loss.
PLOTS_EVENT = build/plots/event
PLOTS_VALUES = build/signoff/pixel/spec/values.csv
PLOTS_MODEL = build/signoff/pixel/spec/model/tt/command.log

plots: layout
	@test -f $(PLOTS_VALUES) || { echo "plots: $(PLOTS_VALUES) is missing, run make signoff first"; exit 1; }
	@test -f $(PLOTS_MODEL) || { echo "plots: $(PLOTS_MODEL) is missing, run make signoff first"; exit 1; }
	@echo "plots: running the event bench at tt into $(PLOTS_EVENT)"
	rm -rf $(PLOTS_EVENT)
	SPICE_ASCIIRAWFILE=1 $(SIGNOFF) sim signoff/pixel.toml event --corner tt --samples 0 --out $(PLOTS_EVENT)
	$(PYTHON) doc/plots.py event $(PLOTS_EVENT)/spec/event/tt/event.raw doc/event_waveforms.png
	$(PYTHON) doc/plots.py corners $(PLOTS_VALUES) signoff/pixel.limits.toml doc/corner_timing.png
	$(PYTHON) doc/plots.py countrate $(PLOTS_MODEL) doc/count_loss_points.csv doc/count_rate.png --values $(PLOTS_VALUES)

# Self-test bench around the pixel model, and the reset test, in Icarus
logic:
	$(PYTHON) benches/logic/run.py logic
	$(PYTHON) benches/logic/run.py reset

# Self-test through the stock OpenROAD flow, into build/flow
flow:
	bash flow/run.sh

# Count rate under random photons, on transistors and from the model
# The model bench at tt gives the model's parameters and the netlist for the
# photon trains, so both sides see the same extracted core.
COUNT_LOSS = build/count_loss

count-loss: layout
	$(SIGNOFF) sim signoff/pixel.toml model --corner tt --samples 0 --out $(COUNT_LOSS)
	OPENBLAS_NUM_THREADS=1 $(PYTHON) benches/model/count_loss.py $(COUNT_LOSS)/spec/model/tt doc/count_loss_points.csv
