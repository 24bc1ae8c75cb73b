VENV ?= .venv
PYTHON := $(VENV)/bin/python
export PDK_ROOT ?= /opt/pdk

CELLS := m1_pair
NETLISTS := gm_triode gm_bias gmcell
GENERATORS := $(wildcard design/gmcell/*.py) $(wildcard sevstack/*.py)

.DELETE_ON_ERROR:

.PHONY: gmcell test drawn signoff hand optable nodeset bench-times startup-check venv views clean

gmcell: venv $(foreach cell,$(CELLS),build/$(cell)/$(cell).gds) $(foreach cell,$(NETLISTS),build/$(cell)/$(cell).spice)

venv: $(VENV)/.ready

$(VENV)/.ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

build/m1_pair/m1_pair.gds: design/gmcell/m1_pair.py $(wildcard sevstack/*.py) | venv
	$(PYTHON) design/gmcell/m1_pair.py --out build/m1_pair

# Schematic netlists, written from the descriptions before any layout exists
$(foreach cell,$(NETLISTS),build/$(cell)/$(cell).spice): build/%.spice: $(GENERATORS) | venv
	$(PYTHON) design/gmcell/$(notdir $*).py --out $(dir $@)

views: gmcell
	cp build/m1_pair/m1_pair.spice build/m1_pair/m1_pair.lef views/
	cp $(foreach cell,$(NETLISTS),build/$(cell)/$(cell).spice) views/

test: | venv
	$(PYTHON) -m pytest -q tests

# Own check of the built GDS. It does not remake the cells, so that a planted
# fault is judged as it lies.
drawn: | venv
	@status=0; for cell in $(CELLS); do \
	    $(PYTHON) -m sevstack.drawn design/gmcell/$$cell.py build/$$cell/$$cell.gds || status=1; \
	done; exit $$status

# Hand sizing report, from its own ngspice runs under build/hand. It takes a few minutes on
# eight cores, so CI runs only its tests.
hand: | venv
	$(PYTHON) design/gmcell/hand.py --build build/hand --out doc/hand_sizing.md

# Operating point of every device at tt_27 and VTUNE = 20 mV, for the device table of doc/gmcell.md
optable: build/gmcell/gmcell.spice
	mkdir -p build/optable
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/optable/
	{ echo '* device table of gmcell at tt_27'; echo '.lib cornerMOShv.lib mos_tt'; echo '.temp 27'; \
	  echo '.include ../gmcell/gmcell.spice'; tail -n +2 design/gmcell/optable.cir; } > build/optable/deck.cir
	cd build/optable && HOME=$$PWD PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b deck.cir > ngspice.log 2>&1
	sed -n '/^device /,/^Note/p' build/optable/ngspice.log | grep -v '^Note' | tee build/optable/optable.txt

# Full nodesets of gmcell for the benches, from converged operating points at tt_27. Commit the
# benches/*.nodeset files it writes.
nodeset: build/gmcell/gmcell.spice
	$(PYTHON) benches/nodeset.py --netlist build/gmcell/gmcell.spice --build build/nodeset

# Run time of each bench at each corner, from the run folders of the last signoff run
RUNS ?= build/signoff/gmcell
bench-times:
	python3 benches/bench_times.py $(RUNS)

# Startup bench at one corner, the own check that the start-up faults must fail
STARTUP_CORNER ?= tt_27
startup-check: gmcell
	signoff sim signoff/gmcell.toml startup --corner $(STARTUP_CORNER) --schematic
	$(PYTHON) benches/startup_check.py build/signoff/gmcell.sim.startup/spec

signoff: gmcell
	signoff run signoff/gmcell.toml

clean:
	rm -rf build
