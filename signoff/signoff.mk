# Sign-off gates (Library specification, §8), one fragment per gate family.
include $(TOP)/signoff/drc.mk
include $(TOP)/signoff/lvs.mk
include $(TOP)/signoff/liberty.mk
include $(TOP)/signoff/conform.mk
include $(TOP)/signoff/hold.mk
# After drc.mk: the HVTP gate judges its layouts too.
include $(TOP)/signoff/hvtp.mk
