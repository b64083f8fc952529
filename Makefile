# MULCAS build

SPEC := specs/column_amp.spec
NAME := column_amp
BUILD := build/$(NAME)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LIB := $(wildcard lib/mulcas/*.tcl)

.PHONY: all size netlist layout update wiring test signoff clean

all: netlist layout

# Device fits and pixel follower drops at every corner
$(BUILD)/device.tcl: $(SPEC) signoff/$(NAME).limits.toml lib/mulcas/device.tcl lib/mulcas/ngspice.tcl
	bin/mulcas characterise $(SPEC)

# Sizes from the equations
$(BUILD)/sizes.tcl: $(BUILD)/device.tcl $(LIB) layout/$(NAME).wiring
	bin/mulcas size $(SPEC)

size: $(BUILD)/sizes.tcl

# Schematic and bench parameters into build/
netlist: $(BUILD)/sizes.tcl
	bin/mulcas netlist $(SPEC)

# Copy them over the committed views
update: $(BUILD)/sizes.tcl
	bin/mulcas netlist $(SPEC) --update

# Layout in Magic with the kit's generators
$(BUILD)/$(NAME).gds: $(BUILD)/sizes.tcl layout/$(NAME).tcl $(LIB)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$(NAME).tcl < /dev/null

layout: $(BUILD)/$(NAME).gds

# Keep the extracted capacitance on OUT for the next sizing
wiring:
	bin/mulcas wiring $(SPEC)

test: all
	tclsh tests/all.tcl

signoff:
	signoff run signoff/$(NAME).toml

clean:
	rm -rf build
