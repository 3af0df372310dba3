* ota_noise: summing-node noise of the closed loop in phi2, mid-scale
.include $ROOT/benches/refs.inc
.include $ROOT/benches/loop_fixture.inc

Vdd vdd 0 {vdd}

* The hold inductors are raised to 1e15 H, so the DC paths act only below 0.1 Hz and the
* flicker region is the loop's own.
Xloop vdd loop_fixture phase1=0 vpix_level={vmid} dac=1 out_end={-dvr/3} lhold=1e15

* the noise analysis wants an input source with an AC value
Vac ac_in 0 dc 0 ac 1
Rac ac_in 0 1k

.control
noise v(xloop.fsum_p, xloop.fsum_n) vac dec 10 0.1 10g
setplot previous
wrdata ota_noise.txt onoise_spectrum
.endc
.end
