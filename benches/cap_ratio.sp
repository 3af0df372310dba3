* cap_ratio: Cs/Ci of each side of the integrator in its transfer phase, by charge into held summing nodes
.include $ROOT/benches/refs.inc

Vdd vdd 0 {vdd}

* transfer phase held: phi1 low, phi2 high
Vphi1 phi1 0 0
Vphi2 phi2 0 {vdd_dig}
Vcmi vcmi 0 {vcmi}
Vmid vmid 0 {vmid}

* one copy driven on the bottom plates, one on the outputs
* The summing nodes are held at vcmi by sources that read the charge each capacitor moves.
Xs vmid vmid vcmi sbp_p sbp_n ssum_p ssum_n sout_p sout_n phi1 phi2 vdd 0 integrator
Vs_bp_p sbp_p 0 dc {vmid} ac 1
Vs_bp_n sbp_n 0 dc {vmid} ac 1
Vs_out_p sout_p 0 dc {vocm}
Vs_out_n sout_n 0 dc {vocm}
Vs_sum_p ssum_p 0 dc {vcmi}
Vs_sum_n ssum_n 0 dc {vcmi}

Xi vmid vmid vcmi ibp_p ibp_n isum_p isum_n iout_p iout_n phi1 phi2 vdd 0 integrator
Vi_bp_p ibp_p 0 dc {vmid}
Vi_bp_n ibp_n 0 dc {vmid}
Vi_out_p iout_p 0 dc {vocm} ac 1
Vi_out_n iout_n 0 dc {vocm} ac 1
Vi_sum_p isum_p 0 dc {vcmi}
Vi_sum_n isum_n 0 dc {vcmi}

.control
ac lin 1 1meg 1meg
* bp_p reaches sum_n through Cs+ and out_p reaches it through Ci-, and likewise on the other side
let cs_ci_pos = mag(i(vs_sum_n)/i(vi_sum_n))
let cs_ci_neg = mag(i(vs_sum_p)/i(vi_sum_p))
let ci_pos_ff = 1e15*mag(i(vi_sum_p))/(2*pi*1e6)
let ci_neg_ff = 1e15*mag(i(vi_sum_n))/(2*pi*1e6)
print cs_ci_pos cs_ci_neg ci_pos_ff ci_neg_ff
.endc
.end
