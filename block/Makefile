# fr_trng block flow

ROOT := $(abspath ..)
DESIGN := fr_trng
PLATFORM := ihp-sg13g2
CONFIG := $(CURDIR)/$(DESIGN)/config.mk
WORK := $(ROOT)/build/block
RESULTS := $(WORK)/results/$(PLATFORM)/$(DESIGN)/base
REPORT_LOG := $(WORK)/logs/$(PLATFORM)/$(DESIGN)/base/6_report.log
ANTENNA_DEF ?= $(RESULTS)/6_final.def
ANTENNA_REPORT ?= $(WORK)/reports/$(PLATFORM)/$(DESIGN)/base/antenna_check.rpt
NETLISTS := $(WORK)/netlists
SOURCE := $(DESIGN)/$(DESIGN).v
DONE := $(WORK)/$(DESIGN).done

CELLS := $(notdir $(basename $(sort $(wildcard $(ROOT)/lef/fr_*.lef))))
LEF := $(CELLS:%=$(ROOT)/lef/%.lef)
GDS := $(CELLS:%=$(ROOT)/build/gds/%.gds)
LIBS := $(ROOT)/lib/fickle_ring_tt.lib $(ROOT)/lib/fickle_ring_ss.lib
KIT_LEF = $(FLOW_HOME)/platforms/$(PLATFORM)/lef/sg13g2_tech.lef $(FLOW_HOME)/platforms/$(PLATFORM)/lef/sg13g2_stdcell.lef
INPUTS := $(SOURCE) $(wildcard $(DESIGN)/*.mk $(DESIGN)/*.tcl $(DESIGN)/*.sdc) \
          write_netlist.tcl liberty_check.tcl antenna_check.tcl Makefile $(ROOT)/fickle_ring/netcompare.py \
          $(LEF) $(GDS) $(LIBS)

PYTHON := $(firstword $(wildcard $(ROOT)/.venv/bin/python) python3)
ORFS = $(MAKE) --no-print-directory -C $(WORK) -f $(FLOW_HOME)/Makefile \
       DESIGN_CONFIG=$(CONFIG) WORK_HOME=$(WORK)

# write a stage's netlist from its database and compare it with the source
define compare
	@echo "== netcompare after $(1)"
	STAGE_ODB=$(RESULTS)/$(2).odb STAGE_NETLIST=$(NETLISTS)/$(2).v \
	  openroad -no_init -no_splash -exit write_netlist.tcl > $(NETLISTS)/$(2).log 2>&1 \
	  || { cat $(NETLISTS)/$(2).log; echo "openroad could not write the $(1) netlist" >&2; exit 1; }
	cd $(ROOT) && $(PYTHON) -m fickle_ring.netcompare $(SOURCE:%=block/%) $(NETLISTS)/$(2).v
endef

.PHONY: all flow antenna-check clean FORCE

all: $(DONE)

# let the project's own rules decide whether a cell's GDS is current
$(GDS): FORCE
	$(MAKE) --no-print-directory -C $(ROOT) $(@:$(ROOT)/%=%)

# run the whole flow afresh, since ORFS rebuilds every stage after a copied netlist anyway
$(DONE): $(INPUTS)
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME is not set" >&2; exit 1; }
	@command -v openroad > /dev/null || { echo "openroad is not on PATH" >&2; exit 1; }
	rm -rf $(WORK)
	mkdir -p $(WORK) $(NETLISTS)
	@echo "== $(DESIGN) flow on $$(date -u '+%Y-%m-%d %H:%M') UTC, $$(nproc) cores on the machine"
	/usr/bin/time -f "== $(DESIGN) flow: %e s wall, %U s user + %S s system CPU" \
	  $(MAKE) --no-print-directory flow
	touch $@

flow:
	$(ORFS) synth
	$(call compare,synth,1_synth)
	$(ORFS) do-floorplan
	$(call compare,floorplan,2_floorplan)
	$(ORFS) do-place
	$(call compare,place,3_place)
	$(ORFS) do-cts
	$(call compare,cts,4_cts)
	$(ORFS) do-route
	$(call compare,route,5_route)
	$(ORFS) do-finish
	$(MAKE) --no-print-directory antenna-check
	$(ORFS) do-gds
	$(call compare,final,6_final)
	@echo "== netcompare of the flow's own 6_final.v"
	cd $(ROOT) && $(PYTHON) -m fickle_ring.netcompare $(SOURCE:%=block/%) $(RESULTS)/6_final.v
	@echo "== $(DESIGN) result"
	@grep -h "^Design area" $(REPORT_LOG) | tail -1
	@sed -n '/^Cell type report/,/^ *Total/p' $(REPORT_LOG)
	@echo "odb: $(RESULTS:$(ROOT)/%=%)/6_final.odb"
	@echo "gds: $(RESULTS:$(ROOT)/%=%)/6_final.gds"

# check the antennas of a routed DEF, by default the flow's final one
antenna-check:
	@echo "== antenna check of $(ANTENNA_DEF:$(ROOT)/%=%)"
	ANTENNA_LEFS="$(KIT_LEF) $(LEF)" ANTENNA_DEF=$(ANTENNA_DEF) ANTENNA_REPORT=$(ANTENNA_REPORT) \
	  /usr/bin/time -f "== antenna check: %e s wall, %U s user + %S s system CPU" \
	  openroad -no_init -no_splash -exit antenna_check.tcl

clean:
	rm -rf $(WORK)

FORCE:
