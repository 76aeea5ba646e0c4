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
MAGICRC := $(PDK_ROOT)/$(KIT)/libs.tech/magic/$(KIT).magicrc
export PDK_ROOT

CELLS := $(sort $(basename $(notdir $(wildcard cells/*.tcl))))
BAMRES := $(wildcard bamres/*.tcl) layout/build_cells.tcl
AREAS := $(CELLS:%=$(BUILD)/area/%.area)
RINGS := $(CELLS:%=$(BUILD)/rings/%.json)
APT_PACKAGES := patch rsync tcllib
VENV := $(BUILD)/venv

.PHONY: all deps views layouts test check-rings check signoff areas pending lock sizing clean

all: deps layouts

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
	@for tool in $(MAGIC) $(SIGNOFF) tclsh netgen klayout ngspice; do \
	    command -v $$tool >/dev/null || { echo "deps: $$tool is not on PATH"; exit 1; }; \
	done
	@test -f $(MAGICRC) || { echo "deps: no Magic set-up for kit $(KIT) under $(PDK_ROOT)"; exit 1; }
	@$(PYTHON_EXE) -c 'import klayout.db' || { echo "deps: $(PYTHON_EXE) has no klayout module"; exit 1; }

$(VENV)/.installed: requirements.txt
	@echo "deps: Python venv in $(VENV)"
	@$(PYTHON) -m venv $(VENV)
	@$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

# Build every cell of cells/
views: $(AREAS)

layouts: views
	@cat $(AREAS) | awk '{printf "area: %-12s %8s x %-8s um  %12s um2\n", $$1, $$3, $$5, $$7}'

$(BUILD)/area/%.area: cells/%.tcl $(BAMRES)
	@BAMRES_CELLS=$< BAMRES_KIT=$(KIT) BAMRES_BUILD=$(BUILD) \
	    $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/build_cells.tcl </dev/null \
	    >$(BUILD)/$*.build.log 2>&1 || { grep '^bamres:' $(BUILD)/$*.build.log >&2; exit 1; }
	@grep '^bamres: built' $(BUILD)/$*.build.log

$(AREAS): | $(BUILD)

$(BUILD):
	@mkdir -p $@

# Unit tests, then the sizing study's tests
test: views
	@tclsh tests/run.tcl
	@PDK_ROOT=$(PDK_ROOT) $(VENV)/bin/python -m pytest -v -p no:cacheprovider sizing/tests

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
	@tclsh checks/area_report.tcl $(BUILD)/signoff/bamres/report.json $(AREAS)

pending:
	@echo "pending: open rows of signoff/pending"
	@grep -v '^\s*$$' signoff/pending

timed = start=$$(date +%s); $(1); status=$$?; \
	echo "time $(2): $$(( $$(date +%s) - start )) s"; [ $$status = 0 ]

check:
	@$(call timed,$(MAKE) --no-print-directory deps,deps)
	@$(call timed,$(MAKE) --no-print-directory layouts,layouts)
	@$(call timed,$(MAKE) --no-print-directory test,test)
	@$(call timed,$(MAKE) --no-print-directory check-rings,check-rings)
	@$(call timed,$(MAKE) --no-print-directory signoff,signoff); status=$$?; \
	    $(MAKE) --no-print-directory pending; [ $$status = 0 ]
	@$(call timed,$(MAKE) --no-print-directory areas,areas)

# Copy the locked files, at a desk only
lock:
	rsync -rl --chmod=Du+w,Fu+w --exclude pending ../shared/lock/ .

clean:
	rm -rf $(BUILD)
