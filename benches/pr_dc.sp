* pr_dc: photoreceptor DC sweep with the OTA's own bias
.include $ROOT/benches/refs.inc
.include $ROOT/benches/photodiode.inc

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

.control
dc vdecade -11 -6 0.25
let lo = v(wlo)[0]
let hi = v(whi)[0]
let inside_low = vecmin(v(vpix)) - lo
let inside_high = hi - vecmax(v(vpix))
let headroom = vecmin(v(vdd) - v(vpix))
meas dc vpix_10p find v(vpix) at=-11
meas dc vpix_100p find v(vpix) at=-10
meas dc vpix_1n find v(vpix) at=-9
meas dc vpix_10n find v(vpix) at=-8
meas dc vpix_100n find v(vpix) at=-7
meas dc vpix_1u find v(vpix) at=-6
let vbp_v = v(ib)[0]
print vbp_v
let margin_mv = 1000 * inside_low
if inside_high < inside_low
  let margin_mv = 1000 * inside_high
end
let headroom_mv = 1000 * headroom
print margin_mv headroom_mv
.endc
.end
