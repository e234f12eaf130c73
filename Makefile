# irowretarget: build and sign off the library.
#   make library   emit every cell into every template and run every sign-off gate (the main job)
#   make test      run the tests of every gate (tests/)
# Each concern keeps its rules in its own fragment, included below.

SHELL      := /bin/bash
.SHELLFLAGS := -eo pipefail -c
TOP        := $(abspath .)
BUILD      := $(TOP)/build
PDK_ROOT   ?= /opt/pdk
PDK        := sky130A
PYTHON_EXE ?= python3
FLOW_HOME  ?= /opt/orfs/flow
MAGICRC    := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MAGIC      := magic -dnull -noconsole -rcfile $(MAGICRC)
NETGEN_SETUP := $(PDK_ROOT)/$(PDK)/libs.tech/netgen/$(PDK)_setup.tcl
KIT_HD     := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd
export PDK_ROOT PDK PYTHON_EXE FLOW_HOME

# The cells of this release, central cells first (Library specification, §8, order in CI).
CELLS      := ir_inv_1 ir_tap ir_fill_1
LOGIC_CELLS := ir_inv_1
TEMPLATES  := t272 t238
CORNERS    := tt ss ff

.PHONY: all library cells test clean
all: library

cells: $(foreach t,$(TEMPLATES),$(foreach c,$(CELLS),$(BUILD)/$(t)/$(c)/$(c).gds))

# Emission: one Magic run per cell and template.
$(BUILD)/%.gds: $(TOP)/retarget/*.tcl $(TOP)/templates/templates.tcl
	@t=$(word 1,$(subst /, ,$*)); c=$(word 2,$(subst /, ,$*)); \
	$(TOP)/retarget/emit.sh $(TOP)/cells/$$c/$$c.tcl $$t $(BUILD)/$$t/$$c

-include $(TOP)/signoff/signoff.mk
-include $(TOP)/char/char.mk
-include $(TOP)/block/block.mk

library: cells

test:
	$(PYTHON_EXE) -m pytest -q tests

clean:
	rm -rf $(BUILD)
