* pr_transfer: photoreceptor transfer for the model, 40 points a decade
.include $ROOT/benches/refs.inc
.include $ROOT/benches/photodiode.inc
.include $ROOT/benches/pr_fixture.inc

* a second photodiode, held at pd's level at 10 pA, for the dark current there
Xdark dark 0 photodiode
Vdark dark 0 0

.control
dc vdecade -11.5 -5.5 0.025
let photocurrent = exp(ln(10)*v(decade))
wrdata transfer.txt v(vpix) photocurrent
* slope and dark current at 10 pA, for the shot-noise check
meas dc vpix_a find v(vpix) at=-11.05
meas dc vpix_b find v(vpix) at=-10.95
let slope_10p = (vpix_a - vpix_b)/(0.1*ln(10))
meas dc pd_10p find v(pd) at=-11
print slope_10p
alter vdark dc = $&pd_10p
op
let dark_10p = i(vdark)
print dark_10p
.endc
.end
