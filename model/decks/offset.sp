* offset: the drawn core's input offset at mid-scale
.include $ROOT/benches/refs.inc
.param period=18.87u
.include $ROOT/benches/pixel_drive.inc

* input at mid-scale through the references' own impedance
Vpix_s pix_s 0 {vmid}
Rpix pix_s vpix 1k
Cpix vpix 0 1p

Xmod vpix vmid vcmi vrefp vrefn vocm ib phi1 phi2 d vdd 0 modulator

* photoreceptor current source on ib
XMib ib_load ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vib_load ib_load 0 {vmid}

* defined start for the latch and the floating summing nodes
.ic v(d)=0 v(xmod.d_b)={vdd} v(xmod.sum_p)={vcmi} v(xmod.sum_n)={vcmi}

.control
save v(xmod.out_p) v(xmod.out_n) v(d)
tran 20n 1.54734m 0 200n
wrdata offset.txt v(xmod.out_p) v(xmod.out_n) v(d)
.endc
.end
