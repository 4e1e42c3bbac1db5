* copies of the rest of the macro on vbp and vbpc: two integrators (unit), two comparator references (i_b/8) and
* two detector loads (i_b/2)
.subckt copy vdd vbp vbpc out w=40 nf=4
xm c vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W={w} L=1 nf={nf} ad={int((nf+1)/2)*w/nf*0.29} as={int((nf+2)/2)*w/nf*0.29}
+ pd={2*int((nf+1)/2)*(w/nf+0.29)} ps={2*int((nf+2)/2)*(w/nf+0.29)}
xc out vbpc c vdd sky130_fd_pr__pfet_01v8_lvt W={w} L=0.5 nf={nf} ad={int((nf+1)/2)*w/nf*0.29} as={int((nf+2)/2)*w/nf*0.29}
+ pd={2*int((nf+1)/2)*(w/nf+0.29)} ps={2*int((nf+2)/2)*(w/nf+0.29)}
.ends
vload load 0 0.6
xl1 vdd vbp vbpc load copy
xl2 vdd vbp vbpc load copy
xl3 vdd vbp vbpc load copy w=5 nf=1
xl4 vdd vbp vbpc load copy w=5 nf=1
xl7 vdd vbp vbpc load copy w=20 nf=2
xl8 vdd vbp vbpc load copy w=20 nf=2
