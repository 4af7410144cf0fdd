# fickle-ring build

CELLS := fr_c2_1 fr_strs_1
VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/fickle_ring.toml

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)

# each stage of 'make check' prints its wall and CPU time
STAGE = /usr/bin/time -f "== stage $(1): %e s wall, %U s user + %S s system CPU"
SUBMAKE = $(MAKE) --no-print-directory

.PHONY: all cells lef extract block views template test unit signoff check clean

all: cells lef extract block

$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

cells: $(GDS)
lef: $(LEF)
extract: $(EXTRACTED)

# place and route fr_trng into build/block
block: cells
	$(SUBMAKE) -C block

build/gds/%.gds: cells/%.py fickle_ring/layout.py fickle_ring/celement.py fickle_ring/draw.py fickle_ring/bands.py fickle_ring/gds.py template/template.toml $(VENV)/.installed
	$(PYTHON) -m fickle_ring.draw $*

build/lef/%.lef: build/gds/%.gds fickle_ring/lef.py fickle_ring/gds.py
	$(PYTHON) -m fickle_ring.lef $*

build/extracted/%.spice: build/gds/%.gds cells/%.spice $(CONFIG)
	signoff extract $(CONFIG) $*

# copy rebuilt abstracts over the committed ones
views: $(LEF)
	cp $(LEF) lef/

# regenerate the template table from the kit
template: $(VENV)/.installed
	$(PYTHON) -m fickle_ring.template --out template/template.toml

test: all
	$(SUBMAKE) unit

unit: $(VENV)/.installed
	$(PYTHON) -m pytest

signoff: all
	signoff run $(CONFIG)

check:
	@$(call STAGE,install) $(SUBMAKE) $(VENV)/.installed
	@$(call STAGE,draw and extract) $(SUBMAKE) cells lef extract
	@$(call STAGE,place and route) $(SUBMAKE) block
	@$(call STAGE,unit tests) $(SUBMAKE) unit
	@$(call STAGE,signoff run) signoff run $(CONFIG)
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
