* pr_dc: photoreceptor DC sweep with the OTA's own bias
.include $ROOT/benches/refs.inc
.include $ROOT/benches/photodiode.inc
.include $ROOT/benches/pr_fixture.inc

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
