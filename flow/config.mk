export DESIGN_NAME = scpa_decoder
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(dir $(DESIGN_CONFIG))../rtl/scpa_decoder.sv)
export SDC_FILE = $(abspath $(dir $(DESIGN_CONFIG))constraint.sdc)
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
export DIE_AREA = 0 0 80 80
export CORE_AREA = 5 5 75 75
export PLACE_DENSITY = 0.5

# CORNERS
# The stock flow repairs a single corner unless it is given both.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v40.lib
# Hold is judged on the kit's fastest view, at 1.95 V, above our 1.8 V.
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# The flow's last slack can sit 25 ps from sign-off's.
export HOLD_SLACK_MARGIN = 0.1
