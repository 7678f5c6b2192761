# the kit's own Liberty, newer than the platform's copy
FLOW_LIBERTY_DIR := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
FLOW_LIBERTY_slow := $(FLOW_LIBERTY_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
FLOW_LIBERTY_fast := $(FLOW_LIBERTY_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
FLOW_LIBERTY_typ := $(FLOW_LIBERTY_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
