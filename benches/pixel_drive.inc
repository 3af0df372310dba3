* supplies, references, bias, clocks and the load on d of the whole pixel, as the array sees it
* The pixel's vdd is measured for power. vlog carries the photocurrent, which the power figure excludes.
Vdd vdd 0 {vdd}
Vlogs vlogs 0 {vlogv}
Rlog vlogs vlog 1k
Clog vlog 0 1p

* references, 1 kohm and 1 pF each
Vmids mids 0 {vmid}
Rmid mids vmid 1k
Cmid vmid 0 1p
Vcmis cmis 0 {vcmi}
Rcmi cmis vcmi 1k
Ccmi vcmi 0 1p
Vrefps refps 0 {vmid + dvr/2}
Rrefp refps vrefp 1k
Crefp vrefp 0 1p
Vrefns refns 0 {vmid - dvr/2}
Rrefn refns vrefn 1k
Crefn vrefn 0 1p
Vocms ocms 0 {vocm}
Rocm ocms vocm 1k
Cocm vocm 0 1p

* column mirror
Ib ib 0 {ibias}

* clocks, 5 ns edges through 1 kohm
Vphi1 phi1s 0 PULSE(0 {vdd_dig} 0.2u 5n 5n 9.2u 18.87u)
Vphi2 phi2s 0 PULSE(0 {vdd_dig} 9.635u 5n 5n 9.2u 18.87u)
Rphi1 phi1s phi1 1k
Rphi2 phi2s phi2 1k

* decimator input gate, the load on d
XMdn dl d 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMdp dl d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
