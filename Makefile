CONFIG ?= signoff/quadrature_modulator.toml
BENCH ?= modulator
CORNER ?= tt
PYTHON ?= python3
MAIN_OUT := build/main
# ten runs at once on eight cores, so that the five modulator and five test-mode transients start
# together rather than two of them waiting for a whole run
SIGNOFF_JOBS ?= 10

.PHONY: all tables loop logic sim modulator test pytest check pending clean

all: logic

include logic/build.mk

tables:
	$(PYTHON) design/tables.py

loop:
	$(PYTHON) model/loop.py

sim: logic
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# main job: the whole modulator at typical, with its output spectrum
modulator: logic
	signoff sim $(CONFIG) modulator --corner tt --out $(MAIN_OUT)
	$(PYTHON) benches/modulator_post.py --folder "$$(dirname $$(ls $(MAIN_OUT)/spec/modulator/*/bits.txt | head -n 1))" \
		--plot doc/modulator_spectrum_tt.png --title "modulator at tt, schematic, -6 dBFS at 150 kHz (make modulator)"

pytest:
	$(PYTHON) -m pytest -q

check: logic
	@status=0; for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		echo "signoff run $$config -j $(SIGNOFF_JOBS)"; signoff run $$config -j $(SIGNOFF_JOBS) || status=1; done; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

pending:
	@echo "open items (signoff/pending):"; cat signoff/pending

test: pytest check

clean:
	rm -rf build spec
