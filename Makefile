CORNER ?= typ
MODE ?= cancel
TONES ?=
PYTHON ?= python3
# decks that make crossings runs side by side, each ngspice on one thread
CROSSINGS_JOBS ?= 3

SCHEMATICS := $(wildcard xschem/clorail_*.sch)
NETLISTS := $(SCHEMATICS:xschem/%.sch=build/netlist/%.spice)
# the drawn blocks: each has its script layout/CELL.py and its configuration signoff/CELL.toml
DRAWN := $(sort $(basename $(notdir $(filter-out layout/draw.py,$(wildcard layout/clorail_*.py)))))
# a fault's build draws and extracts only its own block: make pex CELLS=clorail_lf
CELLS ?= $(DRAWN)
# every configuration but the loop's: the drawn blocks' and the tile top's
CONFIGS := $(filter-out clorail,$(sort $(basename $(notdir $(filter-out %.limits.toml,$(wildcard signoff/*.toml))))))
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all netlist layout layout-png pex test check loop cosim vco psr model mux mux-cell pump logic flow crossings signoff plots datasheet clean

all: netlist

# the Python packages of requirements.txt, installed once for every target that runs Python
PACKAGES := build/packages.stamp

$(PACKAGES): requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/xschemrc tools/netlist
	tools/netlist $< $@

layout:
	mkdir -p build/layout
	for cell in $(CELLS); do KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/$$cell.py || exit 1; done

# Magic's netlist of each drawn block, then its fingers merged into the netlist that the benches simulate
pex: netlist layout $(PACKAGES)
	for cell in $(CELLS); do \
	  signoff extract signoff/$$cell.toml -D merged= --to build/extracted/magic $$cell && \
	  $(PYTHON) tools/merge_fingers.py build/extracted/magic/$$cell.spice build/extracted/$$cell.merged.spice || exit 1; \
	done

test: netlist $(PACKAGES)
	$(PYTHON) -m pytest -q tests

# the whole loop on transistors from its preset start; sign-off takes the two-run form
loop: pex
	CLORAIL_LOOP=whole signoff sim signoff/clorail.toml loop --corner $(CORNER) --out build/signoff/loop-whole-$(CORNER)

# a cold start of the tile top on transistors with clorail_ctrl co-simulated in Icarus; hours of one
# ngspice thread, so it is no row and not part of check
cosim: pex
	$(PYTHON) -m benches.cosim --corner $(CORNER)

vco: pex
	signoff sim signoff/clorail.toml vco --corner $(CORNER)

psr: pex
	CLORAIL_TONES="$(TONES)" signoff sim signoff/clorail.toml psr_$(MODE) --corner $(CORNER)

pump: pex
	signoff sim signoff/clorail.toml pump --corner $(CORNER)

model: pex
	signoff sim signoff/clorail.toml model --corner $(CORNER)

mux: pex
	signoff sim signoff/clorail.toml mux --corner $(CORNER)

mux-cell: pex
	signoff sim signoff/clorail.toml mux_cell --corner $(CORNER)

logic: $(PACKAGES)
	$(PYTHON) -m benches.logic

flow: $(PACKAGES)
	signoff sim signoff/clorail.toml flow --corner typ

crossings: pex
	$(PYTHON) tools/crossings.py --jobs $(CROSSINGS_JOBS)

# the other configurations run beside the loop's, one after another; their logs are printed after the loop's
signoff: pex
	( status=0; for name in $(CONFIGS); do \
	    signoff run signoff/$$name.toml > build/signoff-$$name.log 2>&1 || status=1; \
	  done; exit $$status ) & blocks=$$!; \
	signoff run signoff/clorail.toml; loop=$$?; \
	wait $$blocks; blocks=$$?; \
	for name in $(CONFIGS); do cat build/signoff-$$name.log; done; \
	test $$loop -eq 0 && test $$blocks -eq 0

check: test signoff

plots: $(PACKAGES)
	$(PYTHON) tools/plots.py

datasheet: $(PACKAGES)
	$(PYTHON) tools/datasheet.py

layout-png: layout
	$(PYTHON_EXE) tools/layout_png.py

clean:
	rm -rf build
