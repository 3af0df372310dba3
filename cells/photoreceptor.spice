* photoreceptor: logarithmic load and PMOS source follower
.subckt photoreceptor pd vlog vpix vbp vdd vss

* log load
* W/L = 10 keeps 1 uA in weak to moderate inversion, so pd falls 61 to 78 mV a decade at tt
XMlog vlog vlog pd vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16

* source follower, body on source in its own n-well
* 5 um2 of gate keeps its flicker near 20 uV at OSR 1024
XMsf vss pd vpix vpix sky130_fd_pr__pfet_01v8 w=2.5 l=2 nf=1
+ ad=0.725 as=0.725 pd=6.58 ps=6.58

* follower current source, one copy of the OTA's 20 nA unit
* W/L = 1 stays in weak inversion, saturated at 0.15 V
XMcs vpix vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends photoreceptor
