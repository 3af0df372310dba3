* startup: modulator from a supply ramp with every capacitor discharged
.include $ROOT/benches/refs.inc
.include $ROOT/cells/modulator.spice
.param period=18.87u ramp=10u

* supply and references share one rail, so all of them ramp together
Vdd vdd 0 PWL(0 0 {ramp} {vdd})
Vdig dig 0 PWL(0 0 {ramp} {vdd_dig})
Vmid mid_src 0 PWL(0 0 {ramp} {vmid})
Rmid mid_src vpos 1k
Cmid vpos 0 1p
Vcmi cmi_src 0 PWL(0 0 {ramp} {vcmi})
Rcmi cmi_src vcmi 1k
Ccmi vcmi 0 1p
Vrefp refp_src 0 PWL(0 0 {ramp} {vmid+dvr/2})
Rrefp refp_src vrefp 1k
Crefp vrefp 0 1p
Vrefn refn_src 0 PWL(0 0 {ramp} {vmid-dvr/2})
Rrefn refn_src vrefn 1k
Crefn vrefn 0 1p
Vocm ocm_src 0 PWL(0 0 {ramp} {vocm})
Rocm ocm_src vocm 1k
Cocm vocm 0 1p
Iib ib 0 PWL(0 0 {ramp} {ibias})

* mid-window input in place of the photoreceptor
Vpix pix_src 0 PWL(0 0 {ramp} {vmid})
Rpix pix_src vpix 1k
Cpix vpix 0 1p

* clocks from the ramping logic rail, 5 ns edges, 1 kohm each
Vunit1 unit1 0 PULSE(0 1 0.2u 5n 5n 9.2u {period})
Vunit2 unit2 0 PULSE(0 1 9.635u 5n 5n 9.2u {period})
Bphi1 phi1_src 0 V = v(dig) * v(unit1)
Bphi2 phi2_src 0 V = v(dig) * v(unit2)
Rphi1 phi1_src phi1 1k
Rphi2 phi2_src phi2 1k

Xmod vpix vpos vcmi vrefp vrefn vocm ib phi1 phi2 d vdd 0 modulator

* loads: photoreceptor current source on ib, decimator gate on d
XMib vdd ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdn d_load d 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMdp d_load d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.tran 10n {128*period} 0 50n uic
.control
save v(xmod.out_p) v(xmod.out_n) v(phi1) v(phi2) v(d) v(vocm)
run
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(xmod.out_p) v(xmod.out_n) v(phi1) v(phi2) v(d) v(vocm)
.endc
.end
