# Template conformance gate (Library specification, §8 row "template conformance", §4): each
# emitted cell's nwell, NSDM, PSDM, HVTP and NPC edges, rails, width and LEF SIZE, SITE, ORIGIN
# and CLASS, read from build/<t>/<c>/<c>.gds and <c>.lef, against the template file.
# Included from signoff/signoff.mk; uses BUILD, TOP, CELLS, TEMPLATES, PYTHON_EXE. Per template
# <t> and cell <c> the gate writes build/<t>/<c>/conform.rpt (ending in "VERDICT: PASS" or
# "VERDICT: FAIL") pass or fail, and the stamp build/<t>/<c>/conform.ok only on a pass.
# A logic cell's NPC is judged against the template's band united with the NPC Magic draws for
# the cell's own poly contacts (the gate runs Magic on them alone, with the kit's tech).
#   make conform            every cell of every template
#   make conform-<t>-<c>    one cell of one template

CONFORM_SCRIPTS := $(TOP)/signoff/conform/conform.py $(TOP)/signoff/conform/template.tcl $(TOP)/signoff/gds.py \
                   $(TOP)/signoff/tool.py $(TOP)/signoff/verdict.py $(TOP)/library.py \
                   $(TOP)/templates/templates.tcl

.PHONY: conform
conform: $(foreach t,$(TEMPLATES),$(foreach c,$(CELLS),$(BUILD)/$(t)/$(c)/conform.ok))

define conform_rules
.PHONY: conform-$(1)-$(2)
conform-$(1)-$(2): $(BUILD)/$(1)/$(2)/conform.ok

$(BUILD)/$(1)/$(2)/conform.ok: $(BUILD)/$(1)/$(2)/$(2).gds $(BUILD)/$(1)/$(2)/$(2).lef $(TOP)/cells/$(2)/$(2).tcl $(CONFORM_SCRIPTS)
	rm -f $$@ $$(@:.ok=.rpt)
	$(PYTHON_EXE) $(TOP)/signoff/conform/conform.py --cell $(2) --template $(1) --gds $(BUILD)/$(1)/$(2)/$(2).gds --lef $(BUILD)/$(1)/$(2)/$(2).lef --report $(BUILD)/$(1)/$(2)/conform.rpt
	touch $$@
endef

$(foreach t,$(TEMPLATES),$(foreach c,$(CELLS),$(eval $(call conform_rules,$(t),$(c)))))

VERDICTS += $(foreach t,$(TEMPLATES),$(foreach c,$(CELLS),$(BUILD)/$(t)/$(c)/conform.rpt))
