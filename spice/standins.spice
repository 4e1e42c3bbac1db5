* stand-ins for the trim arrays in the drawn macro until they are drawn (layout/retrim_clock.tcl draws them); the
* macro's LVS and its duty row take these in place of build/xschem/ctrim.spice and rtrim.spice, code inputs open
.subckt ctrim vint vss vdd fc0 fc1 fc2 fc3 fc4 fc5 fc6 fc7 fc8 fc9
* about 300 unit MIMs, the array's load near mid code
XC vint vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
.ends ctrim
.subckt rtrim vr vss vdd tc0 tc1 tc2 tc3 tc4
* about 22 kohm, near R at mid code
XR vr vss vss sky130_fd_pr__res_high_po_0p35 L=24 mult=1 m=1
.ends rtrim
