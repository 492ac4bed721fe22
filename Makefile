PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BUILD := build
CONFIG := signoff/ishpinbuffer.toml
CORNER ?= tt
PYTHON ?= python3

LEAVES := ishp_bias ishp_input ishp_classab ishp_output ishp_lvlshift
NETLISTS := $(LEAVES:%=$(BUILD)/xschem/%.spice)
DRAWN := ishp_core ishp_lvlshift
# The kit's PCell library writes a fixed file name into the temporary folder at start-up, so KLayout runs
# of two copies of the project at once must not share that folder.
KLAYOUT_TMP := $(abspath $(BUILD))/tmp
KLAYOUT := mkdir -p $(KLAYOUT_TMP) && TMPDIR=$(KLAYOUT_TMP) KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
           KLAYOUT_PYTHONPATH=$(abspath layout) klayout -zz
LAYOUT_SCRIPTS := $(filter-out layout/render.py,$(wildcard layout/*.py))
BENCHES := function iq step loop gbw gain linearity offset supply wake psrr sequence lvlshift powerdown shortcircuit \
           model logic flow

.PHONY: all setup netlists layout picture schematics plots datasheet sheet lvs ctrl stdcell test unit signoff pending crossings clean $(BENCHES)

all: netlists layout lvs ctrl stdcell

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest

# NETLISTS
netlists: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) $<
	@test -s $@

# LAYOUT
layout: $(DRAWN:%=$(BUILD)/gds/%.gds)

# Every cell is drawn by layout/CELL.py, which imports the helpers and the leaves it places.
$(BUILD)/gds/%.gds: layout/%.py $(LAYOUT_SCRIPTS)
	@mkdir -p $(@D)
	$(KLAYOUT) -r $<
	@test -s $@

# PICTURE OF THE MACRO FOR THE DOCUMENTS
picture: doc/ishp_core_layout.png

doc/ishp_core_layout.png: $(BUILD)/gds/ishp_core.gds layout/render.py
	$(KLAYOUT) -rd gds=$< -rd out=$@ -r layout/render.py

# LVS REFERENCE: THE LEAVES UNDER THE TOP, WITHOUT WIRE LOADS
lvs: $(BUILD)/lvs/ishp_core.spice

$(BUILD)/lvs/ishp_core.spice: $(NETLISTS) spice/ishp_core.spice
	@mkdir -p $(@D)
	cat $^ > $@

# CONTROL LOGIC
CTRL_SOURCES := rtl/ishp_ctrl.sv tb/ishp_ctrl_cosim.sv

ctrl: $(BUILD)/ctrl/ishp_ctrl.vvp

$(BUILD)/ctrl/ishp_ctrl.vvp: $(CTRL_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -s ishp_ctrl_cosim -o $@ $(CTRL_SOURCES)

# STANDARD CELLS OF THE SEQUENCER DECKS
# Run-time copies of the kit's transistor netlists, which the decks include by $ROOT, and of its layout,
# which signoff extracts.
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

stdcell: $(BUILD)/stdcell/sg13g2_stdcell.spice $(BUILD)/stdcell/sg13g2_stdcell.gds

$(BUILD)/stdcell/sg13g2_stdcell.spice: $(STDCELL)/spice/sg13g2_stdcell.spice
	@mkdir -p $(@D)
	cp $< $@

$(BUILD)/stdcell/sg13g2_stdcell.gds: $(STDCELL)/gds/sg13g2_stdcell.gds
	@mkdir -p $(@D)
	cp $< $@

# ONE BENCH AT ONE CORNER
$(BENCHES): all
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# PICTURES OF THE LEAF SCHEMATICS
# doc/*_schematic.png are generated from the schematics by this target.
SCHEMATIC_PICTURES := $(LEAVES:%=doc/%_schematic.png)

schematics: $(SCHEMATIC_PICTURES)

doc/%_schematic.png: xschem/%.sch doc/schematics.py
	@mkdir -p $(HOME)/.xschem
	$(PYTHON) doc/schematics.py $(PDK_ROOT) $< $@

# PLOTS AND DATASHEET, OUTSIDE CI
# The plots come from single-bench runs in folders of their own. The datasheet's tables come from the
# last full sign-off run of the models configuration.
PLOTS := $(BUILD)/plots

plots: all
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	signoff sim $(CONFIG) step --corner tt,ss_hot -j 2 --out $(PLOTS)/step
	signoff sim $(CONFIG) loop --corner ff_cold --at rl=1T --at vsel=1 --out $(PLOTS)/loop
	signoff sim $(CONFIG) linearity --corner tt,ss_hot -j 2 --out $(PLOTS)/linearity
	signoff sim $(CONFIG) model --corner ss_cold --out $(PLOTS)/model
	$(PYTHON) doc/plots.py step tt=$(PLOTS)/step/spec/step/tt ss_hot=$(PLOTS)/step/spec/step/ss_hot
	$(PYTHON) doc/plots.py loop "ff_cold, 30 pF alone, IN at VDD/2=$(PLOTS)/loop/spec/loop/ff_cold_rl_1T_vsel_1.0"
	$(PYTHON) doc/plots.py linearity tt=$(PLOTS)/linearity/spec/linearity/tt ss_hot=$(PLOTS)/linearity/spec/linearity/ss_hot
	$(PYTHON) doc/plots.py model ss_cold=$(PLOTS)/model/spec/model/ss_cold

datasheet:
	$(PYTHON) doc/datasheet.py

# The datasheet's tables and its Iq check, from the run that the test command has just made
sheet:
	$(PYTHON) doc/datasheet.py --output $(BUILD)/datasheet.md

# CROSSINGS, ONCE AND OUTSIDE CI
crossings: all
	$(PYTHON) tb/crossings.py

# TESTS AND SIGN-OFF
test: unit pending signoff sheet

unit:
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
