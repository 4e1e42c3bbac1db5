export DESIGN_NAME = ready_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(RETRIM_ROOT)/rtl/ready.sv
export SDC_FILE = $(RETRIM_ROOT)/flow/ready.sdc
export SYNTH_HDL_FRONTEND = slang

# the macro's slow corner (ss, 1.62 V, -40 C) and the fastest cells the kit has (hold)
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# a few dozen cells: a fixed die leaves room for the grid's straps
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.5

# every cell here is simulated as transistors in the whole-circuit benches: small cells, a tree of clkbuf_2
export ABC_AREA = 1
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2
export CTS_CLUSTER_SIZE = 10

export HOLD_SLACK_MARGIN = 0.02
export OR_SEED = 1

# no port buffers: the default pick, clkdlybuf4s15_1, fails Magic's licon.8a in the macro's DRC, and buf_2's
# placement KLayout's psdm.2
export DONT_BUFFER_PORTS = 1
