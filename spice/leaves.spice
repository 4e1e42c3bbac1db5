* the leaf cells, as the Makefile netlists them from xschem
.include ../build/xschem/bias.spice
.include ../build/xschem/startup.spice
.include ../build/xschem/rtrim.spice
.include ../build/xschem/integ.spice
.include ../build/xschem/ctrim.spice
.include ../build/xschem/cmc.spice
.include ../build/xschem/outbuf.spice
