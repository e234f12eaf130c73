# Liberty gates (Library specification, §8), included from signoff/signoff.mk.
#   make liberty-signoff   every gate below; each report is written only when its gate passes
#                          (a failing run leaves <report>.tmp beside it)
# Inputs: committed cells/<cell>/<t>/<cell>__<suffix>.lib, regenerated
# build/<t>/char/<cell>__<suffix>.lib and merged build/<t>/char/irsc_<t>__<suffix>.lib
# (char/char.mk makes them), the extraction with parasitics build/<t>/<cell>/pex/<cell>.spice,
# and the Verilog models cells/<cell>/<cell>.v.

LIBGATE       := $(TOP)/signoff/liberty
LIBGATE_SRC   := $(LIBGATE)/libparse.py
LIB_SUFFIX_tt := tt_025C_1v80
LIB_SUFFIX_ss := ss_100C_1v60
LIB_SUFFIX_ff := ff_n40C_1v95
LIB_COMMITTED := $(foreach c,$(CELLS),$(foreach t,$(TEMPLATES),$(foreach k,$(CORNERS),\
                   $(TOP)/cells/$(c)/$(t)/$(c)__$(LIB_SUFFIX_$(k)).lib)))
LIB_REGEN     := $(foreach c,$(CELLS),$(foreach t,$(TEMPLATES),$(foreach k,$(CORNERS),\
                   $(BUILD)/$(t)/char/$(c)__$(LIB_SUFFIX_$(k)).lib)))
LIB_MERGED    := $(foreach t,$(TEMPLATES),$(foreach k,$(CORNERS),\
                   $(BUILD)/$(t)/char/irsc_$(t)__$(LIB_SUFFIX_$(k)).lib))
LIB_ARC_RPTS  := $(foreach c,$(CELLS),$(foreach t,$(TEMPLATES),$(foreach k,$(CORNERS),\
                   $(BUILD)/$(t)/$(c)/liberty_arc_$(k).rpt)))

.PHONY: liberty-signoff liberty-compare liberty-arc liberty-sta liberty-verilog
liberty-signoff: liberty-compare liberty-arc liberty-sta liberty-verilog
liberty-compare: $(BUILD)/liberty/compare.rpt
liberty-arc: $(LIB_ARC_RPTS)
liberty-sta: $(BUILD)/liberty/sta_read.rpt
liberty-verilog: $(BUILD)/liberty/verilog_delays.rpt

# committed against regenerated: 1 % or 0.5 ps for times, 1 % otherwise
$(BUILD)/liberty/compare.rpt: $(LIB_COMMITTED) $(LIB_REGEN) $(LIBGATE)/compare.py $(LIBGATE_SRC)
	@mkdir -p $(@D)
	$(PYTHON_EXE) $(LIBGATE)/compare.py --all --top $(TOP) --report $@.tmp
	@mv $@.tmp $@

# one arc per cell re-simulated by the independent bench: 5 % or 2 ps
define LIB_ARC_RULE
$(BUILD)/$(1)/$(2)/liberty_arc_$(3).rpt: $(TOP)/cells/$(2)/$(1)/$(2)__$(LIB_SUFFIX_$(3)).lib \
    $(BUILD)/$(1)/$(2)/pex/$(2).spice $(LIBGATE)/arc_check.py $(LIBGATE)/bench/arc_bench.py $(LIBGATE_SRC)
	@mkdir -p $$(@D)
	$(PYTHON_EXE) $(LIBGATE)/arc_check.py --lib $$< --netlist $(BUILD)/$(1)/$(2)/pex/$(2).spice \
	    --corner $(3) --workdir $(BUILD)/$(1)/$(2)/liberty_arc_$(3) --report $$@.tmp
	@mv $$@.tmp $$@
endef
$(foreach c,$(CELLS),$(foreach t,$(TEMPLATES),$(foreach k,$(CORNERS),\
  $(eval $(call LIB_ARC_RULE,$(t),$(c),$(k))))))

# OpenSTA reads every Liberty file, per cell and merged, with no error or warning
$(BUILD)/liberty/sta_read.rpt: $(LIB_COMMITTED) $(LIB_REGEN) $(LIB_MERGED) $(LIBGATE)/sta_read.py \
    $(LIBGATE)/sta_read.tcl
	@mkdir -p $(@D)
	$(PYTHON_EXE) $(LIBGATE)/sta_read.py --all --top $(TOP) --report $@.tmp
	@mv $@.tmp $@

# the Verilog models' specify delays equal the T272 tt Liberty's cell_rise/cell_fall [0][0]
$(BUILD)/liberty/verilog_delays.rpt: $(foreach c,$(CELLS),$(TOP)/cells/$(c)/$(c).v \
    $(TOP)/cells/$(c)/t272/$(c)__tt_025C_1v80.lib) $(LIBGATE)/verilog_delays_check.py $(LIBGATE_SRC)
	@mkdir -p $(@D)
	$(PYTHON_EXE) $(LIBGATE)/verilog_delays_check.py --top $(TOP) --report $@.tmp $(CELLS)
	@mv $@.tmp $@
