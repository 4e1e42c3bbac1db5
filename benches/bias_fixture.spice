* bench bias fixture, in place of the bias cell: an ideal I_B into a diode-connected unit copy (low-voltage
* cascode), vbpc from a 3/1 lvt diode
ib vbp 0 50u
xfd1 fx vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xfd2 vbp vbpc fx vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
ibc vbpc 0 50u
xfd3 vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=3 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
* the fixture loop has a false zero-current solution; start the operating point near the right one
.nodeset v(vbp)={vdd-0.65} v(fx)={vdd-0.35}
