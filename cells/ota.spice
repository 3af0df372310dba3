* folded-cascode OTA, PMOS input, switched-capacitor common-mode feedback
.subckt ota sum_p sum_n out_p out_n vocm ib phi1 phi2 vdd vss

* bias unit, 20 nA from ib, weak inversion
* Its gate is the PMOS bias of the whole pixel, which the photoreceptor copies too.
XMu ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NMOS bias, one unit copy into two stacked diodes
XMb vbnc ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* wide, so the cascodes' sources (the folding nodes) sit about 0.1 V under vbn
XMbc vbnc vbnc vbn vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* NMOS unit, 20 nA; the sinks are copies of it, since a wider sink runs at another threshold
XMbn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail, 49 nA: two units and a unit of twice the length (0.43 to 0.47 of a unit)
* The OTA runs at 1.25 times its first bias, so the largest step settles in 3 us with the drawn wiring.
XMt1 tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMt2 tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMt3 tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, lvt for tail headroom at 0.625 V input, 10 um2 each for flicker
* The well sits on vdd: body effect holds the pair's source above the folding nodes
* at 0.275 V input on fast, hot PMOS, where a source-tied well left it in triode.
XMip fold_n sum_p tail vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=4 nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
XMin fold_p sum_n tail vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=4 nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58

* NMOS sinks, 53 nA each: two copies of the diode and one of twice its length
XMsp1 fold_p vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsp2 fold_p vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsp3 fold_p vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsn1 fold_n vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsn2 fold_n vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsn3 fold_n vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NMOS cascodes, narrow to keep the folding nodes low for the input pair at 0.275 V
XMcnp out_p vbnc fold_p vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMcnn out_n vbnc fold_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58

* PMOS cascodes on the bias gate: the lvt threshold leaves the top sources 0.39 to 0.55 V
XMcpp out_p ib top_p vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcpn out_n ib top_n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* top sources, about 28 nA a side: one unit on the bias gate, the rest on cmfb
* With the whole source on cmfb its gates loaded the node with about 0.3 pF, so the 10 fF sense
* capacitors moved it too little and the output common mode rose 40 mV in phi2 at ff_hot. The fixed
* part is a whole unit, because a narrower PMOS here runs 10 to 20 % away from W/L.
XMpf_p top_p ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpc_p top_p cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpf_n top_n ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpc_n top_n cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* clock complements
XI1n phi1_b phi1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI1p phi1_b phi1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI2n phi2_b phi2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI2p phi2_b phi2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* sense capacitors, one 10 fF unit a side
XCcp out_p cmfb sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCcn out_n cmfb sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09

* refresh capacitors: across sense in phi1, charged to vocm minus the bias gate in phi2
* Both plates see equal voltages on either side of every open switch, so leakage stays small.
XCrp rp_out rp_gate sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCrn rn_out rn_gate sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09

* refresh switches, minimum transmission gates
* At cmfb's level the PMOS halves hardly conduct, so the NMOS halves' channel charge is left on cmfb
* when phi1 falls. That 0.4 fC on the 20 fF of sense capacitance put the output common mode 22 mV high
* through phi2. One NMOS dummy on cmfb, turned on by phi1_b, takes it back.
XD2 cmfb phi1_b cmfb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1pn rp_out phi1 out_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1pp rp_out phi1_b out_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2pn rp_gate phi1 cmfb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2pp rp_gate phi1_b cmfb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS3pn rp_out phi2 vocm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS3pp rp_out phi2_b vocm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS4pn rp_gate phi2 ib vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS4pp rp_gate phi2_b ib vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

XS1nn rn_out phi1 out_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1np rn_out phi1_b out_n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2nn rn_gate phi1 cmfb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2np rn_gate phi1_b cmfb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS3nn rn_out phi2 vocm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS3np rn_out phi2_b vocm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS4nn rn_gate phi2 ib vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS4np rn_gate phi2_b ib vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends ota
