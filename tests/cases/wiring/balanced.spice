* modulator wiring with known couplings
.subckt modulator vneg vpos vcmi vrefp vrefn vocm ib phi1 phi2 d vdd vss
X0 a b c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Cw0 sum_p vss 3f
Cw1 sum_n vss 3e-15
Cw2 sum_p sum_n 0.5f
Cw3 sum_p out_n 1.0f
Cw4 sum_n out_p 1.0f
Cw5 phi1 sum_p 0.02f
Cw6 xint_phi2_top sum_n 30a
Cw7 out_p vss 10f
Cw8 out_n vss 10.2f
Cw9 out_p out_n 2f
Cw10 xint_top_pos vss 4f
Cw11 xint_top_neg vss 4f
Cw12 xota_fold_p ib 0.4f
Cw13 xota_fold_n ib 0.1f
+
Cw14 xota_fold_p vss 5f
Cw15 xota_fold_n vss 5f
Cw16 vss vss 9f
.ends modulator
.subckt other a b
C1 a b 1p
.ends other
