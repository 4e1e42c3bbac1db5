* the cells, as the Makefile netlists them: four leaves from xschem, and rosc_core with its three leaves
.include ../build/xschem/startup.spice
.include ../build/xschem/rtrim.spice
.include ../build/xschem/ctrim.spice
.include ../build/xschem/outbuf.spice
.include ../build/layout/rosc_core.spice
