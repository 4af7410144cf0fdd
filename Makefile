# fickle-ring build

CELLS := fr_c2_1 fr_strs_1 fr_c2r_1 fr_strsr_1 fr_strss_1 fr_c2_2 fr_c2s_1 fr_c3_1
# cells with a clock, drawn, abstracted, extracted and netlisted like CELLS
CLOCKED := fr_detff_1
DRAWN := $(CELLS) $(CLOCKED)
VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/fickle_ring.toml

CORNERS := tt ss
WORKERS ?= 4

GDS := $(DRAWN:%=build/gds/%.gds)
LEF := $(DRAWN:%=build/lef/%.lef)
EXTRACTED := $(DRAWN:%=build/extracted/%.spice)
FIGURES := build/characterise/figures.json
CONSTRAINTS := build/constraints/constraints.json
LIBS := $(CORNERS:%=build/lib/fickle_ring_%.lib)
VERILOG := $(DRAWN:%=build/verilog/%.v)
CDL := build/cdl/fickle_ring.cdl
# kit forms of the library's C-elements, one report each, and the cells set beside them
KIT_FORMS := c2_2 c2_2_nor c2_2_aoi c2s_1 c3_1
KIT_REPORTS := $(KIT_FORMS:%=build/reports/kit_%_tt.txt)
COMPARED := fr_c2_1 fr_c2_2 fr_c2s_1 fr_c3_1
REPORTS := build/reports/arcs.txt build/reports/kit_celement_tt.txt $(KIT_REPORTS) build/reports/kit_compare_tt.txt build/reports/constraints.txt
RELEASE_CELLS := fr_c2r_1 fr_strsr_1 fr_strss_1 fr_c2s_1
DETFF_NETLIST ?= build/extracted/fr_detff_1.spice
KIT_SPICE = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
BLOCK_SCHEMATIC := build/schematic/fr_trng.spice
BLOCK_RESULTS := build/block/results/ihp-sg13g2/fr_trng/base
SDF := $(CORNERS:%=build/sdf/fr_trng_%.sdf)

# each stage of 'make check' prints its wall and CPU time
STAGE = /usr/bin/time -f "== stage $(1): %e s wall, %U s user + %S s system CPU"
SUBMAKE = $(MAKE) --no-print-directory

.PHONY: all cells lef extract constraints liberty verilog cdl reports block sdf views template test unit reset-state signoff check bench-times fifo-budget fifo-test clean

all: cells lef extract liberty verilog cdl reports block sdf

$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

cells: $(GDS)
lef: $(LEF)
extract: $(EXTRACTED)

constraints: $(CONSTRAINTS)
liberty: $(LIBS)
verilog: $(VERILOG)
cdl: $(CDL)
reports: $(REPORTS)

# place and route fr_trng into build/block
block: cells $(BLOCK_SCHEMATIC)
	$(SUBMAKE) -C block

# SDF of the routed fr_trng for Icarus, one file a corner
sdf: block
	$(SUBMAKE) $(SDF)

build/sdf/fr_trng_%.sdf: $(BLOCK_RESULTS)/6_final.v $(BLOCK_RESULTS)/6_final.spef $(BLOCK_RESULTS)/6_final.sdc lib/fickle_ring_%.lib fickle_ring/sdf.py $(VENV)/.installed
	$(PYTHON) -m fickle_ring.sdf --corner $* --netlist $(BLOCK_RESULTS)/6_final.v \
	  --spef $(BLOCK_RESULTS)/6_final.spef --sdc $(BLOCK_RESULTS)/6_final.sdc --out $@

# schematic of fr_trng for its extraction, from the source netlist and never from the layout
$(BLOCK_SCHEMATIC): block/fr_trng/fr_trng.v fickle_ring/blockspice.py fickle_ring/netcompare.py $(DRAWN:%=cells/%.spice) $(VENV)/.installed
	$(PYTHON) -m fickle_ring.blockspice $< $@ $(DRAWN:%=--spice cells/%.spice) --spice $(KIT_SPICE)

build/gds/%.gds: cells/%.py fickle_ring/layout.py fickle_ring/celement.py fickle_ring/latch.py fickle_ring/draw.py fickle_ring/bands.py fickle_ring/gds.py template/template.toml $(VENV)/.installed
	$(PYTHON) -m fickle_ring.draw $*

build/lef/%.lef: build/gds/%.gds fickle_ring/lef.py fickle_ring/gds.py
	$(PYTHON) -m fickle_ring.lef $*

build/extracted/%.spice: build/gds/%.gds cells/%.spice $(CONFIG)
	signoff extract $(CONFIG) $*

$(FIGURES): $(EXTRACTED) cells/logic.toml fickle_ring/characterise.py fickle_ring/logic.py
	$(PYTHON) -m fickle_ring.characterise --workers $(WORKERS) --out $@ $(DRAWN)

# setup and hold of fr_detff_1 and the release windows, on extracted netlists unless
# DETFF_NETLIST names another one
$(CONSTRAINTS) build/reports/constraints.txt &: $(DETFF_NETLIST) $(RELEASE_CELLS:%=build/extracted/%.spice) cells/logic.toml fickle_ring/constraints.py fickle_ring/characterise.py fickle_ring/logic.py $(VENV)/.installed
	$(PYTHON) -m fickle_ring.constraints --workers $(WORKERS) --netlist fr_detff_1=$(DETFF_NETLIST) --out $(CONSTRAINTS) --report build/reports/constraints.txt

# take setup, hold and the release windows from the constraint bench
build/lib/fickle_ring_%.lib: $(FIGURES) $(CONSTRAINTS) fickle_ring/liberty.py $(DRAWN:%=lef/%.lef)
	$(PYTHON) -m fickle_ring.liberty --corner $* --figures $(FIGURES) --constraints $(CONSTRAINTS) --out $@

$(VERILOG) &: build/lib/fickle_ring_tt.lib build/lib/fickle_ring_ss.lib fickle_ring/verilog.py
	$(PYTHON) -m fickle_ring.verilog --lib $< --corner-lib ss=build/lib/fickle_ring_ss.lib --out build/verilog $(DRAWN)

$(CDL): $(DRAWN:%=cells/%.spice) fickle_ring/cdl.py $(VENV)/.installed
	$(PYTHON) -m fickle_ring.cdl --out $@ $(sort $(DRAWN:%=cells/%.spice))

build/reports/arcs.txt: $(LIBS) fickle_ring/arcreport.py
	$(PYTHON) -m fickle_ring.arcreport --out $@ $(LIBS)

build/reports/kit_celement_tt.txt: fickle_ring/kitref.py $(VENV)/.installed
	$(PYTHON) -m fickle_ring.kitref --out $@

$(KIT_REPORTS): build/reports/kit_%_tt.txt: fickle_ring/kitref.py $(VENV)/.installed
	$(PYTHON) -m fickle_ring.kitref --form fr_$* --out $@

build/reports/kit_compare_tt.txt: build/lib/fickle_ring_tt.lib fickle_ring/kitcompare.py fickle_ring/kitref.py $(VENV)/.installed
	$(PYTHON) -m fickle_ring.kitcompare --lib $< --out $@ $(COMPARED)

# copy rebuilt views over the committed ones
views: $(LEF) $(LIBS) $(VERILOG) $(CDL) $(REPORTS)
	mkdir -p lib verilog cdl reports
	cp $(LEF) lef/
	cp $(LIBS) lib/
	cp $(VERILOG) verilog/
	cp $(CDL) cdl/
	cp $(REPORTS) reports/

# regenerate the template table from the kit
template: $(VENV)/.installed
	$(PYTHON) -m fickle_ring.template --out template/template.toml

test: all
	$(SUBMAKE) unit

unit: $(VENV)/.installed
	$(PYTHON) -m pytest

# the FIFO testbench on the routed block with its SDF at tt and ss, as the early_request fault runs it
fifo-test: $(VENV)/.installed
	$(PYTHON) -m pytest -s tests/test_fifo_block.py

# the reset-state test of the block netlist alone, as the lost_token fault runs it
reset-state: $(VENV)/.installed
	$(PYTHON) -m pytest -s tests/test_reset_state.py::test_block_netlist

signoff: all
	signoff run $(CONFIG)

check:
	@$(call STAGE,install) $(SUBMAKE) $(VENV)/.installed
	@$(call STAGE,draw and extract) $(SUBMAKE) cells lef extract
	@$(call STAGE,constraint bench) $(SUBMAKE) constraints
	@$(call STAGE,characterise) $(SUBMAKE) liberty verilog cdl reports
	@$(call STAGE,place and route) $(SUBMAKE) block sdf
	@$(call STAGE,unit tests) $(SUBMAKE) unit
	@$(call STAGE,signoff run) signoff run $(CONFIG)
	@$(SUBMAKE) bench-times
	@$(call STAGE,ring estimate) $(PYTHON) -m fickle_ring.ringestimate --values build/signoff/fickle_ring/spec/values.csv
	@$(call STAGE,fifo estimate) $(PYTHON) -m fickle_ring.fifobudget --post-log build/signoff/fickle_ring/spec/fifo/tt/post.log
	@echo "== signoff/pending"
	@cat signoff/pending

# ngspice's own time of each run of the ring, sampler and fifo benches, which dominate the signoff run
bench-times:
	@for bench in ring sampler fifo; do for corner in $(CORNERS); do \
	  log=build/signoff/fickle_ring/spec/$$bench/$$corner/run.log; \
	  time=$$(sed -n 's/^Total analysis time (seconds) = *//p' $$log 2>/dev/null); \
	  test -n "$$time" || { echo "no ngspice time in $$log" >&2; exit 1; }; \
	  echo "== $$bench bench at $$corner: $$time s of ngspice analysis"; \
	done; done

# the FIFO's delay budget at the routed loads, from the Liberty files
fifo-budget: $(VENV)/.installed
	$(PYTHON) -m fickle_ring.fifobudget

clean:
	rm -rf build
