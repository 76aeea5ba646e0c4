# BAMRES build

SHELL := /bin/bash
.DEFAULT_GOAL := all

PDK_ROOT ?= /opt/pdk
KIT ?= sky130A
BUILD ?= build
MAGIC ?= magic
SIGNOFF ?= signoff
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
XSCHEM ?= xschem
MAGICRC := $(PDK_ROOT)/$(KIT)/libs.tech/magic/$(KIT).magicrc
export PDK_ROOT

CELLS := $(sort $(basename $(notdir $(wildcard cells/*.tcl))))
BAMRES := $(wildcard bamres/*.tcl) layout/build_cells.tcl
AREAS := $(CELLS:%=$(BUILD)/area/%.area)
BLOCKS := $(filter-out build_cells,$(sort $(basename $(notdir $(wildcard layout/*.tcl)))))
BLOCK_AREAS := $(BLOCKS:%=$(BUILD)/area/%.area)
RINGS := $(CELLS:%=$(BUILD)/rings/%.json) $(BLOCKS:%=$(BUILD)/rings/%.json)
XSCHEMRC := xschem/xschemrc
CELL_SYMBOLS := $(CELLS:%=$(BUILD)/xschem/cells/%.sym)
SCHEMATICS := $(sort $(basename $(notdir $(wildcard xschem/*.sch))))
NETLISTS := $(SCHEMATICS:%=$(BUILD)/xschem/%.spice)
APT_PACKAGES := patch rsync tcllib
VENV := $(BUILD)/venv
DATASHEETS := $(sort $(basename $(notdir $(wildcard cace/*.yaml))))
CACE_JOBS ?= 2
CACE_PARAMETERS ?= 4

.PHONY: all deps views layouts symbols schematics test cace check-rings check signoff areas pending lock sizing clean

all: deps layouts schematics

# Install what is missing
deps: $(VENV)/.installed
	@missing=""; \
	for package in $(APT_PACKAGES); do \
	    dpkg -s $$package >/dev/null 2>&1 || missing="$$missing $$package"; \
	done; \
	if [ -n "$$missing" ]; then \
	    echo "deps: installing$$missing"; \
	    sudo=""; [ "$$(id -u)" = 0 ] || sudo=sudo; \
	    $$sudo apt-get update -qq && $$sudo apt-get install -y -qq $$missing; \
	fi
	@for tool in $(MAGIC) $(SIGNOFF) tclsh netgen klayout ngspice $(XSCHEM); do \
	    command -v $$tool >/dev/null || { echo "deps: $$tool is not on PATH"; exit 1; }; \
	done
	@test -f $(MAGICRC) || { echo "deps: no Magic set-up for kit $(KIT) under $(PDK_ROOT)"; exit 1; }
	@$(PYTHON_EXE) -c 'import klayout.db' || { echo "deps: $(PYTHON_EXE) has no klayout module"; exit 1; }

$(VENV)/.installed: requirements.txt
	@echo "deps: Python venv in $(VENV)"
	@$(PYTHON) -m venv $(VENV)
	@$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

# Build every cell of cells/, then every block of layout/
views: $(AREAS) $(BLOCK_AREAS)

layouts: views
	@cat $(AREAS) $(BLOCK_AREAS) | awk '{printf "area: %-12s %8s x %-8s um  %12s um2\n", $$1, $$3, $$5, $$7}'

$(BUILD)/area/%.area: cells/%.tcl $(BAMRES)
	@BAMRES_CELLS=$< BAMRES_KIT=$(KIT) BAMRES_BUILD=$(BUILD) \
	    $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/build_cells.tcl </dev/null \
	    >$(BUILD)/$*.build.log 2>&1 || { grep '^bamres:' $(BUILD)/$*.build.log >&2; exit 1; }
	@grep '^bamres: built' $(BUILD)/$*.build.log

$(AREAS): | $(BUILD)

# A block's script draws it in Magic from the cells' parameter files. A crash
# can leave no bamres: line and a partial output, so both are seen to here.
ifneq ($(filter $(CELLS),$(BLOCKS)),)
$(error bamres: $(filter $(CELLS),$(BLOCKS)) named by both cells/ and layout/)
endif

$(BLOCK_AREAS): $(BUILD)/area/%.area: layout/%.tcl $(BAMRES) $(AREAS) | $(BUILD)
	@BAMRES_KIT=$(KIT) BAMRES_BUILD=$(BUILD) \
	    $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >$(BUILD)/$*.build.log 2>&1 \
	    && grep -q '^bamres: built' $(BUILD)/$*.build.log || { \
	    grep '^bamres:' $(BUILD)/$*.build.log >&2 || echo "bamres: $*: Magic stopped without a report, see $(BUILD)/$*.build.log" >&2; \
	    rm -rf $(BUILD)/mag/$*.mag $(BUILD)/gds/$*.gds $(BUILD)/spice/$*.spice $(BUILD)/area/$*.area \
	        $(BUILD)/rings/$*.json $(BUILD)/scratch/$*; \
	    exit 1; }
	@grep '^bamres: built' $(BUILD)/$*.build.log

$(BUILD):
	@mkdir -p $@

# Cell symbols for xschem, from the subcircuits that the build writes
symbols: $(CELL_SYMBOLS)

$(BUILD)/xschem/cells/%.sym: $(BUILD)/area/%.area xschem/cell_symbols.tcl
	@mkdir -p $(@D)
	@tclsh xschem/cell_symbols.tcl $(BUILD)/spice/$*.spice $@

# Netlist a schematic for LVS with the project's rc ($(1) schematic, $(2) netlist)
netlist = PDK_ROOT=$(PDK_ROOT) PDK=$(KIT) BAMRES_BUILD=$(BUILD) XSCHEM=$(XSCHEM) bash xschem/netlist.sh $(1) $(2)

# Netlists of the blocks' schematics, for LVS
schematics: $(CELL_SYMBOLS) $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym) $(CELL_SYMBOLS) $(XSCHEMRC) xschem/netlist.sh
	@$(call netlist,$<,$@)

# Schematics of the unit tests, netlisted by the tests themselves
$(BUILD)/xschem-cases/%.spice: tests/cases/xschem/%.sch $(wildcard tests/cases/xschem/*.sym) $(CELL_SYMBOLS) $(XSCHEMRC) xschem/netlist.sh
	@$(call netlist,$<,$@)

# Unit tests, then the sizing study's tests. The tcltest suites run beside
# pytest on the second core, and their log is printed when both have ended.
test: views schematics
	@tclsh tests/run.tcl >$(BUILD)/tcltest.log 2>&1 & tcl=$$!; \
	PDK_ROOT=$(PDK_ROOT) $(VENV)/bin/python -m pytest -v -p no:cacheprovider sizing/tests benches/tests; \
	status=$$?; wait $$tcl; tcl_status=$$?; cat $(BUILD)/tcltest.log; \
	echo "test: tcltest exit $$tcl_status, pytest exit $$status"; [ $$status = 0 ] && [ $$tcl_status = 0 ]

# CACE datasheets of the blocks, each on its own netlists and run path.
# The templates include the DUT netlist of their temperature from build/cace/NAME/dut,
# with res_xhigh_po corrected by benches.tempco, because CACE offers no hook for it.
# Each plan cace/NAME_LOOP.loopbreak of a block gives NAME_LOOP_T.spice, its copy with
# that loop broken, for a loop-gain bench. A list cace/NAME.uses names other netlists under
# build/ that the benches include, which go through the same correction into the dut folder.
# An entry extracted/CELL.spice is the layout's netlist from signoff extract, kept as
# CELL_extracted_T.spice beside the schematic's, for figures that the wiring sets.
# The ota benches include the bias netlists, so bias runs first in the sorted list. CACE exits non-zero when a result fails, which
# a datasheet with a listed miss (miss:cace:NAME:RESULT in signoff/pending) accepts once
# benches/cace_check.py has passed every other result and found each listed one failing.
# Parameters run side by side, and CACE's job count still holds the ngspice runs to
# CACE_JOBS, so a datasheet of single-run parameters keeps both cores busy.
cace: views schematics
	@mkdir -p "$$HOME/.xschem"
	@for name in $(DATASHEETS); do \
	    sheet=cace/$$name.yaml; folder=$(BUILD)/cace/$$name; \
	    temperatures=$$($(VENV)/bin/python -m benches.cace_check temperatures $$sheet) || exit 1; \
	    mkdir -p $$folder/dut; \
	    for temperature in $$temperatures; do \
	        $(VENV)/bin/python -m benches.tempco --temp $$temperature --res nom \
	            $(BUILD)/xschem/$$name.spice $$folder/dut/$${name}_$$temperature.spice || exit 1; \
	        for plan in cace/$${name}_*.loopbreak; do \
	            [ -f "$$plan" ] || continue; \
	            $(VENV)/bin/python -m benches.loopbreak $$plan $$folder/dut/$${name}_$$temperature.spice \
	                $$folder/dut/$$(basename $$plan .loopbreak)_$$temperature.spice >/dev/null || exit 1; \
	        done; \
	        for use in $$(grep -v -e '^#' -e '^ *$$' cace/$$name.uses 2>/dev/null); do \
	            stem=$$(basename $$use .spice); \
	            case $$use in extracted/*) \
	                $(SIGNOFF) extract signoff/bamres.toml $$stem >/dev/null || exit 1; \
	                stem=$${stem}_extracted;; \
	            esac; \
	            $(VENV)/bin/python -m benches.tempco --temp $$temperature --res nom \
	                $(BUILD)/$$use $$folder/dut/$${stem}_$$temperature.spice || exit 1; \
	        done; \
	    done; \
	    touch $$folder/start; \
	    echo "cace: $$sheet on $(CACE_JOBS) jobs, log in $$folder/cace.log"; \
	    PDK_ROOT=$(PDK_ROOT) PDK=$(KIT) $(VENV)/bin/cace $$sheet -s schematic -j $(CACE_JOBS) \
	        --parallel-parameters $(CACE_PARAMETERS) --no-progress-bar --run-path "$$(cd $$folder && pwd)" \
	        >$$folder/cace.log 2>&1; \
	    status=$$?; \
	    [ $$status = 0 ] || { tail -n 30 $$folder/cace.log; echo "cace: $$sheet: cace exited with status $$status" >&2; }; \
	    $(VENV)/bin/python -m benches.cace_check check $$sheet $$folder --since $$folder/start || exit 1; \
	    [ $$status = 0 ] || grep -q "^miss:cace:$$name:" signoff/pending || exit 1; \
	done

# Loop-filter sizing: writes the filter's parameter files and doc/sizing.md
sizing: deps
	@PDK_ROOT=$(PDK_ROOT) $(VENV)/bin/python -m sizing --out .

# Ring closure on the defining layers
check-rings: views
	@$(PYTHON_EXE) checks/ring_closure.py --gds $(BUILD)/gds $(RINGS)

# Sign-off, and the build's areas against the sign-off report
signoff: views
	@$(SIGNOFF) run signoff/bamres.toml

areas:
	@tclsh checks/area_report.tcl $(BUILD)/signoff/bamres/report.json $(AREAS) $(BLOCK_AREAS)

pending:
	@echo "pending: open rows of signoff/pending"
	@grep -v '^\s*$$' signoff/pending

timed = start=$$(date +%s); $(1); status=$$?; \
	echo "time $(2): $$(( $$(date +%s) - start )) s"; [ $$status = 0 ]

check:
	@$(call timed,$(MAKE) --no-print-directory deps,deps)
	@$(call timed,$(MAKE) --no-print-directory layouts,layouts)
	@$(call timed,$(MAKE) --no-print-directory test,test)
	@$(call timed,$(MAKE) --no-print-directory cace,cace)
	@$(call timed,$(MAKE) --no-print-directory check-rings,check-rings)
	@$(call timed,$(MAKE) --no-print-directory signoff,signoff); status=$$?; \
	    $(MAKE) --no-print-directory pending; [ $$status = 0 ]
	@$(call timed,$(MAKE) --no-print-directory areas,areas)

# Copy the locked files, at a desk only
lock:
	rsync -rl --chmod=Du+w,Fu+w --exclude pending ../shared/lock/ .

clean:
	rm -rf $(BUILD)
