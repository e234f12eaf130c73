# DRC gates (Library specification, §8, first two rows): Magic drc(full) and the kit's KLayout
# deck sky130A_mr.drc (FEOL, BEOL, off-grid), each with limit 0, on
#   build/<t>/arrays/sandwich_<cell>  each cell between two ir_tap cells,
#   build/<t>/arrays/array            every cell beside every cell, both orientations, three rows
#                                     (middle R0, mirrored rows above and below sharing VPWR/VGND),
#   build/t272/arrays/array_kit       the T272 cells beside kit cells, both orders, all rows.
# Included from signoff/signoff.mk; uses BUILD, TOP, CELLS, TEMPLATES, KIT_HD, PYTHON_EXE.
# A gate writes its report (.magic_drc.rpt, .klayout_drc.rpt + .lyrdb) pass or fail, and a
# stamp (.ok) only on a pass, so a failed gate runs again on the next make.
#   make drc           every gate on every layout of every template
#   make drc_arrays    the layouts only

DRCGATE       := $(PYTHON_EXE) $(TOP)/signoff/drc/drcgate.py
DRC_SCRIPTS   := $(TOP)/signoff/drc/drcgate.py $(TOP)/signoff/drc/arrays.tcl $(TOP)/signoff/drc/drc_magic.tcl
DRC_TAP       := ir_tap
# Kit cells of varied width placed beside the T272 cells, read from the kit at run time.
DRC_KIT_CELLS := sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__tapvpwrvgnd_1 sky130_fd_sc_hd__fill_1 \
                 sky130_fd_sc_hd__dlygate4sd3_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__dfxtp_1

# Layout names per template.
drc_layouts = $(foreach c,$(CELLS),sandwich_$(c)) array $(if $(filter t272,$(1)),array_kit)
drc_celldirs = $(foreach c,$(CELLS),$(BUILD)/$(1)/$(c))
drc_cellgds = $(foreach c,$(CELLS),$(BUILD)/$(1)/$(c)/$(c).gds)

DRC_STAMPS := $(foreach t,$(TEMPLATES),$(foreach n,$(call drc_layouts,$(t)),\
                $(BUILD)/$(t)/arrays/$(n).magic_drc.ok $(BUILD)/$(t)/arrays/$(n).klayout_drc.ok))
DRC_ARRAYS := $(foreach t,$(TEMPLATES),$(foreach n,$(call drc_layouts,$(t)),$(BUILD)/$(t)/arrays/$(n).gds))

.PHONY: drc drc_arrays
drc: $(DRC_STAMPS)
drc_arrays: $(DRC_ARRAYS)

define drc_template_rules
# Sandwiches: one per cell (explicit rules, so the emission pattern rule does not apply).
$(foreach c,$(CELLS),
$(BUILD)/$(1)/arrays/sandwich_$(c).gds: $(BUILD)/$(1)/$(c)/$(c).gds $(BUILD)/$(1)/$(DRC_TAP)/$(DRC_TAP).gds $(DRC_SCRIPTS)
	$(DRCGATE) arrays sandwich sandwich_$(c) $(BUILD)/$(1)/arrays --cells $(BUILD)/$(1)/$(c) $(if $(filter $(DRC_TAP),$(c)),,$(BUILD)/$(1)/$(DRC_TAP)) --dut $(c) --tap $(DRC_TAP)
)
$(BUILD)/$(1)/arrays/array.gds: $(call drc_cellgds,$(1)) $(DRC_SCRIPTS)
	$(DRCGATE) arrays array array $(BUILD)/$(1)/arrays --cells $(call drc_celldirs,$(1))

$(BUILD)/$(1)/arrays/array_kit.gds: $(call drc_cellgds,$(1)) $(DRC_SCRIPTS)
	$(DRCGATE) arrays kit array_kit $(BUILD)/$(1)/arrays --cells $(call drc_celldirs,$(1)) --tap $(DRC_TAP) --kitdir $(KIT_HD)/mag --kit $(DRC_KIT_CELLS)

$(BUILD)/$(1)/arrays/%.magic_drc.ok: $(BUILD)/$(1)/arrays/%.gds $(DRC_SCRIPTS)
	rm -f $$@
	$(DRCGATE) magic $(BUILD)/$(1)/arrays/$$*.mag $$* $(BUILD)/$(1)/arrays/$$*.magic_drc.rpt --path $(call drc_celldirs,$(1))
	touch $$@

$(BUILD)/$(1)/arrays/%.klayout_drc.ok: $(BUILD)/$(1)/arrays/%.gds $(DRC_SCRIPTS)
	rm -f $$@
	$(DRCGATE) klayout $(BUILD)/$(1)/arrays/$$*.gds $$* $(BUILD)/$(1)/arrays/$$*
	touch $$@
endef

$(foreach t,$(TEMPLATES),$(eval $(call drc_template_rules,$(t))))
