* cmp_check: comparator decisions on +-1 mV at the modulator's clock, with its load on q
.include $ROOT/benches/refs.inc
.param period=18.87u delta=1m

Vdd vdd 0 {vdd}

* clock as phi1, and phi2 for the load's select gates, 5 ns edges through 1 kohm
Vclk clk_src 0 PULSE(0 {vdd_dig} 0.2u 5n 5n 9.2u {period})
Rclk clk_src clk 1k
Vphi2 phi2_src 0 PULSE(0 {vdd_dig} 9.635u 5n 5n 9.2u {period})
Rphi2 phi2_src phi2 1k

* +1, +1, -1, -1 mV about vocm, repeated
* Every decision follows one of each sign, so both the kick left by a 1 and by a 0 are met. The
* input changes in phi2, as the integrator's output does.
Vinp inp_src 0 PULSE({vocm + delta/2} {vocm - delta/2} {12u + period} 100n 100n {2*period - 100n} {4*period})
Vinn inn_src 0 PULSE({vocm - delta/2} {vocm + delta/2} {12u + period} 100n 100n {2*period - 100n} {4*period})
* Each input is driven as the OTA drives it in phi1: its closed-loop output resistance, 1/(beta gm)
* with beta near 0.7 and gm near 0.55 uS, and its load, Ci in series with the floating summing node,
* the common-mode sense capacitor and the wiring. The clock's kick lands on that load and is seen.
Rinp inp_src inp 2.5meg
Cinp inp 0 50f
Rinn inn_src inn 2.5meg
Cinn inn 0 50f

Xcmp inp inn clk q qb vdd 0 comparator

* load on q: the DAC's switches with Cs and wire on the plates, the wire and the decimator's gate
Vrefp refp 0 {vmid + dvr/2}
Vrefn refn 0 {vmid - dvr/2}
Xfb q phi2 refp refn bp_p bp_n vdd 0 fbsw
Cbp_p bp_p 0 24f
Cbp_n bp_n 0 24f
Cq q 0 3f
XMdn q_load q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMdp q_load q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* defined start, q low against the first decision
.ic v(q)=0 v(qb)={vdd}

* The regeneration must be resolved in time. At the default tolerances with steps of 5 ns or more
* the latch's balanced state creeps numerically and +-1 mV is decided wrongly.
.option reltol=1e-5 vntol=1e-7
.tran 1n {8*period} 0 20n

.control
save v(clk) v(q) v(qb) v(vdd) v(inp) v(inn)
run

* midpoints of every time step
let supply = v(vdd)[0]
let half = supply/2
let band = supply/10
let n = length(time)
let dt = time[1,n-1] - time[0,n-2]
let tm = (time[1,n-1] + time[0,n-2])/2
let clk = v(clk)
let q = v(q)
let qb = v(qb)
let clk_low = ((clk[1,n-1] + clk[0,n-2])/2) lt half
let qm = (q[1,n-1] + q[0,n-2])/2
let qbm = (qb[1,n-1] + qb[0,n-2])/2
let inpm = (v(inp)[1,n-1] + v(inp)[0,n-2])/2
let innm = (v(inn)[1,n-1] + v(inn)[0,n-2])/2

* Each decision is timed from the clock's mid-swing to q's, so mismatch shows in it. From the
* end of evaluation to the next clock edge q and qb must stay within 10 % of the supply of
* their rails, or the decision counts as wrong or unresolved.
let period = 18.87u
let decisions = 8
let errors = 0
let worst_ns = 0
let kick = 0
let kick_diff = 0
let want = 1
let k = 0
while k < decisions
  let start = k*period
  let before_edge = (tm ge start) * (tm lt start + 9.3u)
  let t_clk = start + mean(before_edge*clk_low*dt)*length(dt)

  * kick: largest move of each input and of their difference within 100 ns of the clock's rise
  let settled = (tm ge t_clk - 60n) * (tm lt t_clk - 10n)
  let inp_before = mean(settled*inpm)/mean(settled)
  let inn_before = mean(settled*innm)/mean(settled)
  let kicking = (tm ge t_clk) * (tm lt t_clk + 100n)
  let kick = max(kick, vecmax(kicking*abs(inpm - inp_before)))
  let kick = max(kick, vecmax(kicking*abs(innm - inn_before)))
  let kick_diff = max(kick_diff, vecmax(kicking*abs(inpm - innm - inp_before + inn_before)))

  let sign = 2*want - 1
  let evaluating = (tm ge t_clk) * (tm lt t_clk + 9u)
  let undecided = ((qm - half)*sign) lt 0
  let delay_ns = 1e9*mean(evaluating*undecided*dt)*length(dt)
  let worst_ns = max(worst_ns, delay_ns)

  let holding = (tm ge t_clk + 9u) * (tm lt t_clk + 18.6u)
  let q_miss = vecmax(holding*abs(qm - want*supply))
  let qb_miss = vecmax(holding*abs(qbm - (1 - want)*supply))
  let wrong = 0
  if max(q_miss, qb_miss) > band
    let wrong = 1
  end
  let errors = errors + wrong
  echo "decision $&k ($&sign mV): $&delay_ns ns, q off its rail by $&q_miss V, qb by $&qb_miss V"

  if k - 2*floor(k/2) > 0.5
    let want = 1 - want
  end
  let k = k + 1
end
echo "errors = $&errors"
echo "decision_ns = $&worst_ns"
let kick_mv = 1000*kick
let kick_diff_mv = 1000*kick_diff
echo "kick_mv = $&kick_mv"
echo "kick_diff_mv = $&kick_diff_mv"
.endc
.end
