# irowretarget: build and sign off the library.
#   make library   emit every cell into every template and run every sign-off gate (the main job)
#   make test      run the tests of every gate (tests/)
# Each concern keeps its rules in its own fragment, included below.

SHELL      := /bin/bash
.SHELLFLAGS := -eo pipefail -c
TOP        := $(abspath .)
BUILD      := $(TOP)/build
PDK        := sky130A
PYTHON_EXE ?= python3
ifeq ($(PDK_ROOT),)
$(error PDK_ROOT is not set: it names the folder that holds the sky130A kit)
endif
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

.PHONY: all library central cells extract views test clean
all: library

cells: $(foreach t,$(TEMPLATES),$(foreach c,$(CELLS),$(BUILD)/$(t)/$(c)/$(c).gds))
extract: $(foreach t,$(TEMPLATES),$(foreach c,$(CELLS),$(BUILD)/$(t)/$(c)/pex/$(c).spice))

RETARGETER := $(wildcard $(TOP)/retarget/*.tcl $(TOP)/retarget/*.sh) $(TOP)/templates/templates.tcl

# Emission: one Magic run per cell and template (writes .mag, .gds, .lef).
define cell_rules
$(BUILD)/$(1)/$(2)/$(2).gds: $(TOP)/cells/$(2)/$(2).tcl $(RETARGETER)
	$(TOP)/retarget/emit.sh $(TOP)/cells/$(2)/$(2).tcl $(1) $(BUILD)/$(1)/$(2)
$(BUILD)/$(1)/$(2)/$(2).lef $(BUILD)/$(1)/$(2)/$(2).mag: $(BUILD)/$(1)/$(2)/$(2).gds
$(BUILD)/$(1)/$(2)/pex/$(2).spice: $(BUILD)/$(1)/$(2)/$(2).gds $(TOP)/signoff/extract.tcl $(TOP)/signoff/extract.sh
	$(TOP)/signoff/extract.sh $(BUILD)/$(1)/$(2) $(2) $(BUILD)/$(1)/$(2)
$(BUILD)/$(1)/$(2)/ext/$(2).spice: $(BUILD)/$(1)/$(2)/pex/$(2).spice
endef
$(foreach t,$(TEMPLATES),$(foreach c,$(CELLS),$(eval $(call cell_rules,$(t),$(c)))))

include $(TOP)/signoff/signoff.mk
include $(TOP)/char/char.mk
include $(TOP)/block/block.mk

library: cells extract drc cellgates liberty-signoff block

# Committed views: the LEF of every cell and template, copied from the build (the LEF gate
# then holds the committed copy identical to the regenerated one).
views: cells
	for t in $(TEMPLATES); do for c in $(CELLS); do \
	  mkdir -p $(TOP)/cells/$$c/$$t; cp $(BUILD)/$$t/$$c/$$c.lef $(TOP)/cells/$$c/$$t/$$c.lef; done; done

# The central cell's gates on their own (Library specification, §8, order in CI).
CENTRAL := ir_inv_1
central: $(foreach t,$(TEMPLATES),$(foreach c,$(CENTRAL),\
           $(foreach g,lvs sim lef xor,$(BUILD)/$(t)/$(c)/$(g).ok) \
           $(foreach g,$(DRC_GATES),$(BUILD)/$(t)/arrays/sandwich_$(c).$(g).ok) \
           $(foreach k,$(CORNERS),$(BUILD)/$(t)/$(c)/liberty_arc_$(k).rpt)))

# The tests read what `make library` built and run every gate on damaged copies. The library
# is built first (central cell, then the routed block, then the rest) with -k, so that one
# gate's miss still lets every other gate report; each gate's verdict is itself a test, so a
# miss fails the run.
NPROC ?= $(shell nproc)
test:
	-$(MAKE) -k -j$(NPROC) central
	-$(MAKE) -k -j$(NPROC) block
	-$(MAKE) -k -j$(NPROC) library
	$(PYTHON_EXE) -m pytest -q -p no:cacheprovider -n $(NPROC) --junitxml=$(BUILD)/tests.xml tests > $(BUILD)/tests.txt 2>&1 || true
	tail -n 30 $(BUILD)/tests.txt
	$(PYTHON_EXE) $(TOP)/tests/summary.py $(BUILD)/tests.xml | tee $(BUILD)/summary.txt

clean:
	rm -rf $(BUILD)
