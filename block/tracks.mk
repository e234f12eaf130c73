# OpenROAD set-up of each row template (Library specification, §4 rows "SITE", "tracks",
# "grid"): block/tracks.py writes, from the template file, build/<t>/tracks.info,
# build/<t>/make_tracks.tcl (li1 and met1 from the template, met2 .. met5 from the sky130hd
# platform's make_tracks.tcl, read at run time) and build/<t>/site.lef (the template's SITE
# where the platform's tech LEF does not define it: T238's ir_t238).
# Included by the top Makefile, which sets TOP, BUILD, TEMPLATES, PYTHON_EXE, FLOW_HOME.
#   make tracks   every template's three files

TRACKS_PLATFORM := $(FLOW_HOME)/platforms/sky130hd/make_tracks.tcl
TRACKS_TECH_LEF := $(FLOW_HOME)/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef
TRACKS_SCRIPTS  := $(TOP)/block/tracks.py $(TOP)/block/tracks.tcl $(TOP)/signoff/tool.py \
                   $(TOP)/templates/templates.tcl

.PHONY: tracks
tracks: $(foreach t,$(TEMPLATES),$(BUILD)/$(t)/tracks.info)

define tracks_rules
$(BUILD)/$(1)/tracks.info: $(TRACKS_SCRIPTS) $(TRACKS_PLATFORM) $(TRACKS_TECH_LEF)
	$(PYTHON_EXE) $(TOP)/block/tracks.py --template $(1) --platform-tracks $(TRACKS_PLATFORM) --tech-lef $(TRACKS_TECH_LEF) --out $(BUILD)/$(1)
$(BUILD)/$(1)/make_tracks.tcl $(BUILD)/$(1)/site.lef: $(BUILD)/$(1)/tracks.info
endef
$(foreach t,$(TEMPLATES),$(eval $(call tracks_rules,$(t))))
