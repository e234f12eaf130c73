# Comparison bench (Library specification, §6 and §11): bench/compare.py on one cell, at the
# §11 conditions (input slew 50 ps, load 5 fF). Included from the Makefile; uses BUILD, TOP,
# TEMPLATES, PYTHON_EXE. Not part of `make library`.
#   make compare KIT=sky130_fd_sc_hd__maj3_1 ARC=A:X SIDE=B=1,C=0
#       (SIDE: every other input, 0, 1 or `lead`: it takes A's next value just before A does)
#       a kit cell, read from the kit's GDS into build/kit/<cell>/ and extracted there, its
#       delays set beside the kit's Liberty (LIMIT=0.25: fail beyond 25 % off it)
#   make compare CELL=ir_inv_1 ARC=A:Y [TEMPLATE=t272]
#       a cell of library.tcl, from its build (every template unless TEMPLATE is given)
#   COMPARE_CORNERS="tt ss ff"   corners of library.tcl (tt when not given)
#   make compare-table           one table of every result under build/compare per corner
# Results: build/compare/{kit,<template>}/<cell>/<IN>-<OUT>/compare.{rpt,json}; each report
# ends in `VERDICT: PASS` or `VERDICT: FAIL`.

COMPARE      := $(PYTHON_EXE) $(TOP)/bench/compare.py
COMPARE_ARGS  = --arc '$(ARC)' $(if $(SIDE),--side '$(SIDE)') \
                $(foreach k,$(or $(COMPARE_CORNERS),tt),--corner $(k))
COMPARE_TEMPLATES = $(or $(TEMPLATE),$(TEMPLATES))

.PHONY: compare compare-table
ifneq ($(KIT),)
compare:
	$(COMPARE) --kit $(KIT) $(COMPARE_ARGS) --kit-liberty $(if $(LIMIT),--liberty-limit $(LIMIT))
else ifneq ($(CELL),)
compare: $(foreach t,$(COMPARE_TEMPLATES),\
           $(BUILD)/$(t)/$(CELL)/pex/$(CELL).spice $(BUILD)/$(t)/$(CELL)/$(CELL).lef)
	rc=0; for t in $(COMPARE_TEMPLATES); do \
	  $(COMPARE) --cell $(CELL) --template $$t $(COMPARE_ARGS) || rc=1; done; exit $$rc
else
compare:
	@echo "make compare: give KIT=<kit cell> or CELL=<cell of library.tcl>," \
	  "and ARC=IN:OUT (SIDE=PIN=0|1|lead,...)" >&2
	@exit 1
endif

COMPARE_RESULTS = $(or $(wildcard $(BUILD)/compare/*/*/*/compare.json),\
                    $(error no result under $(BUILD)/compare: run make compare first))
compare-table:
	rc=0; for k in $(or $(COMPARE_CORNERS),tt); do echo "corner $$k:"; \
	  $(COMPARE) --table $(COMPARE_RESULTS) --corner $$k || rc=1; done; exit $$rc
