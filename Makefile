# LNA build, benches and recorded runs

PYTHON ?= python3
CONFIG := signoff/lna.toml
BENCHES := sp noise ripple supply top steps
CORNER ?= tt

.PHONY: all gmid test table ci cgate powerup-late powerup-pmirror layout layout-png clean

all: gmid test

# gm/ID tables of nfet_01v8 at the core's length
gmid:
	$(PYTHON) scripts/gmid.py --corner tt --temp 27 --length 0.15

test:
	$(PYTHON) -m pytest tests -q

# every bench at one corner, then the table of figures
table:
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; done
	$(PYTHON) scripts/results_table.py "signoff sim at $(CORNER)" \
		$(foreach bench,$(BENCHES),build/signoff/lna.sim.$(bench)/spec/values.csv)

ci:
	bash .ci/run

# drawn core, build/gds/lna_core.gds
layout:
	$(PYTHON) layout/lna_core.py build/gds/lna_core.gds

# picture of the drawn core for the docs
layout-png: layout
	$(PYTHON) scripts/layout_png.py build/gds/lna_core.gds doc/lna_core_layout.png

# design bench for the compensation capacitors
cgate:
	signoff sim $(CONFIG) cgate --corner tt

# recorded run: IBIAS arriving 100 ns after VDD
powerup-late:
	signoff sim $(CONFIG) powerup_late --corner tt

# recorded run: IBIAS from a pfet_01v8 mirror on VDD at the slow cold corner
powerup-pmirror:
	signoff sim $(CONFIG) powerup_pmirror --corner ss_cold

clean:
	rm -rf build
