* One copy of the modulator core's analog loop, with its clocks held at one phase.
* dm_v and dm_i are the two runs of the double injection at the OTA inputs. cm_g and cm_o
* inject into the common-mode feedback node and into the output common mode.
.subckt loop_fixture vdd
+ params: phase1=0 vpix_level=1.2 dac=1 out_end=0 dm_v=0 dm_i=0 cm_g=0 cm_o=0 lhold=1e9

* references through 1 kohm and 1 pF
Vmid_s mid_s 0 {vmid}
Rmid mid_s mid 1k
Cmid mid 0 1p
Vpix_s pix_s 0 {vpix_level}
Rpix pix_s pix 1k
Cpix pix 0 1p
Vcmi_s cmi_s 0 {vcmi}
Rcmi cmi_s cmi 1k
Ccmi cmi 0 1p
Vrefp_s refp_s 0 {vmid + dvr/2}
Rrefp refp_s refp 1k
Crefp refp 0 1p
Vrefn_s refn_s 0 {vmid - dvr/2}
Rrefn refn_s refn 1k
Crefn refn 0 1p
Vocm_s ocm_s 0 {vocm}
Rocm ocm_s ocm 1k
Cocm ocm 0 1p
Ib ib 0 {ibias}

* static clocks and DAC bit
Vphi1_s phi1_s 0 {phase1*vdd_dig}
Rphi1 phi1_s phi1 1k
Vphi2_s phi2_s 0 {(1 - phase1)*vdd_dig}
Rphi2 phi2_s phi2 1k
Vd_s d_s 0 {dac*vdd_dig}
Rd d_s d 1k

* the loop
Xint pix mid cmi bp_p bp_n isum_p isum_n out_p out_n phi1 phi2 vdd 0 integrator
Xfb d phi2 refp refn bp_p bp_n vdd 0 fbsw
Xota fsum_p fsum_n out_p out_n ocm ib phi1 phi2 vdd 0 ota
Xcmp out_p out_n phi1 q qb vdd 0 comparator

* photoreceptor current source on ib
XMpr pr_drain ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vpr pr_drain 0 {vmid}

* wiring between the leaves, as the extracted modulator has it
* Each leaf brings its own wiring with its extraction. The modulator's wires between them add about
* 0.6 fF on each summing node, 4.9 fF on each output and 1.2 fF on each bottom-plate node.
Csum_p fsum_p 0 0.6f
Csum_n fsum_n 0 0.6f
Cout_p out_p 0 4.9f
Cout_n out_n 0 4.9f
Cbp_p bp_p 0 1.2f
Cbp_n bp_n 0 1.2f

* loop break at the OTA inputs
Vbreak_p fsum_p isum_p dc 0 ac {dm_v} 0
Vbreak_n fsum_n isum_n dc 0 ac {dm_v} 180
Iinj_p 0 fsum_p dc 0 ac {dm_i} 0
Iinj_n 0 fsum_n dc 0 ac {dm_i} 180

* common-mode injections
Iinj_g 0 xota.cmfb dc 0 ac {cm_g}
Iinj_op 0 out_p dc 0 ac {cm_o/2}
Iinj_on 0 out_n dc 0 ac {cm_o/2}

* DC paths for the capacitor-only nodes
* The inductors hold each node at its end-of-phase value in .op and are open at the loop's
* frequencies (resonance near 20 Hz at 1e9 H). The summing nodes sit at vcmi + u/2 with the output
* at out_end, and the feedback node at the value its refresh capacitors settle to.
Lsum_p isum_p hold_p {lhold}
Lsum_n isum_n hold_n {lhold}
Bsum_p hold_p 0 v = v(cmi) + (v(mid) - v(pix))/2 - (v(out_p) - v(out_n) - out_end)/2
Bsum_n hold_n 0 v = v(cmi) + (v(mid) - v(pix))/2 + (v(out_p) - v(out_n) - out_end)/2
Lcmfb xota.cmfb hold_cmfb {lhold}
Bcmfb hold_cmfb 0 v = (v(out_p) + v(out_n))/2 + v(ib) - v(ocm)

.ends loop_fixture
