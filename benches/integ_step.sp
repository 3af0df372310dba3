* integ_step: modulator settling on its largest step, both window ends
Vdd vdd 0 {vdd}
.include $ROOT/benches/refs.inc
.include $ROOT/cells/modulator.spice
.param period=18.87u
* tight tolerances, because the 0.1 % band is only 0.23 mV wide
.option reltol=1e-5 vntol=1e-7

* clocks
Vphi1 phi1_src 0 PULSE(0 {vdd_dig} 0.2u 5n 5n 9.2u {period})
Vphi2 phi2_src 0 PULSE(0 {vdd_dig} 9.635u 5n 5n 9.2u {period})
Rphi1 phi1_src phi1 1k
Rphi2 phi2_src phi2 1k

* references, 1 kohm and 1 pF each
Vmid mid_src 0 {vmid}
Rmid mid_src vpos 1k
Cmid vpos 0 1p
Vcmi cmi_src 0 {vcmi}
Rcmi cmi_src vcmi 1k
Ccmi vcmi 0 1p
Vrefp refp_src 0 {vmid+dvr/2}
Rrefp refp_src vrefp 1k
Crefp vrefp 0 1p
Vrefn refn_src 0 {vmid-dvr/2}
Rrefn refn_src vrefn 1k
Crefn vrefn 0 1p
Vocm ocm_src 0 {vocm}
Rocm ocm_src vocm 1k
Cocm vocm 0 1p
Iib ib 0 {ibias}

* Input: sixteen cycles at u = dvr/4 while the common mode settles, then twelve cycles at
* each window end in turn. Every change of end makes one step of 2 dvr Cs/Ci, taken with the
* summing nodes still near the other end's common mode. Changes fall in the gap after phi2, so
* the next phi1 samples a settled input. A change inside phi2 couples into the DAC's nodes through
* the wiring and would be read as the transfer's own settling.
Vpix pix_src 0 PWL(0 {vmid-dvr/4}
+ {15*period+18.95u} {vmid-dvr/4} {15*period+18.96u} {vmid+dvr}
+ {27*period+18.95u} {vmid+dvr} {27*period+18.96u} {vmid-dvr}
+ {39*period+18.95u} {vmid-dvr} {39*period+18.96u} {vmid+dvr})
Rpix pix_src vpix 1k
Cpix vpix 0 1p

Xmod vpix vpos vcmi vrefp vrefn vocm ib phi1 phi2 d vdd 0 modulator

* loads: photoreceptor current source on ib, decimator gate on d
XMib vdd ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdn d_load d 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMdp d_load d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* defined start for the latch and the floating summing nodes
.ic v(d)=0 v(xmod.d_b)={vdd} v(xmod.sum_p)={vcmi} v(xmod.sum_n)={vcmi}

.tran 5n {52*period} 0 20n
.control
save v(xmod.out_p) v(xmod.out_n) v(xmod.sum_p) v(xmod.sum_n) v(phi1) v(phi2) v(vpix) v(vpos) v(xmod.xota.tail) v(vdd) v(vocm)
run
* The tail is an inner net of the OTA, whose name differs between the schematic and an
* extraction, so it is written under a name of its own.
let ota_tail = v(xmod.xota.tail)
set wr_singlescale
set wr_vecnames
wrdata integ_step.txt v(xmod.out_p) v(xmod.out_n) v(xmod.sum_p) v(xmod.sum_n) v(phi1) v(phi2) v(vpix) v(vpos) ota_tail v(vdd) v(vocm)
.endc
.end
