* bench photodiode: n-well to substrate, 10 x 10 um
* junction capacitance and a dark current that rises with temperature come from the kit's model
.subckt photodiode pd vss
Xpd vss pd sky130_fd_pr__photodiode area=100 perim=40
.ends photodiode
