* cap_ratio: Cs/Ci of each side of the integrator in its transfer phase, by charge into held summing nodes
.include $ROOT/benches/refs.inc

Vdd vdd 0 {vdd}

* transfer phase held: phi1 low, phi2 high
Vphi1 phi1 0 0
Vphi2 phi2 0 {vdd_dig}
Vcmi vcmi 0 {vcmi}
Vmid vmid 0 {vmid}

* Differential drive, as the modulator drives the plates and outputs
* The summing nodes are held at vcmi by sources that read the charge each capacitor moves. The two
* sides move in antiphase, so a coupling from one side's plate into the other's summing node counts
* against the ratio, as it does in the loop.
Xs vmid vmid vcmi sbp_p sbp_n ssum_p ssum_n sout_p sout_n phi1 phi2 vdd 0 integrator
Vs_bp_p sbp_p 0 dc {vmid} ac 0.5
Vs_bp_n sbp_n 0 dc {vmid} ac 0.5 180
Vs_out_p sout_p 0 dc {vocm}
Vs_out_n sout_n 0 dc {vocm}
Vs_sum_p ssum_p 0 dc {vcmi}
Vs_sum_n ssum_n 0 dc {vcmi}

Xi vmid vmid vcmi ibp_p ibp_n isum_p isum_n iout_p iout_n phi1 phi2 vdd 0 integrator
Vi_bp_p ibp_p 0 dc {vmid}
Vi_bp_n ibp_n 0 dc {vmid}
Vi_out_p iout_p 0 dc {vocm} ac 0.5
Vi_out_n iout_n 0 dc {vocm} ac 0.5 180
Vi_sum_p isum_p 0 dc {vcmi}
Vi_sum_n isum_n 0 dc {vcmi}

* in-phase drive, for comparison: cross-side couplings add to the ratio here
Xsc vmid vmid vcmi cbp_p cbp_n csum_p csum_n cout_p cout_n phi1 phi2 vdd 0 integrator
Vc_bp_p cbp_p 0 dc {vmid} ac 1
Vc_bp_n cbp_n 0 dc {vmid} ac 1
Vc_out_p cout_p 0 dc {vocm}
Vc_out_n cout_n 0 dc {vocm}
Vc_sum_p csum_p 0 dc {vcmi}
Vc_sum_n csum_n 0 dc {vcmi}

Xic vmid vmid vcmi dbp_p dbp_n dsum_p dsum_n dout_p dout_n phi1 phi2 vdd 0 integrator
Vd_bp_p dbp_p 0 dc {vmid}
Vd_bp_n dbp_n 0 dc {vmid}
Vd_out_p dout_p 0 dc {vocm} ac 1
Vd_out_n dout_n 0 dc {vocm} ac 1
Vd_sum_p dsum_p 0 dc {vcmi}
Vd_sum_n dsum_n 0 dc {vcmi}

.control
ac lin 1 1meg 1meg
* bp_p reaches sum_n through Cs+ and out_p reaches it through Ci-, and likewise on the other side
let cs_ci_pos = mag(i(vs_sum_n)/i(vi_sum_n))
let cs_ci_neg = mag(i(vs_sum_p)/i(vi_sum_p))
let cs_ci_pos_inphase = mag(i(vc_sum_n)/i(vd_sum_n))
let cs_ci_neg_inphase = mag(i(vc_sum_p)/i(vd_sum_p))
let ci_pos_ff = 2e15*mag(i(vi_sum_p))/(2*pi*1e6)
let ci_neg_ff = 2e15*mag(i(vi_sum_n))/(2*pi*1e6)
print cs_ci_pos cs_ci_neg cs_ci_pos_inphase cs_ci_neg_inphase ci_pos_ff ci_neg_ff
.endc
.end
