# DRC gates (Library specification, §8, first three rows), each with limit 0:
#   magic_drc    Magic drc(full)
#   klayout_drc  the kit's KLayout deck sky130A_mr.drc (FEOL, BEOL, off-grid)
#   lydrc        the kit's second KLayout deck sky130A.lydrc, its FEOL, BEOL and OFFGRID groups
#                switched on at run time (signoff/drc/drcgate.py lydrc)
# on the layouts (signoff/drc/arrays.tcl), each an arrangement a user can build under the
# template's row rule (block_rows in templates/templates.tcl: a T272 block has an even number of
# rows, the first N, since each cell's HVTP band needs the band across its VPWR rail):
#   build/<t>/arrays/sandwich_<cell>  each cell between two tap cells: one row (T238), or two
#                                     rows sharing the VPWR rail, N and FS (T272);
#   build/<t>/arrays/array            every ordered pair of the template's cells side by side,
#                                     each flipped and not, and for T272 every cell beside each
#                                     kit cell on both sides: one sequence, cut into runs no
#                                     wider than the template's tap distance, in rows of both
#                                     orientations sharing rails with facing rows built so that
#                                     every cell edge faces the inside of a cell across each rail
#                                     (T238: three rows, T272: four, first N);
#   build/<t>/arrays/mixed            (DRC_KIT_TEMPLATES) the fixed mixed array of
#                                     tests/cases/drc/mixed_<t>.rows: each project cell at
#                                     kit-to-project and project-to-kit edges facing each other
#                                     across a shared VPWR and a shared VGND rail, beside the kit
#                                     cells (tests/cases/drc/mixed_<t>.py writes it).
# Included from signoff/signoff.mk; uses BUILD, TOP, CELLS, TEMPLATES, KIT_HD, PYTHON_EXE.
# A gate writes its report pass or fail, ending in its verdict line
#   <layout>.magic_drc.rpt, <layout>.klayout_drc.rpt (+ .lyrdb), <layout>.lydrc.rpt (+ .lyrdb)
# and a stamp <layout>.<gate>.ok only on a pass, so a failed gate runs again on the next make.
#   make drc           every gate on every layout of every template
#   make drc_arrays    the layouts only
#   make drc-score     a score, not a gate (not in `make library`): random mixed T272 arrays
#                      like a review's, seeds 1..20, each through the three decks, error counts
#                      per seed, deck and rule (signoff/drc/random_arrays.py; build/<t>/random/)

DRCGATE       := $(PYTHON_EXE) $(TOP)/signoff/drc/drcgate.py
DRC_SCRIPTS   := $(TOP)/signoff/drc/drcgate.py $(TOP)/signoff/drc/arrays.tcl \
                 $(TOP)/signoff/drc/rows.tcl $(TOP)/signoff/drc/drc_magic.tcl $(TOP)/signoff/tool.py
DRC_GATES     := magic_drc klayout_drc lydrc
# The tap cell: the cell of kind tap (the top Makefile's TAP_CELL, from the descriptions).
DRC_TAP       := $(TAP_CELL)
ifneq ($(words $(DRC_TAP)),1)
$(error signoff/drc.mk: need a cell of kind tap among CELLS)
endif
# Templates whose cells abut the kit's hd cells, and the kit cells placed beside them (read from
# the kit at run time, never copied).
DRC_KIT_TEMPLATES := t272
DRC_KIT_CELLS := sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__dfxtp_1 \
                 sky130_fd_sc_hd__mux2_1 sky130_fd_sc_hd__tapvpwrvgnd_1 sky130_fd_sc_hd__fill_1 \
                 sky130_fd_sc_hd__dlygate4sd3_1

# Layout names per template.
drc_layouts = $(foreach c,$(CELLS),sandwich_$(c)) array $(if $(filter $(1),$(DRC_KIT_TEMPLATES)),mixed)
# The fixed mixed array's rows (a test case the project writes itself, Library specification, §13).
drc_mixed_case = $(TOP)/tests/cases/drc/mixed_$(1).rows
drc_kit_args = --kitdir $(KIT_HD)/mag --kit $(DRC_KIT_CELLS)
drc_celldirs = $(foreach c,$(CELLS),$(BUILD)/$(1)/$(c))
drc_cellgds = $(foreach c,$(CELLS),$(BUILD)/$(1)/$(c)/$(c).gds)

DRC_STAMPS := $(foreach t,$(TEMPLATES),$(foreach n,$(call drc_layouts,$(t)),\
                $(foreach g,$(DRC_GATES),$(BUILD)/$(t)/arrays/$(n).$(g).ok)))
DRC_ARRAYS := $(foreach t,$(TEMPLATES),$(foreach n,$(call drc_layouts,$(t)),$(BUILD)/$(t)/arrays/$(n).gds))

.PHONY: drc drc_arrays
drc: $(DRC_STAMPS)
drc_arrays: $(DRC_ARRAYS)

define drc_template_rules
# Sandwiches: one per cell (explicit rules, so the emission pattern rule does not apply).
$(foreach c,$(CELLS),
$(BUILD)/$(1)/arrays/sandwich_$(c).gds: $(BUILD)/$(1)/$(c)/$(c).gds $(BUILD)/$(1)/$(DRC_TAP)/$(DRC_TAP).gds $(DRC_SCRIPTS) $(TOP)/templates/templates.tcl
	$(DRCGATE) arrays sandwich sandwich_$(c) $(BUILD)/$(1)/arrays --cells $(BUILD)/$(1)/$(c) $(if $(filter $(DRC_TAP),$(c)),,$(BUILD)/$(1)/$(DRC_TAP)) --dut $(c) --tap $(DRC_TAP) --template $(1)
)
$(BUILD)/$(1)/arrays/array.gds: $(call drc_cellgds,$(1)) $(DRC_SCRIPTS) $(TOP)/templates/templates.tcl
	$(DRCGATE) arrays array array $(BUILD)/$(1)/arrays --cells $(call drc_celldirs,$(1)) --tap $(DRC_TAP) --template $(1) $(if $(filter $(1),$(DRC_KIT_TEMPLATES)),$(drc_kit_args))

$(BUILD)/$(1)/arrays/%.magic_drc.ok: $(BUILD)/$(1)/arrays/%.gds $(DRC_SCRIPTS)
	rm -f $$@ $$(@:.ok=.rpt)
	$(DRCGATE) magic $(BUILD)/$(1)/arrays/$$*.mag $$* $(BUILD)/$(1)/arrays/$$*.magic_drc.rpt --path $(call drc_celldirs,$(1))
	touch $$@

$(BUILD)/$(1)/arrays/%.klayout_drc.ok: $(BUILD)/$(1)/arrays/%.gds $(DRC_SCRIPTS)
	rm -f $$@ $$(@:.ok=.rpt)
	$(DRCGATE) klayout $(BUILD)/$(1)/arrays/$$*.gds $$* $(BUILD)/$(1)/arrays/$$*
	touch $$@

$(BUILD)/$(1)/arrays/%.lydrc.ok: $(BUILD)/$(1)/arrays/%.gds $(DRC_SCRIPTS)
	rm -f $$@ $$(@:.ok=.rpt)
	$(DRCGATE) lydrc $(BUILD)/$(1)/arrays/$$*.gds $$* $(BUILD)/$(1)/arrays/$$*
	touch $$@
endef

# The fixed mixed array, for the templates whose cells abut the kit's.
define drc_mixed_rules
$(BUILD)/$(1)/arrays/mixed.gds: $(call drc_cellgds,$(1)) $(DRC_SCRIPTS) $(TOP)/templates/templates.tcl $(call drc_mixed_case,$(1))
	$(DRCGATE) arrays fixed mixed $(BUILD)/$(1)/arrays --cells $(call drc_celldirs,$(1)) --tap $(DRC_TAP) --template $(1) $(drc_kit_args) --case $(call drc_mixed_case,$(1))
endef

$(foreach t,$(TEMPLATES),$(eval $(call drc_template_rules,$(t))))
$(foreach t,$(filter $(DRC_KIT_TEMPLATES),$(TEMPLATES)),$(eval $(call drc_mixed_rules,$(t))))

# The score of random mixed arrays (not a gate: no verdict, not in VERDICTS), in the template
# whose cells abut the kit's; rows are filled out with the cell of kind fill.
DRC_SCORE_TEMPLATE := $(firstword $(DRC_KIT_TEMPLATES))
DRC_FILL = $(firstword $(foreach c,$(CELLS),$(if $(filter fill,$(call cell_kind,$(c))),$(c))))
DRC_SCORE_JOBS ?= 3
.PHONY: drc-score
drc-score: $(call drc_cellgds,$(DRC_SCORE_TEMPLATE)) $(DRC_SCRIPTS) $(TOP)/signoff/drc/random_arrays.py
	$(PYTHON_EXE) $(TOP)/signoff/drc/random_arrays.py --out $(BUILD)/$(DRC_SCORE_TEMPLATE)/random \
	  --cells $(call drc_celldirs,$(DRC_SCORE_TEMPLATE)) --tap $(DRC_TAP) --fill $(DRC_FILL) \
	  --template $(DRC_SCORE_TEMPLATE) $(drc_kit_args) --jobs $(DRC_SCORE_JOBS)

VERDICTS += $(DRC_STAMPS:.ok=.rpt)
