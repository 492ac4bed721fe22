PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BUILD := build
CONFIG := signoff/ishpinbuffer.toml
CORNER ?= tt
PYTHON ?= python3

LEAVES := ishp_bias ishp_input ishp_classab ishp_output ishp_lvlshift
NETLISTS := $(LEAVES:%=$(BUILD)/xschem/%.spice)
DRAWN := ishp_core ishp_lvlshift
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
BENCHES := function iq step loop gain linearity offset supply wake psrr sequence lvlshift powerdown shortcircuit

.PHONY: all setup netlists layout picture lvs ctrl test unit signoff pending crossings clean $(BENCHES)

all: netlists layout lvs ctrl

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

$(BUILD)/gds/%.gds: layout/ishp_core.py
	@mkdir -p $(@D)
	$(KLAYOUT) -rd cell=$* -r $<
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

# ONE BENCH AT ONE CORNER
$(BENCHES): all
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# CROSSINGS, ONCE AND OUTSIDE CI
crossings: all
	$(PYTHON) tb/crossings.py

# TESTS AND SIGN-OFF
test: unit pending signoff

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
