* pr_transfer: photoreceptor transfer for the model, 40 points a decade
.include $ROOT/benches/refs.inc
.include $ROOT/benches/photodiode.inc
.include $ROOT/benches/pr_fixture.inc

.control
dc vdecade -11.5 -5.5 0.025
let photocurrent = exp(ln(10)*v(decade))
wrdata transfer.txt v(vpix) photocurrent
* slopes at 10 pA and at 1 nA, where the dark current no longer counts, for the shot-noise check
meas dc vpix_a find v(vpix) at=-11.05
meas dc vpix_b find v(vpix) at=-10.95
let slope_10p = (vpix_a - vpix_b)/(0.1*ln(10))
meas dc vpix_c find v(vpix) at=-9.05
meas dc vpix_d find v(vpix) at=-8.95
let slope_1n = (vpix_c - vpix_d)/(0.1*ln(10))
print slope_10p slope_1n
.endc
.end
