# ==============================================================================
# Makefile  Build, sign-off and tests of the skid-pad library
# ==============================================================================

FLOW    := tclsh flow/flow.tcl
CONFIG  := signoff/skidpad.toml

.PHONY: qa test setup unit template netlist layout lef extract char views signoff wide-space metal-option resistance kit-compare gates package receiver clean

# ------------------------------------------------------------------------------
# Main job and tests
# ------------------------------------------------------------------------------

qa: setup char
	tclsh flow/wide_space.tcl $$($(FLOW) cells)
	tclsh flow/metal_option.tcl
	signoff run $(CONFIG)

test: setup
	tclsh flow/test.tcl

setup:
	bash flow/setup.sh

unit:
	tclsh tests/all.tcl

# ------------------------------------------------------------------------------
# Flow steps
# ------------------------------------------------------------------------------

template:
	$(FLOW) template

netlist:
	$(FLOW) netlist

layout: template
	$(FLOW) layout

lef: layout
	$(FLOW) lef

extract: netlist lef
	$(FLOW) extract

char: extract
	$(FLOW) char

views: lef char
	$(FLOW) views

kit-compare: extract
	tclsh char/kit_compare.tcl

package: extract
	tclsh benches/package/package.tcl
	tclsh benches/package/hand.tcl

receiver: extract
	tclsh benches/receiver/receiver.tcl

resistance: layout
	tclsh char/resistance.tcl $$($(FLOW) cells)

gates: extract
	tclsh benches/gates/gates.tcl
	tclsh benches/gates/hand.tcl

wide-space: layout
	tclsh flow/wide_space.tcl $$($(FLOW) cells)

metal-option: layout
	tclsh flow/metal_option.tcl

signoff: char
	signoff run $(CONFIG)

clean:
	rm -rf build
