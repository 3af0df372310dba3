* switched-capacitor integrator, Cs/Ci = 1/3, bottom-plate sampling
.subckt integrator vneg vpos vcmi bp_p bp_n sum_p sum_n out_p out_n phi1 phi2 vdd vss

* phi1 phases
* The top plates open two inverters after phi1 falls and the bottom plates two slower
* inverters later (0.5 to 0.9 ns at the 50 % points), so the sample is taken on the top plate.
* Long first stages keep the crowbar current of the 5 ns bench edges small.
XI1n phi1_b phi1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI1p phi1_b phi1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI2n phi1_top phi1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI2p phi1_top phi1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* long channels for the top-to-bottom delay
XI3n phi1_late_b phi1_top vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI3p phi1_late_b phi1_top vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI4n phi1_late phi1_late_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI4p phi1_late phi1_late_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* phi2 phases, same order
XI5n phi2_b phi2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI5p phi2_b phi2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI6n phi2_top phi2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI6p phi2_top phi2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI7n phi2_late_b phi2_top vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI7p phi2_late_b phi2_top vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI8n phi2_late phi2_late_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI8p phi2_late phi2_late_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* bottom-plate sampling gates, minimum size: 0.4 Mohm worst case (ss, 1.62 V, 0.9 V) is 8 ns on 20 fF
XSPn bottom_pos phi1_late vpos vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSPp bottom_pos phi1_late_b vpos vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSNn bottom_neg phi1_late vneg vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSNp bottom_neg phi1_late_b vneg vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bottom plates to the DAC in phi2
XDPn bottom_pos phi2_late bp_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDPp bottom_pos phi2_late_b bp_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDNn bottom_neg phi2_late bp_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDNp bottom_neg phi2_late_b bp_n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* top plates, NMOS only: they sit at 0.3 to 0.65 V, minimum size for least injection
XTPc top_pos phi1_top vcmi vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTNc top_neg phi1_top vcmi vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* The plate that samples vpos is switched onto sum_n (and vneg onto sum_p).
* Ci crosses each summing node to the opposite output, so this pairing gives
* dv = (Cs/Ci)(u - (bp_p - bp_n)) with the non-inverting OTA. The straight pairing flips the sign
* and turns the one-bit loop into positive feedback.
XTPs top_pos phi2_top sum_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTNs top_neg phi2_top sum_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Cs, two units a side, top plate (c0) on the summing side
* A unit is 10 fF: 2 fF/um2 on (w + 0.15 um)(l + 0.15 um).
XCsp1 top_pos bottom_pos sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCsp2 top_pos bottom_pos sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCsn1 top_neg bottom_neg sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCsn2 top_neg bottom_neg sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09

* Ci, six units a side, top plate on the summing node
XCip1 sum_p out_n sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCip2 sum_p out_n sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCip3 sum_p out_n sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCip4 sum_p out_n sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCip5 sum_p out_n sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCip6 sum_p out_n sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCin1 sum_n out_p sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCin2 sum_n out_p sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCin3 sum_n out_p sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCin4 sum_n out_p sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCin5 sum_n out_p sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCin6 sum_n out_p sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09

.ends integrator
