# ORFS design configuration for the adder blocks on sky130hd; GRAPL_ROOT, DESIGN_NAME and
# GRAPL_CELLS come from the project's Makefile.
export PLATFORM = sky130hd
export DESIGN_NICKNAME = $(DESIGN_NAME)

# our own synthesis (block/synth.tcl) stands in for the flow's
export SYNTH_NETLIST_FILES = $(GRAPL_ROOT)/build/$(DESIGN_NAME)/synth.v
export SDC_FILE = $(GRAPL_ROOT)/block/constraint.sdc

export ADDITIONAL_LEFS = $(foreach cell,$(GRAPL_CELLS),$(GRAPL_ROOT)/build/lef/$(cell).lef)
export ADDITIONAL_GDS = $(foreach cell,$(GRAPL_CELLS),$(GRAPL_ROOT)/build/gds/$(cell).gds)
export ADDITIONAL_LIBS = $(GRAPL_ROOT)/lib/grapl__tt_025C_0v50.lib

# the kit's adder, xor, majority and multiplexer cells are never used
export DONT_USE_CELLS += sky130_fd_sc_hd__fa_* sky130_fd_sc_hd__fah_* sky130_fd_sc_hd__fahcin_* \
    sky130_fd_sc_hd__fahcon_* sky130_fd_sc_hd__ha_* sky130_fd_sc_hd__xor2_* \
    sky130_fd_sc_hd__xor3_* sky130_fd_sc_hd__xnor2_* sky130_fd_sc_hd__xnor3_* \
    sky130_fd_sc_hd__maj3_* sky130_fd_sc_hd__mux2_* sky130_fd_sc_hd__mux2i_* \
    sky130_fd_sc_hd__mux4_*

# no step may resize, swap or buffer our cells (design review, row R2)
export PRE_FLOORPLAN_TCL = $(GRAPL_ROOT)/block/dont_touch.tcl
export DONT_BUFFER_PORTS = 1
export SKIP_PIN_SWAP = 1
export SKIP_GATE_CLONING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_CTS_REPAIR_TIMING = 1
export MATCH_CELL_FOOTPRINT = 1

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export NUM_CORES = 2
