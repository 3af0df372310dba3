* power: analog power of the whole pixel at 1 nA
.include $ROOT/benches/refs.inc
.include $ROOT/benches/photodiode.inc
.include $ROOT/cells/modulator.spice
.param period=18.87u

.include $ROOT/benches/pixel_drive.inc

* photodiode at 1 nA
Xpdio pd 0 photodiode
Iph pd 0 1n

* The pixel's two blocks as cells/pixel.spice joins them, with its wire loads, but the
* photoreceptor on a supply of its own, so the power splits by block.
Vdd_pr vdd_pr 0 {vdd}
Xpr pd vlog vpix ib vdd_pr 0 photoreceptor
Xmod vpix vmid vcmi vrefp vrefn vocm ib phi1 phi2 d vdd 0 modulator
Cw_pd pd 0 1f
Cw_vpix vpix 0 3f
Cw_ib ib 0 3f

* 64 cycles from the operating point; the last 32 whole cycles are averaged
.tran 10n {64*period} 0 100n
.save i(vdd) i(vdd_pr) v(vdd) v(d)
.control
run
meas tran idd avg i(vdd) from={32*18.87u} to={64*18.87u}
meas tran idd_pr avg i(vdd_pr) from={32*18.87u} to={64*18.87u}
let photoreceptor_uw = -idd_pr * v(vdd)[0] * 1e6
let core_uw = -idd * v(vdd)[0] * 1e6
let analog_uw = photoreceptor_uw + core_uw
print photoreceptor_uw core_uw analog_uw
meas tran d_avg_v avg v(d) from={32*18.87u} to={64*18.87u}
.endc
.end
