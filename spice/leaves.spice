* the cells, as the Makefile netlists them: four leaves from xschem, rosc_core with its three leaves, and the
* ready logic as the flow's gate netlist
.include ../build/xschem/startup.spice
.include ../build/xschem/rtrim.spice
.include ../build/xschem/ctrim.spice
.include ../build/xschem/outbuf.spice
.include ../build/layout/rosc_core.spice
.include ../build/ready/ready_logic.spice
