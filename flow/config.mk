# Sequencer on sky130hd

export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(SEQUENCER_ROOT)/rtl/sequencer.sv
export SDC_FILE = $(SEQUENCER_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Time and repair at both library corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The core spans two pitches of the met4 and met5 straps, so the power grid reaches every row.
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.40

export EQUIVALENCE_CHECK = 0
