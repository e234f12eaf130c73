# HVTP gate (Library specification, §8 row "HVTP against pfet gates"; §2, §4): no project pfet
# gate under HVTP or within hvtp_gate_space (retarget/rules.tcl, the kit's hvtp.4) of it, read
# from GDS, since Magic's extraction does not see the HVTP the retargeter draws as a mask hint
# (signoff/hvtp/hvtp.py). Included from signoff/signoff.mk, after signoff/drc.mk (it reads the DRC
# layouts, DRC_ARRAYS); uses BUILD, TOP, CELLS, CENTRAL, TEMPLATES, PYTHON_EXE.
# It judges, each writing its report (ending in "VERDICT: PASS" or "VERDICT: FAIL") pass or
# fail, and a stamp .ok only on a pass, so a failed gate runs again on the next make:
#   build/<t>/<c>/hvtp.rpt               each cell's own GDS (every pfet gate is the cell's)
#   build/<t>/arrays/<layout>.hvtp.rpt   each DRC layout (signoff/drc.mk), whose pfet gates in
#                                        instances of the library's cells are judged against all
#                                        of its HVTP, the kit cells' included
#   make hvtp            every cell and layout of every template (part of `cellgates` and `drc`,
#                        so of `library`)
#   make hvtp-<t>-<c>    one cell of one template

HVTP_GATE    := $(PYTHON_EXE) $(TOP)/signoff/hvtp/hvtp.py
# The cells' descriptions give their kinds (a logic cell must show a pfet gate).
HVTP_SCRIPTS := $(TOP)/signoff/hvtp/hvtp.py $(TOP)/signoff/hvtp/rule.tcl $(TOP)/signoff/gds.py $(TOP)/retarget/rules.tcl \
                $(TOP)/signoff/tool.py $(TOP)/signoff/verdict.py $(TOP)/library.py
HVTP_CELL_OKS  := $(foreach t,$(TEMPLATES),$(foreach c,$(CELLS),$(BUILD)/$(t)/$(c)/hvtp.ok))
HVTP_ARRAY_OKS := $(DRC_ARRAYS:.gds=.hvtp.ok)

.PHONY: hvtp
hvtp: $(HVTP_CELL_OKS) $(HVTP_ARRAY_OKS)
cellgates: $(HVTP_CELL_OKS)
drc: $(HVTP_ARRAY_OKS)
central: $(foreach t,$(TEMPLATES),$(foreach c,$(CENTRAL),$(BUILD)/$(t)/$(c)/hvtp.ok \
           $(filter %/sandwich_$(c).hvtp.ok,$(HVTP_ARRAY_OKS))))

define hvtp_cell_rules
.PHONY: hvtp-$(1)-$(2)
hvtp-$(1)-$(2): $(BUILD)/$(1)/$(2)/hvtp.ok

$(BUILD)/$(1)/$(2)/hvtp.ok: $(BUILD)/$(1)/$(2)/$(2).gds $(TOP)/cells/$(2)/$(2).tcl $(HVTP_SCRIPTS)
	rm -f $$@ $$(@:.ok=.rpt)
	$(HVTP_GATE) --gds $(BUILD)/$(1)/$(2)/$(2).gds --cell $(2) --report $(BUILD)/$(1)/$(2)/hvtp.rpt
	touch $$@
endef

# The project cells of a layout are the one list's (library.tcl), their kinds their descriptions'.
define hvtp_layout_rules
$(BUILD)/$(1)/arrays/%.hvtp.ok: $(BUILD)/$(1)/arrays/%.gds $(LIST) $(foreach c,$(CELLS),$(TOP)/cells/$(c)/$(c).tcl) $(HVTP_SCRIPTS)
	rm -f $$@ $$(@:.ok=.rpt)
	$(HVTP_GATE) --gds $(BUILD)/$(1)/arrays/$$*.gds --cell $$* --project-cells $(CELLS) --report $(BUILD)/$(1)/arrays/$$*.hvtp.rpt
	touch $$@
endef

$(foreach t,$(TEMPLATES),$(foreach c,$(CELLS),$(eval $(call hvtp_cell_rules,$(t),$(c)))))
$(foreach t,$(TEMPLATES),$(eval $(call hvtp_layout_rules,$(t))))

VERDICTS += $(HVTP_CELL_OKS:.ok=.rpt) $(HVTP_ARRAY_OKS:.ok=.rpt)
