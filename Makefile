CONFIG ?= signoff/quadrature_modulator.toml
BENCH ?= modulator
CORNER ?= tt
PYTHON ?= python3
MAIN_OUT := build/main
# one and a half jobs a core, so that every long transient starts at once: with the trim banks the
# two whole-modulator runs that waited for a free core ended CI about an hour after the others began
SIGNOFF_JOBS ?= $(shell echo $$(( $$(nproc) * 3 / 2 )))

.PHONY: all tables loop logic logic-flow layout sim modulator modulator-diag trimmed crossed plots test pytest check pending clean

all: logic

include logic/build.mk

tables:
	$(PYTHON) design/tables.py

loop:
	$(PYTHON) model/loop.py

# first integrator, drawn by one magic script with the kit's device generators, and its netlist
# for simulation
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/integrator1_extracted.spice

build/layout/integrator1_extracted.spice: $(wildcard layout/*.tcl)
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/integrator1.tcl </dev/null
	test -s build/layout/integrator1.gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/extract.tcl </dev/null
	test -s $@

sim: logic layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# main job: the whole modulator at typical, with its output spectrum under build/main. signoff sim
# prints the bench's figures only at its end, so a watcher prints the transient's cycle count
# meanwhile. signoff sim exits non-zero when a row of the bench is missed at tt, so its verdict is
# printed and the spectrum is still drawn; a run that wrote no bit streams fails in the post script.
MAIN_RUN := $(MAIN_OUT)/spec/modulator/tt
modulator: logic layout
	@rm -f $(MAIN_RUN)/progress.txt; \
	$(PYTHON) benches/progress.py $(MAIN_RUN) --name "modulator at tt" --parent $$$$ & \
	signoff sim $(CONFIG) modulator --corner tt --out $(MAIN_OUT) || \
		echo "signoff sim: some rows of the modulator bench are missed or not measured at tt (above)"; \
	kill $$! 2>/dev/null; true
	$(PYTHON) benches/modulator_post.py --folder $(MAIN_OUT)/spec/modulator/tt \
		--plot $(MAIN_OUT)/modulator_spectrum_tt.png --title "modulator at tt, integrator1 extracted, -6 dBFS at 150 kHz, 2080 samples (make modulator)"

# one corner of the modulator transient with its decisions checked against y2, outside CI:
# DIAG_METHOD gear, trap or maxstep (0.1 ns step limit) tells the circuit from the integration
DIAG_METHOD ?= gear
DIAG_CORNER ?= tt
modulator-diag: logic layout
	$(PYTHON) benches/modulator_diag.py prepare --method $(DIAG_METHOD)
	signoff sim build/diag/diag.toml modulator_diag --corner $(DIAG_CORNER) --out build/diag/$(DIAG_METHOD)_$(DIAG_CORNER)

# the whole modulator at its trimmed code at both ends of the RC range, outside CI, each corner
# into its own folder under build/trimmed
trimmed: logic layout
	@mkdir -p build/trimmed; \
	signoff sim benches/trimmed.toml modulator_trimmed --corner ss_hot --out build/trimmed/ss_hot > build/trimmed/ss_hot.log 2>&1 & hot=$$!; \
	signoff sim benches/trimmed.toml modulator_trimmed --corner ff_cold --out build/trimmed/ff_cold > build/trimmed/ff_cold.log 2>&1 & cold=$$!; \
	wait $$hot; hot_status=$$?; wait $$cold; cold_status=$$?; \
	cat build/trimmed/ss_hot.log build/trimmed/ff_cold.log; test $$hot_status = 0 -a $$cold_status = 0

# each block's shortest bench, the test mode with its trim, and the whole modulator untrimmed and
# trimmed where the passives cross the transistors, outside CI; CROSSED_FLAGS may hold
# --bench NAME and --corner NAME to run fewer, and --jobs N to run N benches at once
crossed: logic layout
	$(PYTHON) benches/crossed.py $(CROSSED_FLAGS)

# test logic through the kit's OpenROAD flow, into build/flow
logic-flow:
	bash flow/run.sh

# datasheet curves from the model and from signoff's run folders: PLOT_SPEC is a spec folder of
# signoff run (test-mode logs) and LEVEL_CSV the model bench's SNDR table at the worst corner
PLOT_SPEC ?= build/signoff/quadrature_modulator/spec
PLOT_CORNER ?= ff_cold
plots:
	$(PYTHON) doc/plots.py ntf-stf
	$(PYTHON) doc/plots.py sndr-level $(PLOT_SPEC)/model/$(PLOT_CORNER)/sndr_vs_level.csv \
		--title "model at $(PLOT_CORNER), each corner's block parameters ($(PLOT_SPEC))"
	$(PYTHON) doc/plots.py test-mode $(PLOT_SPEC) --title "test mode, transistors with integrator1 extracted ($(PLOT_SPEC))"

pytest:
	$(PYTHON) -m pytest -q

# the configurations run side by side, each into its own log, printed in turn when all have ended
check: logic layout
	@mkdir -p build/check; configs=$$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); \
	for config in $$configs; do \
		name=$$(basename $$config .toml); rm -f build/check/$$name.status; \
		( signoff run $$config -j $(SIGNOFF_JOBS) > build/check/$$name.log 2>&1; echo $$? > build/check/$$name.status ) & \
	done; wait; status=0; \
	for config in $$configs; do \
		name=$$(basename $$config .toml); echo "signoff run $$config -j $(SIGNOFF_JOBS)"; cat build/check/$$name.log; \
		test "$$(cat build/check/$$name.status 2>/dev/null)" = 0 || status=1; \
	done; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

pending:
	@echo "open items (signoff/pending):"; cat signoff/pending

test: pytest check

clean:
	rm -rf build spec
