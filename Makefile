# eftune: two commands on a new machine, make and make test

PYTHON3 ?= python3.11
VENV := .venv
PYTHON := $(VENV)/bin/python
# run the package from this tree, also in the copies that signoff plants faults in
EFTUNE := PYTHONPATH=$(CURDIR) $(PYTHON) -m eftune.cli
CELLS := INVX1 BUFX2 TAP FILL1 DFFRX1 DFFSRX1
SIGNOFF := signoff/eftune.toml
CORNERS := tt_025C_1v80,ss_100C_1v60
JOBS ?= $(shell nproc)

.PHONY: all setup layouts views-lef extract measure views views-update block fmax steps reference test pytest signoff ff pending clean

all: setup measure views block

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON3) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir -e '.[test]'
	touch $@

# .mag, GDS and LEF of every cell, from source
# The kit is checked before the old layouts are removed, so that a missing kit removes nothing.
layouts: setup
	@if [ -z "$$PDK_ROOT" ]; then echo "make layouts: PDK_ROOT is not set; it must name the folder that holds sky130A" >&2; exit 2; fi
	@if [ ! -d "$$PDK_ROOT/sky130A/libs.tech" ]; then echo "make layouts: PDK_ROOT=$$PDK_ROOT holds no sky130A" >&2; exit 2; fi
	rm -rf build/mag build/gds build/lef
	for cell in $(CELLS); do $(EFTUNE) build $$cell || exit 1; done
	$(EFTUNE) lef $(CELLS)

# netlists with parasitics of every cell, once, before any ngspice session
extract: layouts
	$(EFTUNE) extract -j $(JOBS)

# figures of every characterised cell at both corners, sessions in parallel
measure: extract
	$(EFTUNE) measure --all --corners $(CORNERS)

# Liberty at both corners, Verilog and datasheets, into build/views
views: extract
	$(EFTUNE) views --corners $(CORNERS)

# copies the rebuilt views into the committed ones
views-update:
	mkdir -p views/lib views/verilog views/datasheets
	cp build/views/lib/*.lib views/lib/
	cp build/views/verilog/*.v views/verilog/
	cp build/views/datasheets/*.md views/datasheets/

# the specification's third corner: its Liberty under build/ff, and signoff with it
ff: extract
	$(EFTUNE) views --corners ff_n40C_1v95 --out build/ff
	signoff run signoff/eftune-ff.toml; status=$$?; cat signoff/pending; exit $$status

# the test block: Yosys, OpenROAD and the GDS into build/johnson8, then OpenSTA at tt and ss
block: layouts
	$(EFTUNE) block johnson8 -j $(JOBS)

# the shortest clock period of the routed block from ngspice, beside OpenSTA's
fmax:
	$(EFTUNE) fmax johnson8

# every bench at 1, 2 and 5 ps at tt, to show that each bench's own step is fine enough
steps: extract
	$(EFTUNE) steps --corner tt_025C_1v80 --steps 1,2,5

# DFFRX1's fixed points at a 1 ps step, and runs/reference/DFFRX1.md beside the Liberty of TODAY
# and the committed one (not in CI: about an hour on two cores)
TODAY ?= 2319949
reference: extract
	$(EFTUNE) reference DFFRX1 --corners $(CORNERS)
	$(EFTUNE) reference DFFRX1 --corners $(CORNERS) --report --today $(TODAY)

# copies the rebuilt LEF into the committed views
views-lef: layouts
	cp build/lef/*.lef views/lef/

# the pending list is printed last, whatever signoff said
test: setup
	$(MAKE) extract
	$(EFTUNE) block johnson8 -j $(JOBS)
	$(PYTHON) -m pytest -q
	$(EFTUNE) fmax johnson8
	$(EFTUNE) measure --all --corners $(CORNERS)
	$(EFTUNE) views --corners $(CORNERS)
	signoff run $(SIGNOFF); status=$$?; cat signoff/pending; exit $$status

pytest: setup extract
	$(EFTUNE) block johnson8 -j $(JOBS)
	$(PYTHON) -m pytest -q

signoff: layouts
	signoff run $(SIGNOFF)

pending:
	cat signoff/pending

clean:
	rm -rf build
