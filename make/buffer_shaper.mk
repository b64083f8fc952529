# Buffer-shaper steps

# Sources each step reads, so a change redoes only the steps after it
READ := lib/mulcas/mulcas.tcl lib/mulcas/spec.tcl lib/mulcas/kit.tcl lib/mulcas/corners.tcl $(BLOCK)/block.tcl
CORE := $(READ) lib/mulcas/cli.tcl $(BLOCK)/cli.tcl
CHARACTERISE := $(CORE) lib/mulcas/device.tcl lib/mulcas/tables.tcl lib/mulcas/ngspice.tcl
SIZE := $(CORE) lib/mulcas/device.tcl lib/mulcas/tables.tcl $(addprefix $(BLOCK)/,model.tcl size.tcl)
ROWS := signoff/buffer_shaper.rows.toml

.PHONY: size check-sizes update

# Size the buffer-shaper; its netlists, benches and sign-off follow its schematic
one: tools size

# Device tables at every corner and temperature of the current rows
$(BUILD)/device.tcl: $(SPEC) $(LIMITS) $(ROWS) $(CHARACTERISE)
	$(MULCAS) characterise $(SPEC) --limits $(LIMITS)

# Sizes from the equations, every row checked before they are written
$(BUILD)/sizes.tcl: $(BUILD)/device.tcl $(SIZE) $(ROWS)
	$(MULCAS) size $(SPEC) --limits $(LIMITS)

size: $(BUILD)/sizes.tcl

# Sizes of this build against the committed ones
check-sizes: $(BUILD)/sizes.tcl
	$(MULCAS) size $(SPEC) --limits $(LIMITS) --check

# Copy the built sizes over the committed ones
update: $(BUILD)/sizes.tcl
	cp $(BUILD)/sizes.tcl cells/$(NAME).sizes.tcl
