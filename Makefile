# Paths and tools
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
KIT := $(PDK_ROOT)/ihp-sg13g2
export KLAYOUT_PATH := $(KIT)/libs.tech/klayout

# The project's own package is run from this tree, never from the copy that the
# virtual environment knows, so a patched copy of the project builds with its own code.
export PYTHONPATH := $(CURDIR)
VENV := .venv
PYTHON := $(VENV)/bin/python
KUNLINE := $(PYTHON) -m kunline.cli
STAMP := $(VENV)/.installed

CELLS := gain_cell gate_term drain_term supply bias_gen splitter_core
LAID_OUT := gain_cell gate_term drain_term supply bias_gen
BENCHES := gain kick sp core_kick noise pd off ramp term p1db bias

SIZING := design/sizing.json kunline/sizing.py

# SIZING OF THE NETLISTS
# `make netlists` fills the netlists of design/sizing.json into build with the committed views of
# xschem/. Another sizing needs its own folder, e.g. `make netlists SIZING_FILE=study/sizing.json
# BUILD=build/study`, and gets the views of its section count in $(BUILD)/views, which xschem searches
# ahead of xschem/.
SIZING_FILE ?= design/sizing.json
BUILD ?= build
GENERATED := splitter_core splitter tb_core_kick tb_gain tb_kick
ifeq ($(SIZING_FILE)$(BUILD),design/sizing.jsonbuild)
VIEWS := xschem
XSCHEMRC := xschem/xschemrc
VIEW_STAMP :=
else ifeq ($(BUILD),build)
$(error give another sizing its own BUILD folder, so that build keeps the netlists of design/sizing.json)
else
VIEWS := $(BUILD)/views
XSCHEMRC := $(VIEWS)/xschemrc
VIEW_STAMP := $(VIEWS)/written
endif

# The sizer's fixed search; `make sizing-check` reruns it and must reproduce design/sizing.json
TARGET := design/target.toml
SIZER_TRIALS := 1000
SIZER_SEED := 1
SIZER := $(KUNLINE) size --target $(TARGET) --trials $(SIZER_TRIALS) --seed $(SIZER_SEED)

.PHONY: all venv netlists views layout summary pictures test pytest signoff clean sizing sizing-check

all: netlists layout summary

# VIRTUAL ENVIRONMENT
venv: $(STAMP)
$(STAMP): pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test,datasheet]'
	touch $@

# VIEWS OF THE SECTION COUNT
# Not part of `make`: the views in xschem/ are committed. Run it when kunline/views.py or lines.sections
# of design/sizing.json changes.
views: $(STAMP)
	$(KUNLINE) views --sizing design/sizing.json -o xschem

# xschem takes a symbol's schematic from the symbol's own folder, so the splitter symbol is copied
# next to the generated splitter schematic.
$(BUILD)/views/written: $(SIZING_FILE) kunline/views.py kunline/sizing.py xschem/splitter.sym xschem/xschemrc $(STAMP)
	$(KUNLINE) views --sizing $(SIZING_FILE) -o $(@D)
	cp xschem/splitter.sym $(@D)/
	printf '%s\n' 'source $(CURDIR)/xschem/xschemrc' \
	  'set XSCHEM_LIBRARY_PATH [file dirname [file normalize [info script]]]:$$XSCHEM_LIBRARY_PATH' > $(@D)/xschemrc
	touch $@

# NETLISTS
# xschem writes $(BUILD)/xschem; kunline fills in the sizing, so LVS sees plain numbers.
# Cells netlist as a .subckt for LVS, testbenches as plain decks.
define XSCHEM_NETLIST
@mkdir -p $(BUILD)/xschem $(HOME)/.xschem
xschem --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt $(if $(filter tb_%,$*),0,1)' \
  -n -s -q -x -o $(BUILD)/xschem -N $*.spice $< < /dev/null
@test -s $@ || { echo "xschem wrote no netlist for $<" >&2; exit 1; }
endef

netlists: $(CELLS:%=$(BUILD)/netlist/%.spice) $(BENCHES:%=$(BUILD)/bench/%.sp)

$(BUILD)/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) $(wildcard xschem/*.sch) xschem/xschemrc $(VIEW_STAMP)
	$(XSCHEM_NETLIST)

ifneq ($(VIEWS),xschem)
$(GENERATED:%=$(BUILD)/xschem/%.spice): $(BUILD)/xschem/%.spice: $(VIEWS)/%.sch $(wildcard xschem/*.sym) $(wildcard xschem/*.sch) $(VIEW_STAMP)
	$(XSCHEM_NETLIST)

$(GENERATED:%=$(VIEWS)/%.sch): $(VIEW_STAMP) ;
endif

$(BUILD)/netlist/%.spice: $(BUILD)/xschem/%.spice $(SIZING_FILE) kunline/sizing.py $(STAMP)
	$(KUNLINE) netlist $< -o $@ --sizing $(SIZING_FILE)

$(BUILD)/bench/%.sp: $(BUILD)/xschem/tb_%.spice $(SIZING_FILE) kunline/sizing.py $(STAMP)
	$(KUNLINE) netlist $< -o $@ --sizing $(SIZING_FILE)

# LAYOUT
# The kit's PyCell library writes preprocessed modules under fixed names in the
# temporary folder and deletes them after loading. Parallel KLayout runs sharing
# one folder delete each other's files, so each tree gives KLayout its own.
KLAYOUT_TMP := $(CURDIR)/build/tmp
KLAYOUT := TMPDIR=$(KLAYOUT_TMP) klayout

layout: $(LAID_OUT:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/draw.py $(SIZING)
	@mkdir -p build/gds $(KLAYOUT_TMP)
	$(KLAYOUT) -zz -r layout/$*.py -rd output=$@

# PICTURES FOR THE DESIGN NOTES
SCHEMATIC_PICTURES := splitter_core gate_term bias_gen
pictures: $(LAID_OUT:%=doc/%_layout.png) $(SCHEMATIC_PICTURES:%=doc/%_schematic.svg)

doc/%_schematic.svg: xschem/%.sch $(wildcard xschem/*.sym) xschem/xschemrc
	@mkdir -p $(HOME)/.xschem
	xschem --rcfile xschem/xschemrc --tcl 'set undo_type memory; set dark_colorscheme 0' \
	  -q -x --svg --plotfile $@ $< < /dev/null
	@test -s $@ || { echo "xschem wrote no picture for $<" >&2; exit 1; }

doc/%_layout.png: build/gds/%.gds layout/render.py
	@mkdir -p $(KLAYOUT_TMP)
	$(KLAYOUT) -zz -r layout/render.py -rd gds=$< -rd png=$@

# SIZING
# Not part of `make`: design/sizing.json is committed. Run it when the target, the model or the tables change.
# The deck of the committed sizing goes to its own folder, apart from the deck of sizing-check.
sizing: $(STAMP)
	$(SIZER) -o design/sizing.json --deck-folder build/sizer/design

sizing-check: $(STAMP)
	@mkdir -p build/sizer
	$(SIZER) -o build/sizer/sizing.json
	@diff -u design/sizing.json build/sizer/sizing.json || \
	  { echo "the sizer does not reproduce design/sizing.json (difference above)" >&2; exit 1; }

# REPORT OF THE LAST SIGN-OFF RUN
# Not part of `make`: histograms of the imbalance rows' mismatch samples, from signoff's values.csv.
.PHONY: report
report: $(STAMP)
	$(PYTHON) -m kunline.report

# DATASHEET
# Not part of `make`: CACE at every corner, or the built benches in plain ngspice if CACE fails.
# It writes doc/datasheet.rst and its plots, both committed, and names build/datasheet/splitter_tt.s3p.
.PHONY: datasheet
datasheet: netlists build/datasheet/splitter_tt.s3p $(STAMP)
	$(PYTHON) -m kunline.datasheet

# P1DB LONG SWEEP
# Not part of `make`: 21 powers with long windows at tt, to hold the p1db bench's short form against
# (about 20 minutes on one core). It writes build/p1db_sweep.
.PHONY: p1db-sweep
p1db-sweep: netlists $(STAMP)
	$(PYTHON) -m kunline.p1db_sweep

# GM/ID TABLES
# Not part of `make`: run it when the kit or the sweep changes. It writes data/gmid and doc/gmid.png, both committed.
.PHONY: tables
tables: $(STAMP)
	$(PYTHON) -m kunline.tables

# TOUCHSTONE OF THE TT SCHEMATIC
# Plain AC runs of the sp bench at tt, so the file does not rest on ngspice's own .sp.
build/datasheet/splitter_tt.s3p: build/bench/sp.sp signoff/splitter.limits.toml kunline/sparams.py kunline/corners.py $(STAMP)
	@mkdir -p build/datasheet
	$(PYTHON) -m kunline.sparams $< --corner tt -o $@

# SUMMARY
summary: netlists layout $(STAMP)
	$(PYTHON) -m kunline.summary

# TESTS AND SIGNOFF
test: all pytest sizing-check signoff

pytest: $(STAMP)
	$(PYTHON) -m pytest -q

signoff: netlists layout
	signoff run signoff/splitter.toml

clean:
	rm -rf build
