* first-order delta-sigma modulator core
.subckt modulator vneg vpos vcmi vrefp vrefn vocm ib phi1 phi2 d vdd vss

Xint vneg vpos vcmi bp_p bp_n sum_p sum_n out_p out_n phi1 phi2 vdd vss integrator
Xota sum_p sum_n out_p out_n vocm ib phi1 phi2 vdd vss ota
Xcmp out_p out_n phi1 d d_b vdd vss comparator
Xfb d phi2 vrefp vrefn bp_p bp_n vdd vss fbsw

* estimated wire loads, dropped once the core is extracted
* The summing nodes get the least, because their parasitic lowers the feedback factor.
Csum_p sum_p vss 2f
Csum_n sum_n vss 2f
Cout_p out_p vss 4f
Cout_n out_n vss 4f
Cbp_p bp_p vss 4f
Cbp_n bp_n vss 4f
Cd d vss 3f

.ends modulator
