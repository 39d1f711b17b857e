export DESIGN_NAME     = alfos_digital
export DESIGN_NICKNAME = alfos_digital
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(ALFOS_ROOT)/rtl/alfos_seq.sv \
                            $(ALFOS_ROOT)/rtl/alfos_tcomp.sv \
                            $(ALFOS_ROOT)/rtl/alfos_digital.sv
export SDC_FILE           = $(ALFOS_ROOT)/flow/alfos_digital.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export DIE_AREA       = 0 0 170 170
export CORE_AREA      = 5.52 5.44 164.22 163.2
export PLACE_DENSITY  = 0.6
