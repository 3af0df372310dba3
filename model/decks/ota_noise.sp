* ota_noise: summing-node noise of the closed loop in phi2
.include $ROOT/benches/refs.inc
.include $ROOT/benches/loop_fixture.inc

Vdd vdd 0 {vdd}

* The low window end in phi2, as ota_ac has it. The hold inductors are raised to 1e15 H, so the DC
* paths act only below 0.1 Hz and the flicker region is the loop's own.
Xloop vdd loop_fixture phase1=0 vpix_level={vmid-dvr} dac=0 out_end={2*dvr/3} lhold=1e15

* Alone in its deck the loop has a second operating point, with both outputs near 1.23 V and the
* common-mode feedback at its rail (seen at fs_hot), so the outputs are set near their own values.
.nodeset v(xloop.out_p)={vocm + dvr/3} v(xloop.out_n)={vocm - dvr/3}

* the noise analysis wants an input source with an AC value
Vac ac_in 0 dc 0 ac 1
Rac ac_in 0 1k

.control
op
let ocm_error = (v(xloop.out_p) + v(xloop.out_n))/2 - v(xloop.ocm)
print ocm_error
noise v(xloop.fsum_p, xloop.fsum_n) vac dec 10 0.1 10g
setplot previous
wrdata ota_noise.txt onoise_spectrum
.endc
.end
