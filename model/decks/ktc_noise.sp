* ktc_noise: switch noise left in the charge of the two Cs, sampling and transfer configurations
.include $ROOT/benches/refs.inc
.param phase1=1 phase2=0 probe_p=0 probe_n=0 hold=1e-30 ratio_p=0 ratio_n=0

Vdd vdd 0 {vdd}

* references through 1 kohm and 1 pF, input at mid-scale
Vmid_s mid_s 0 {vmid}
Rmid mid_s mid 1k
Cmid mid 0 1p
Vpix_s pix_s 0 {vmid}
Rpix pix_s pix 1k
Cpix pix 0 1p
Vcmi_s cmi_s 0 {vcmi}
Rcmi cmi_s cmi 1k
Ccmi cmi 0 1p
Vrefp_s refp_s 0 {vmid + dvr/2}
Rrefp refp_s refp 1k
Crefp refp 0 1p
Vrefn_s refn_s 0 {vmid - dvr/2}
Rrefn refn_s refn 1k
Crefn refn 0 1p

* static clocks and DAC bit
Vphi1 phi1 0 {phase1*vdd_dig}
Vphi2 phi2 0 {phase2*vdd_dig}
Vd d 0 {vdd_dig}

Xint pix mid cmi bp_p bp_n sum_p sum_n out_p out_n phi1 phi2 vdd 0 integrator
Xfb d phi2 refp refn bp_p bp_n vdd 0 fbsw

* The OTA's share is taken in its own deck, so the summing nodes and outputs are held here.
Vsum_p sum_p 0 {vcmi}
Vsum_n sum_n 0 {vcmi}
Vout_p out_p 0 {vocm}
Vout_n out_n 0 {vocm}

* Capacitance probe, used with both phases low. The plates keep their DC level through 1 Tohm,
* the bottom plates are held for AC through hold, and a test current goes into each top plate in
* turn. The sensing sources give the current that Cs couples into its bottom plate.
Rdc_tp xint.top_pos cmi 1e12
Rdc_tn xint.top_neg cmi 1e12
Rdc_bp xint.bottom_pos pix 1e12
Rdc_bn xint.bottom_neg mid 1e12
Chold_p hold_p 0 {hold}
Vsense_p xint.bottom_pos hold_p 0
Chold_n hold_n 0 {hold}
Vsense_n xint.bottom_neg hold_n 0
Iprobe_p 0 xint.top_pos dc 0 ac {probe_p}
Iprobe_n 0 xint.top_neg dc 0 ac {probe_n}

* Charge on each top plate over Cs, as the input sees it: the plate's own capacitance to
* everything but its bottom plate (ratio times Cs) is sampled with it.
Bcharge charge 0 V = (v(xint.bottom_pos) - v(xint.top_pos) - ratio_p*v(xint.top_pos))
+ - (v(xint.bottom_neg) - v(xint.top_neg) - ratio_n*v(xint.top_neg))

* the noise analysis wants an input source with an AC value
Vac ac_in 0 dc 0 ac 1
Rac ac_in 0 1k

.control
* top-plate capacitances, switches open, both sides at once
* The two plates couple to each other by well under 1 % of Cs, so one run serves both.
alterparam phase1=0
alterparam hold=1
alterparam probe_p=1
alterparam probe_n=1
reset
ac lin 1 1meg 1meg
let total_pos = 1/(2*pi*1e6*mag(v(xint.top_pos)))
let coupled_pos = mag(i(vsense_p))/(2*pi*1e6*mag(v(xint.top_pos)))
let total_neg = 1/(2*pi*1e6*mag(v(xint.top_neg)))
let coupled_neg = mag(i(vsense_n))/(2*pi*1e6*mag(v(xint.top_neg)))
let excess_pos = total_pos/coupled_pos - 1
let excess_neg = total_neg/coupled_neg - 1
print total_pos coupled_pos total_neg coupled_neg excess_pos excess_neg

* noise, sampling then transfer
alterparam probe_p=0
alterparam probe_n=0
alterparam hold=1e-30
alterparam ratio_p=$&excess_pos
alterparam ratio_n=$&excess_neg
alterparam phase1=1
reset
noise v(charge) vac dec 10 1 100g
setplot previous
wrdata ktc_phi1.txt onoise_spectrum
alterparam phase1=0
alterparam phase2=1
reset
noise v(charge) vac dec 10 1 100g
setplot previous
wrdata ktc_phi2.txt onoise_spectrum
.endc
.end
