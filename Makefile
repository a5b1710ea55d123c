CORNER ?= typ
MODE ?= cancel
TONES ?=
PYTHON ?= python3

SCHEMATICS := $(wildcard xschem/clorail_*.sch)
NETLISTS := $(SCHEMATICS:xschem/%.sch=build/netlist/%.spice)

.PHONY: all netlist layout layout-png pex test check loop vco psr model mux mux-cell pump logic flow crossings signoff plots datasheet clean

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
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/clorail_osc.py

pex: netlist layout $(PACKAGES)
	signoff extract signoff/clorail_osc.toml -D merged= --to build/extracted/magic clorail_osc
	$(PYTHON) tools/merge_fingers.py build/extracted/magic/clorail_osc.spice build/extracted/clorail_osc.merged.spice

test: netlist $(PACKAGES)
	$(PYTHON) -m pytest -q tests

loop: pex
	signoff sim signoff/clorail.toml loop --corner $(CORNER)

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

mux-cell: netlist $(PACKAGES)
	signoff sim signoff/clorail.toml mux_cell --corner $(CORNER)

logic: $(PACKAGES)
	$(PYTHON) -m benches.logic

flow: $(PACKAGES)
	signoff sim signoff/clorail.toml flow --corner typ

crossings: pex
	$(PYTHON) tools/crossings.py

# the two configurations run side by side; the oscillator's log is printed after the loop's
signoff: pex
	signoff run signoff/clorail_osc.toml > build/signoff-clorail_osc.log 2>&1 & osc=$$!; \
	signoff run signoff/clorail.toml; loop=$$?; \
	wait $$osc; osc=$$?; cat build/signoff-clorail_osc.log; \
	test $$loop -eq 0 && test $$osc -eq 0

check: test signoff

plots: $(PACKAGES)
	$(PYTHON) tools/plots.py

datasheet: $(PACKAGES)
	$(PYTHON) tools/datasheet.py

layout-png: layout
	$(PYTHON_EXE) tools/layout_png.py

clean:
	rm -rf build
