# MULCAS build

# Every specification in specs/ unless one is named (make SPEC=FILE)
SPECS := $(sort $(wildcard specs/*.spec))
ifeq ($(origin SPEC),undefined)
EVERY := 1
SPEC := specs/column_amp.spec
endif

# Block named by the specification's first key
BLOCK_NAME := $(shell awk '!/^[[:space:]]*(\#|$$)/ { if ($$1 == "block") print $$2; exit }' $(SPEC) 2>/dev/null)
ifeq ($(wildcard make/$(BLOCK_NAME).mk),)
$(error $(SPEC) names no block that make knows (its first key must be block, one of $(basename $(notdir $(wildcard make/*.mk)))))
endif

LIMITS := signoff/$(BLOCK_NAME).limits.toml
NAME := $(basename $(notdir $(SPEC)))
BUILD := build/$(NAME)
MULCAS := bin/mulcas
PYTHON_EXE ?= python3
export PYTHON_EXE
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BLOCK := lib/mulcas/$(BLOCK_NAME)

.PHONY: all one tools test clean

# Build and sign off every specification, or the one named
ifeq ($(EVERY),1)
all: tools
	@status=0; for spec in $(SPECS); do \
		echo "make: $$spec"; \
		$(MAKE) --no-print-directory SPEC=$$spec one || status=1; \
	done; exit $$status
else
all: one
endif

# Tools and the Debian packages the project uses
tools:
	@bin/check-tools

# The project's own tests, on the builds and sign-off runs that make leaves
test:
	tclsh tests/all.tcl

clean:
	rm -rf build

# Sign-off: the default build of a block on its configuration alone, any other with -D build. Every run
# compares the committed views with the default build's, which the block's steps name as DEFAULT_VIEWS
# and remake with DEFAULT_STEPS.
SIGNOFF := signoff run signoff/$(BLOCK_NAME).toml$(if $(filter $(BLOCK_NAME),$(NAME)),, -D build=$(NAME))
REBUILT = $(if $(filter $(BLOCK_NAME),$(NAME)),,$(DEFAULT_VIEWS))

include make/$(BLOCK_NAME).mk

# Build the default views that another build's sign-off compares
ifneq ($(REBUILT),)
$(REBUILT) &:
	$(MAKE) SPEC=specs/$(BLOCK_NAME).spec $(DEFAULT_STEPS)
endif
