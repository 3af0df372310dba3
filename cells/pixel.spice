* pixel: photoreceptor and modulator, with estimated wire loads
.subckt pixel pd vlog vmid vcmi vrefp vrefn vocm ib phi1 phi2 d vdd vss

Xpr pd vlog vpix ib vdd vss photoreceptor
Xmod vpix vmid vcmi vrefp vrefn vocm ib phi1 phi2 d vdd vss modulator

* wire loads, estimated for a 45 x 45 um pixel
Cw_pd pd vss 1f
Cw_vpix vpix vss 3f
Cw_ib ib vss 3f

.ends pixel
