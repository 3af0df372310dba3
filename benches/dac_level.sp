* dac_level: the DAC's bottom-plate levels at the end of phi2, for both values of d
.include $ROOT/benches/refs.inc
.param period=18.87u

Vdd vdd 0 {vdd}

* phi2 with 5 ns edges through 1 kohm, d held through 1 kohm
Vphi2 phi2_src 0 PULSE(0 {vdd_dig} 9.635u 5n 5n 9.2u {period})
Rphi2 phi2_src phi2 1k
Vone one_src 0 {vdd_dig}
Rone one_src one 1k
Vzero zero_src 0 0
Rzero zero_src zero 1k

* references, 1 kohm and 1 pF each
Vrefps refps 0 {vmid + dvr/2}
Rrefp refps vrefp 1k
Crefp vrefp 0 1p
Vrefns refns 0 {vmid - dvr/2}
Rrefn refns vrefn 1k
Crefn vrefn 0 1p

* one DAC for each value of d, each plate loaded by two sampling units
Xhigh one phi2 vrefp vrefn hp hn vdd 0 fbsw
Xlow zero phi2 vrefp vrefn lp ln vdd 0 fbsw
XChp1 load hp sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XChp2 load hp sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XChn1 load hn sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XChn2 load hn sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XClp1 load lp sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XClp2 load lp sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCln1 load ln sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCln2 load ln sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
Vload load 0 {vcmi}

* the plates start at the other level, as after a sample of the far window end
.ic v(hp)={vmid - dvr} v(hn)={vmid + dvr} v(lp)={vmid + dvr} v(ln)={vmid - dvr}

.tran 2n {2*period} 0 20n
.control
save hp hn lp ln vrefp vrefn
run

* end of the second phi2
let at = 18.87u + 9.635u + 9.2u - 50n
meas tran high_p find v(hp) at=$&at
meas tran high_n find v(hn) at=$&at
meas tran low_p find v(lp) at=$&at
meas tran low_n find v(ln) at=$&at
meas tran refp find v(vrefp) at=$&at
meas tran refn find v(vrefn) at=$&at
let error = max(abs(high_p - refp), abs(high_n - refn))
let error = max(error, abs(low_p - refn))
let error = max(error, abs(low_n - refp))
let dac_error_mv = 1000*error
let dac_step_v = (high_p - high_n) - (low_p - low_n)
print dac_error_mv dac_step_v
.endc
.end
