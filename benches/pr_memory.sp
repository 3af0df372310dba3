* pr_memory: the photodiode node at 10 pA under the modulator's sampling, after a 1 and after a 0
.include $ROOT/benches/refs.inc
.include $ROOT/benches/photodiode.inc
.include $ROOT/cells/modulator.spice
.include $ROOT/cells/pixel.spice
.param period=18.87u

.include $ROOT/benches/pixel_drive.inc

Xpdio pd 0 photodiode
Iph pd 0 10p

Xpix pd vlog vmid vcmi vrefp vrefn vocm ib phi1 phi2 d vdd 0 pixel

* Each phi1 joins vpix to a bottom plate that still holds the last DAC level, and the kick reaches pd
* through the follower's gate. At 10 pA pd recovers over about six cycles, so the first 24 of the
* 48 cycles (905.76 us) are not read.
.options klu
.control
save v(pd) v(d) v(vdd)
op
let pd_op = v(pd)
set pd_level = "$&pd_op"
tran 50n 905.76u 0 50n
let pd_dc = $pd_level

let first = 24
let last = 47
let count1 = 0
let count0 = 0
let sum1 = 0
let sum0 = 0
let worst = 0
let k = first
while k le last
  let t_end = k*18.87u + 9.39u
  let t_bit = k*18.87u - 4u
  meas tran pd_end find v(pd) at=$&t_end
  meas tran d_prev find v(d) at=$&t_bit
  let distance = 1000*(pd_end - pd_dc)
  let worst = max(worst, abs(distance))
  if d_prev > v(vdd)[0]/2
    let count1 = count1 + 1
    let sum1 = sum1 + distance
  else
    let count0 = count0 + 1
    let sum0 = sum0 + distance
  end
  let k = k + 1
end

if count1 < 1 or count0 < 1
  echo "pr_memory: the bits were all alike, $&count1 ones and $&count0 zeros"
else
  let after1_mv = sum1/count1
  let after0_mv = sum0/count0
  let memory_mv = abs(after1_mv - after0_mv)
  echo "pd_dc_v = $&pd_dc"
  echo "pd_after1_mv = $&after1_mv"
  echo "pd_after0_mv = $&after0_mv"
  echo "pd_memory_mv = $&memory_mv"
  echo "pd_distance_mv = $&worst"
  echo "cycles_after1 = $&count1"
  echo "cycles_after0 = $&count0"
end
.endc
.end
