# Buffer-shaper steps

# Sources each step reads, so a change redoes only the steps after it
READ := lib/mulcas/mulcas.tcl lib/mulcas/spec.tcl lib/mulcas/kit.tcl lib/mulcas/corners.tcl $(BLOCK)/block.tcl
CORE := $(READ) lib/mulcas/cli.tcl $(BLOCK)/cli.tcl
CHARACTERISE := $(CORE) lib/mulcas/device.tcl lib/mulcas/tables.tcl lib/mulcas/ngspice.tcl
SIZE := $(CORE) lib/mulcas/device.tcl lib/mulcas/tables.tcl $(addprefix $(BLOCK)/,model.tcl size.tcl)
NETLIST := $(CORE) lib/mulcas/netlist.tcl lib/mulcas/ngspice.tcl $(BLOCK)/netlist.tcl
MEASURE := $(SIZE) lib/mulcas/measure.tcl lib/mulcas/ngspice.tcl lib/mulcas/results.tcl $(BLOCK)/measure.tcl
ROWS := signoff/buffer_shaper.rows.toml
BENCHES := $(wildcard benches/buffer_shaper/*.spice)

.PHONY: size netlist measure signoff check-sizes update

# Size the buffer-shaper, write its netlists and decks, compare the equations with ngspice and sign off
# its schematic; the layout does not exist yet
one: tools size netlist measure signoff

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

# Sign-off of the schematic; its results land in build/signoff/NAME/
DEFAULT_VIEWS := build/buffer_shaper/buffer_shaper.spice build/buffer_shaper/shaper_bias.spice build/buffer_shaper/buffer_shaper.param
DEFAULT_STEPS := netlist

$(BUILD)/signoff.done: $(BUILD)/measure.txt $(BUILD)/netlist.done signoff/buffer_shaper.toml $(LIMITS) $(ROWS) \
		signoff/pending cells/buffer_shaper.spice cells/shaper_bias.spice benches/buffer_shaper/buffer_shaper.param \
		$(BENCHES) $(wildcard tests/faults/*.patch) $(REBUILT)
	rm -f $@
	$(SIGNOFF)
	touch $@

signoff: $(BUILD)/signoff.done

# Sizes of this build against the committed ones
check-sizes: $(BUILD)/sizes.tcl
	$(MULCAS) size $(SPEC) --limits $(LIMITS) --check

# Copy the built sizes, netlists and bench parameters over the committed ones
update: $(BUILD)/sizes.tcl
	$(MULCAS) netlist $(SPEC) --limits $(LIMITS) --update
	cp $(BUILD)/sizes.tcl cells/$(NAME).sizes.tcl
