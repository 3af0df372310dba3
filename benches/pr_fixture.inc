* photoreceptor with the OTA's own bias, photocurrent set by the decade control
* supplies and references, each through 1 kohm and 1 pF
Vdd vdd 0 {vdd}
Vlogs vlogs 0 {vlogv}
Rlog vlogs vlog 1k
Clog vlog 0 1p
Vcmis vcmis 0 {vcmi}
Rcmi vcmis vcmi 1k
Ccmi vcmi 0 1p
Vocms vocms 0 {vocm}
Rocm vocms vocm 1k
Cocm vocm 0 1p

* window edges, read by the control block
Vwlo wlo 0 {vmid - dvr}
Vwhi whi 0 {vmid + dvr}

* column mirror
Ib ib 0 {ibias}

* OTA in its phi1 state, inputs at vcmi, for its bias network
Vphi1 phi1 0 {vdd_dig}
Vphi2 phi2 0 0
Xota vcmi vcmi outp outn vocm ib phi1 phi2 vdd 0 ota

* photodiode, photocurrent and the photoreceptor
Xpdio pd 0 photodiode
* photocurrent, swept on a log scale by the decade control
Vdecade decade 0 -9
Bph pd 0 I = pow(10, v(decade))
Xpr pd vlog vpix ib vdd 0 photoreceptor

