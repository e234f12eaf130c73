# The routed block on T272 (Library specification, §8 row "routed block", §10,
# §6). Included by the top Makefile, which sets TOP, BUILD, CELLS, PYTHON_EXE.
# The corners are the one list's (library.tcl), as the top Makefile reads them.
#   make block   synthesis, place and route, merged GDS, Magic and KLayout DRC,
#                LVS, OpenSTA at tt, ss, ff; reports build/block/*.rpt, each
#                ending in a verdict line, and build/block/block.rpt over all.
# block/gate.py runs each step and judges it; a FAIL exits non-zero. A failed
# report is dated back to 1970 so that the next make runs the step again.

BLOCK_OUT     := $(BUILD)/block
BLOCK_GATE    := $(PYTHON_EXE) $(TOP)/block/gate.py --build $(BUILD) --cells-src $(TOP)/cells
BLOCK_LIBS    := $(foreach k,$(CORNERS),$(BUILD)/t272/char/irsc_t272__$(SUFFIX_$(k)).lib)
BLOCK_TT_LIB  := $(BUILD)/t272/char/irsc_t272__$(SUFFIX_tt).lib
# The cells' GDS (their LEFs come from the same emission run) and schematics.
BLOCK_VIEWS   := $(foreach c,$(CELLS),$(BUILD)/t272/$(c)/$(c).gds)
BLOCK_CDL     := $(foreach c,$(CELLS),$(TOP)/cells/$(c)/$(c).cdl)
BLOCK_STEP     = $(BLOCK_GATE) $(1) || { touch -d @0 $@; exit 1; }

BLOCK_STEPS   := synth pnr gds drc_magic drc_klayout drc_lydrc lvs

.PHONY: block
block: $(BLOCK_OUT)/block.rpt

$(BLOCK_OUT)/synth.rpt: $(TOP)/block/block_inv.v $(TOP)/block/synth.tcl $(TOP)/block/inv_map.v \
                        $(TOP)/block/gate.py $(LIST) $(BLOCK_TT_LIB)
	$(call BLOCK_STEP,synth)

$(BLOCK_OUT)/pnr.rpt: $(BLOCK_OUT)/synth.rpt $(TOP)/block/pnr.tcl $(TOP)/block/block_config.tcl \
                      $(TOP)/templates/templates.tcl $(LIST) \
                      $(BLOCK_VIEWS) $(BLOCK_TT_LIB)
	$(call BLOCK_STEP,pnr)

$(BLOCK_OUT)/gds.rpt: $(BLOCK_OUT)/pnr.rpt $(TOP)/block/gate.py $(TOP)/block/def2gds.py $(BLOCK_VIEWS)
	$(call BLOCK_STEP,gds)

$(BLOCK_OUT)/drc_magic.rpt: $(BLOCK_OUT)/gds.rpt $(TOP)/block/gate.py $(TOP)/signoff/drc/drcgate.py $(TOP)/signoff/drc/drc_magic.tcl
	$(call BLOCK_STEP,drc-magic)

$(BLOCK_OUT)/drc_klayout.rpt: $(BLOCK_OUT)/gds.rpt $(TOP)/block/gate.py $(TOP)/signoff/drc/drcgate.py
	$(call BLOCK_STEP,drc-klayout)

$(BLOCK_OUT)/drc_lydrc.rpt: $(BLOCK_OUT)/gds.rpt $(TOP)/block/gate.py $(TOP)/signoff/drc/drcgate.py
	$(call BLOCK_STEP,drc-lydrc)

$(BLOCK_OUT)/lvs.rpt: $(BLOCK_OUT)/gds.rpt $(TOP)/block/gate.py $(TOP)/block/extract.tcl $(TOP)/block/v2spice.py \
                      $(TOP)/signoff/lvs/setup.tcl $(BLOCK_CDL)
	$(call BLOCK_STEP,lvs)

$(BLOCK_OUT)/sta_%.rpt: $(BLOCK_OUT)/pnr.rpt $(TOP)/block/sta.tcl $(TOP)/block/rcx.tcl \
                        $(TOP)/block/block.sdc $(TOP)/block/gate.py $(LIST) $(BLOCK_LIBS)
	$(call BLOCK_STEP,sta $*)

$(BLOCK_OUT)/block.rpt: $(foreach s,$(BLOCK_STEPS),$(BLOCK_OUT)/$(s).rpt) \
                        $(foreach c,$(CORNERS),$(BLOCK_OUT)/sta_$(c).rpt)
	$(call BLOCK_STEP,summary)

VERDICTS += $(foreach s,$(BLOCK_STEPS) $(foreach c,$(CORNERS),sta_$(c)) block,$(BLOCK_OUT)/$(s).rpt)
