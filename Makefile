PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BUILD := build

LEAVES := ishp_bias ishp_input ishp_classab ishp_output ishp_lvlshift
NETLISTS := $(LEAVES:%=$(BUILD)/xschem/%.spice)

.PHONY: all netlists ctrl clean

all: netlists ctrl

# NETLISTS
netlists: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) $<
	@test -s $@

# CONTROL LOGIC
CTRL_SOURCES := rtl/ishp_ctrl.sv tb/ishp_ctrl_cosim.sv

ctrl: $(BUILD)/ctrl/ishp_ctrl.vvp

$(BUILD)/ctrl/ishp_ctrl.vvp: $(CTRL_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -s ishp_ctrl_cosim -o $@ $(CTRL_SOURCES)

clean:
	rm -rf $(BUILD)
