* power: analog power of the whole pixel at 1 nA
.include $ROOT/benches/refs.inc
.include $ROOT/benches/photodiode.inc
.include $ROOT/cells/modulator.spice
.include $ROOT/cells/pixel.spice
.param period=18.87u

.include $ROOT/benches/pixel_drive.inc

* photodiode at 1 nA
Xpdio pd 0 photodiode
Iph pd 0 1n

Xpix pd vlog vmid vcmi vrefp vrefn vocm ib phi1 phi2 d vdd 0 pixel

* 64 cycles from the operating point; the last 32 whole cycles are averaged
.tran 10n {64*period} 0 100n
.save i(vdd) v(vdd) v(d)
.control
run
meas tran idd avg i(vdd) from={32*18.87u} to={64*18.87u}
let analog_uw = -idd * v(vdd)[0] * 1e6
print analog_uw
meas tran d_avg_v avg v(d) from={32*18.87u} to={64*18.87u}
.endc
.end
