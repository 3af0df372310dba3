* first-order delta-sigma modulator core
.subckt modulator vneg vpos vcmi vrefp vrefn vocm ib phi1 phi2 d vdd vss

Xint vneg vpos vcmi bp_p bp_n sum_p sum_n out_p out_n phi1 phi2 vdd vss integrator
Xota sum_p sum_n out_p out_n vocm ib phi1 phi2 vdd vss ota
Xcmp out_p out_n phi1 d d_b vdd vss comparator
Xfb d phi2 vrefp vrefn bp_p bp_n vdd vss fbsw

.ends modulator
