# ----------------------------------------------------------------------------
# Makefile   build, simulate and sign off the Hall front end
# ----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
PDK      := ihp-sg13g2
export PDK_ROOT PDK
SHELL    := /bin/bash

BUILD    := build
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS    := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix $(BUILD)/xschem/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlists model logic sim test clean

all: netlists model logic

# Leaf cells
netlists: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(abspath $(@D)) -N $(notdir $@) $<
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit $* into $@"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { grep 'IS MISSING' $@; rm -f $@; exit 1; }

# Plate model
model: $(BUILD)/hall_plate.osdi

$(BUILD)/hall_plate.osdi: va/hall_plate.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# Checks
# One conversion at the typical corner, through the sign-off tool's own rig.
sim: all
	signoff sim signoff/hall_afe.toml slope --corner tt_3v3_27c

test: all
	tclsh tests/run_tests.tcl
	@mkdir -p $(BUILD)
	signoff run signoff/hall_afe.toml 2>&1 | tee $(BUILD)/signoff.log; status=$${PIPESTATUS[0]}; \
	echo "signoff/pending:"; grep -v '^[[:space:]]*\(#\|$$\)' signoff/pending; exit $$status

clean:
	rm -rf $(BUILD)

# Phase sequencer
logic: $(BUILD)/hall_seq.vvp

$(BUILD)/hall_seq.vvp: rtl/hall_seq.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s hall_seq -o $@ $<
