# Buffer-shaper steps

# Sources each step reads, so a change redoes only the steps after it
READ := lib/mulcas/mulcas.tcl lib/mulcas/spec.tcl lib/mulcas/kit.tcl lib/mulcas/corners.tcl $(BLOCK)/block.tcl
CORE := $(READ) lib/mulcas/cli.tcl $(BLOCK)/cli.tcl
CHARACTERISE := $(CORE) lib/mulcas/device.tcl lib/mulcas/tables.tcl lib/mulcas/ngspice.tcl
SIZE := $(CORE) lib/mulcas/device.tcl lib/mulcas/tables.tcl $(addprefix $(BLOCK)/,model.tcl floorplan.tcl size.tcl)
NETLIST := $(CORE) lib/mulcas/netlist.tcl lib/mulcas/ngspice.tcl $(BLOCK)/netlist.tcl
MEASURE := $(SIZE) lib/mulcas/measure.tcl lib/mulcas/ngspice.tcl lib/mulcas/results.tcl $(BLOCK)/measure.tcl
ROWS := signoff/buffer_shaper.rows.toml
BENCHES := $(wildcard benches/buffer_shaper/*.spice)
DRAWING := lib/mulcas/kit.tcl lib/mulcas/cli.tcl lib/mulcas/draw.tcl $(BLOCK)/floorplan.tcl
DRAW := MULCAS_BUILD=$(BUILD) magic -dnull -noconsole -rcfile $(MAGICRC) layout/buffer_shaper.tcl < /dev/null

.PHONY: size netlist measure layout lef redraw picture signoff check-sizes update

# Size the buffer-shaper, write its netlists and decks, draw the block, compare the equations with
# ngspice and sign it off
one: tools size netlist layout lef measure signoff

# Device tables at every corner and temperature of the current rows
$(BUILD)/device.tcl: $(SPEC) $(LIMITS) $(ROWS) $(CHARACTERISE)
	$(MULCAS) characterise $(SPEC) --limits $(LIMITS)

# Sizes from the equations, every row checked before they are written
$(BUILD)/sizes.tcl: $(BUILD)/device.tcl $(SIZE) $(ROWS)
	$(MULCAS) size $(SPEC) --limits $(LIMITS)

size: $(BUILD)/sizes.tcl

# Block and bias netlists, bench parameters and one deck a bench and point into build/
$(BUILD)/netlist.done: $(BUILD)/sizes.tcl $(NETLIST) $(BENCHES)
	$(MULCAS) netlist $(SPEC) --limits $(LIMITS)
	touch $@

netlist: $(BUILD)/netlist.done

# Every prediction beside its ngspice value at the typical point
$(BUILD)/measure.txt: $(BUILD)/netlist.done $(MEASURE)
	$(MULCAS) measure $(SPEC) --limits $(LIMITS)

measure: $(BUILD)/measure.txt

# Per-pixel block in Magic with the kit's generators, from the sizes of this build
$(BUILD)/buffer_shaper.gds: $(BUILD)/sizes.tcl layout/buffer_shaper.tcl $(DRAWING)
	$(DRAW)

layout: $(BUILD)/buffer_shaper.gds

# Abstract view, pins on their labels and every other shape an obstruction
$(BUILD)/buffer_shaper.lef: $(BUILD)/buffer_shaper.gds layout/lef.tcl layout/gds_box.py layout/gds_file.py
	MULCAS_CELL=buffer_shaper MULCAS_BUILD=$(BUILD) magic -dnull -noconsole -rcfile $(MAGICRC) layout/lef.tcl < /dev/null

lef: $(BUILD)/buffer_shaper.lef

# Draw again from the sizes already built
redraw:
	$(DRAW)

# Labelled picture of the drawn block for its results
picture: $(BUILD)/buffer_shaper.gds layout/render_shaper.py layout/render.py layout/gds_file.py
	$(PYTHON_EXE) layout/render_shaper.py $(BUILD)/buffer_shaper.gds doc/$(NAME)_layout.png

# Sign-off on the extracted block; its results land in build/signoff/NAME/
DEFAULT_VIEWS := build/buffer_shaper/buffer_shaper.spice build/buffer_shaper/shaper_bias.spice \
	build/buffer_shaper/buffer_shaper.param build/buffer_shaper/buffer_shaper.lef
DEFAULT_STEPS := netlist lef

$(BUILD)/signoff.done: $(BUILD)/measure.txt $(BUILD)/netlist.done $(BUILD)/buffer_shaper.gds $(BUILD)/buffer_shaper.lef \
		signoff/buffer_shaper.toml $(LIMITS) $(ROWS) \
		signoff/pending cells/buffer_shaper.spice cells/shaper_bias.spice benches/buffer_shaper/buffer_shaper.param \
		lef/buffer_shaper.lef $(BENCHES) $(wildcard tests/faults/*.patch) $(REBUILT)
	rm -f $@
	$(SIGNOFF)
	touch $@

signoff: $(BUILD)/signoff.done

# Sizes of this build against the committed ones
check-sizes: $(BUILD)/sizes.tcl
	$(MULCAS) size $(SPEC) --limits $(LIMITS) --check

# Copy the built sizes, netlists, bench parameters and LEF over the committed ones
update: $(BUILD)/sizes.tcl $(BUILD)/buffer_shaper.lef
	$(MULCAS) netlist $(SPEC) --limits $(LIMITS) --update
	cp $(BUILD)/buffer_shaper.lef lef/$(NAME).lef
	cp $(BUILD)/sizes.tcl cells/$(NAME).sizes.tcl
