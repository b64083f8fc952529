# Column amplifier steps

# Sources each step reads, so a change redoes only the steps after it
READ := lib/mulcas/mulcas.tcl lib/mulcas/spec.tcl lib/mulcas/kit.tcl lib/mulcas/corners.tcl $(BLOCK)/block.tcl
CORE := $(READ) lib/mulcas/cli.tcl $(BLOCK)/cli.tcl
CHARACTERISE := $(READ) lib/mulcas/device.tcl lib/mulcas/ngspice.tcl
SIZE := $(CORE) lib/mulcas/device.tcl $(addprefix $(BLOCK)/,model.tcl size.tcl array.tcl floorplan.tcl wiring.tcl)
NETLIST := $(CORE) lib/mulcas/netlist.tcl lib/mulcas/ngspice.tcl $(BLOCK)/netlist.tcl $(BLOCK)/array.tcl
MEASURE := $(SIZE) lib/mulcas/measure.tcl lib/mulcas/ngspice.tcl lib/mulcas/results.tcl $(BLOCK)/measure.tcl
DRAWING := lib/mulcas/kit.tcl lib/mulcas/cli.tcl lib/mulcas/draw.tcl $(addprefix $(BLOCK)/,floorplan.tcl array.tcl)
VIEWS := $(CORE) lib/mulcas/results.tcl lib/mulcas/datasheet.tcl $(BLOCK)/datasheet.tcl $(BLOCK)/vamodel.tcl
DRAW := MULCAS_BUILD=$(BUILD) magic -dnull -noconsole -rcfile $(MAGICRC) layout/column_amp.tcl < /dev/null

.PHONY: build size netlist measure layout lef redraw check-guard signoff views update wiring datasheet check-views check-sizes check-model sweep

# Size, draw and sign off the column amplifier, then write its views into build/
ifeq ($(NAME),column_amp)
one: tools build signoff views
else
one: tools build signoff
endif

build: netlist layout lef measure

# Device fits and pixel follower drops at every corner
$(BUILD)/device.tcl: $(SPEC) $(LIMITS) $(CHARACTERISE)
	$(MULCAS) characterise $(SPEC) --limits $(LIMITS)

# Sizes from the equations
$(BUILD)/sizes.tcl: $(BUILD)/device.tcl $(SIZE) $(wildcard layout/$(NAME).wiring layout/column_amp.wiring)
	$(MULCAS) size $(SPEC) --limits $(LIMITS)

size: $(BUILD)/sizes.tcl

# Schematic, bench parameters and one deck a bench and point into build/
$(BUILD)/netlist.done: $(BUILD)/sizes.tcl $(NETLIST) $(wildcard benches/*.spice)
	$(MULCAS) netlist $(SPEC) --limits $(LIMITS)
	touch $@

netlist: $(BUILD)/netlist.done

# Every prediction beside its ngspice value, at every corner and temperature
$(BUILD)/measure.txt: $(BUILD)/netlist.done $(MEASURE)
	$(MULCAS) measure $(SPEC) --limits $(LIMITS)

measure: $(BUILD)/measure.txt

# Layout in Magic with the kit's generators, from the sizes of this build
$(BUILD)/column_amp.gds: $(BUILD)/sizes.tcl layout/column_amp.tcl $(DRAWING)
	$(DRAW)

layout: $(BUILD)/column_amp.gds

# Abstract view, pins on their labels and every other shape an obstruction
$(BUILD)/column_amp.lef: $(BUILD)/column_amp.gds layout/lef.tcl layout/gds_box.py layout/gds_file.py
	MULCAS_BUILD=$(BUILD) magic -dnull -noconsole -rcfile $(MAGICRC) layout/lef.tcl < /dev/null

lef: $(BUILD)/column_amp.lef

# Draw again from the sizes already built
redraw:
	$(DRAW)

# VSS guard ring of the built layout
check-guard:
	$(PYTHON_EXE) layout/guard_ring.py $(BUILD)/column_amp.gds

# Sign-off on the extracted layout; its results land in build/signoff/NAME/
DEFAULT_VIEWS := build/column_amp/column_amp.spice build/column_amp/column_amp.param build/column_amp/column_amp.lef
DEFAULT_STEPS := netlist lef

$(BUILD)/signoff.done: $(BUILD)/measure.txt $(BUILD)/column_amp.gds $(BUILD)/column_amp.lef $(BUILD)/netlist.done \
		signoff/column_amp.toml $(LIMITS) signoff/pending cells/column_amp.spice benches/column_amp.param \
		lef/column_amp.lef $(wildcard benches/*.spice tests/faults/*.patch) $(REBUILT)
	rm -f $@
	$(SIGNOFF)
	touch $@

signoff: $(BUILD)/signoff.done

# Verilog-A model and datasheet of the sign-off run, into build/NAME/views/
$(BUILD)/views/column_amp_datasheet.md: $(BUILD)/signoff.done $(VIEWS) layout/render.py layout/gds_file.py lef/$(NAME).lef
	$(MULCAS) views $(SPEC) --limits $(LIMITS)

views: $(BUILD)/views/column_amp_datasheet.md

# Copy the built schematic, parameters and LEF over the committed ones
update: $(BUILD)/sizes.tcl $(BUILD)/column_amp.lef
	$(MULCAS) netlist $(SPEC) --limits $(LIMITS) --update
	cp $(BUILD)/column_amp.lef lef/$(NAME).lef
	cp $(BUILD)/sizes.tcl cells/$(NAME).sizes.tcl

# Keep the extracted capacitance on OUT for the next sizing
wiring:
	$(MULCAS) wiring $(SPEC) --limits $(LIMITS)

# Verilog-A model and datasheet of the last sign-off run, over the committed views
datasheet:
	$(MULCAS) views $(SPEC) --limits $(LIMITS) --update

# Committed views against the last sign-off run
check-views:
	$(MULCAS) views $(SPEC) --limits $(LIMITS) --check

# Sizes of this build against the committed ones
check-sizes: $(BUILD)/sizes.tcl
	$(MULCAS) size $(SPEC) --limits $(LIMITS) --check

# Committed model against the extracted netlist
check-model:
	$(MULCAS) model $(SPEC) --limits $(LIMITS)

# Size, draw and sign off every specification of the sweep, into doc/sweep.md
sweep:
	$(MULCAS) sweep tests/cases/sweep --limits $(LIMITS)
