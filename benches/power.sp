* power: analog power of the whole pixel at 1 nA
.include $ROOT/benches/refs.inc
.include $ROOT/benches/photodiode.inc
.include $ROOT/cells/modulator.spice
.include $ROOT/cells/pixel.spice
.param period=18.87u

* pixel supply, measured
Vdd vdd 0 {vdd}

* photoreceptor supply, carries the photocurrent, excluded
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
Vphi1 phi1s 0 PULSE(0 {vdd_dig} 0.2u 5n 5n 9.2u {period})
Vphi2 phi2s 0 PULSE(0 {vdd_dig} 9.635u 5n 5n 9.2u {period})
Rphi1 phi1s phi1 1k
Rphi2 phi2s phi2 1k

* photodiode at 1 nA
Xpdio pd 0 photodiode
Iph pd 0 1n

Xpix pd vlog vmid vcmi vrefp vrefn vocm ib phi1 phi2 d vdd 0 pixel

* decimator input gate on d
XMdn dl d 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMdp dl d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* 64 cycles from the operating point; the last 32 whole cycles are averaged
.tran 10n {64*period} 0 100n
.save i(vdd) v(vdd) v(d)
.control
run
meas tran idd avg i(vdd) from={32*18.87u} to={64*18.87u}
let analog_uw = -idd * v(vdd)[0] * 1e6
print analog_uw
meas tran d_avg_v avg v(d) from={32*18.87u} to={64*18.87u}
.endc
.end
