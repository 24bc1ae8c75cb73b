VENV ?= .venv
PYTHON := $(VENV)/bin/python
export PDK_ROOT ?= /opt/pdk

CELLS := m1_pair

.PHONY: gmcell test drawn signoff hand venv views clean

gmcell: venv $(foreach cell,$(CELLS),build/$(cell)/$(cell).gds)

venv: $(VENV)/.ready

$(VENV)/.ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

build/m1_pair/m1_pair.gds: design/gmcell/m1_pair.py $(wildcard sevstack/*.py) | venv
	$(PYTHON) design/gmcell/m1_pair.py --out build/m1_pair

views: gmcell
	cp build/m1_pair/m1_pair.spice build/m1_pair/m1_pair.lef views/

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

signoff: gmcell
	signoff run signoff/gmcell.toml

clean:
	rm -rf build
