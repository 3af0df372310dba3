* pixel: the whole pixel from photodiode to decimated code, six OSR 256 frames
.include $ROOT/benches/refs.inc
.include $ROOT/benches/photodiode.inc
.include $ROOT/cells/modulator.spice
.include $ROOT/cells/pixel.spice
.param period=18.87u frame={256*18.87u}

* supplies
Vdd vdd 0 {vdd}
Vlogs vlogs 0 {vlogv}
Rlog vlogs vlog 1k
Clog vlog 0 1p

* references, 1 kohm and 1 pF each
Vmids mids 0 {vmid}
Rmid mids vmid 1k
Cmid vmid 0 1p
Vcmis cmis 0 {vcmi}
Rcmi cmis vcmi 1k
Ccmi vcmi 0 1p
Vrefps refps 0 {vmid + dvr/2}
Rrefp refps vrefp 1k
Crefp vrefp 0 1p
Vrefns refns 0 {vmid - dvr/2}
Rrefn refns vrefn 1k
Crefn vrefn 0 1p
Vocms ocms 0 {vocm}
Rocm ocms vocm 1k
Cocm vocm 0 1p

* column mirror
Ib ib 0 {ibias}

* clocks, 5 ns edges through 1 kohm
Vphi1 phi1s 0 PULSE(0 {vdd_dig} 0.2u 5n 5n 9.2u {period})
Vphi2 phi2s 0 PULSE(0 {vdd_dig} 9.635u 5n 5n 9.2u {period})
Rphi1 phi1s phi1 1k
Rphi2 phi2s phi2 1k

* photocurrent, one decade up at the start of each frame from frame 2
* Frame f starts at phi1's rise before its first sample, 0.2 us + f x 256 periods.
Xpdio pd 0 photodiode
Iph pd 0 PWL(0 10p
+ {0.2u + 2*frame} 10p {0.2u + 2*frame + 1u} 100p
+ {0.2u + 3*frame} 100p {0.2u + 3*frame + 1u} 1n
+ {0.2u + 4*frame} 1n {0.2u + 4*frame + 1u} 10n
+ {0.2u + 5*frame} 10n {0.2u + 5*frame + 1u} 100n
+ {0.2u + 6*frame} 100n {0.2u + 6*frame + 1u} 1u)

Xpix pd vlog vmid vcmi vrefp vrefn vocm ib phi1 phi2 d vdd 0 pixel

* decimator: d and phi2 cross into the co-simulated logic, the code comes back once a frame
Abridge [d phi2] [d_dig phi2_dig] to_digital
.model to_digital adc_bridge(in_low={vdd_dig/2} in_high={vdd_dig/2})
Adecim [d_dig phi2_dig] [c19 c18 c17 c16 c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] decim
.model decim d_cosim simulation="ivlng" sim_args=["$ROOT/build/decim_cosim.vvp"]

* The run is budgeted at 0.18 s of CPU a cycle. KLU and device bypass cut the cost of each time
* point, and reltol = 2e-3 trims about a quarter of the points; the codes move by a few LSB against
* the default tolerance, far below a decade's step.
.options klu bypass=1 reltol=2e-3

.control
save v(d) v(xpix.vpix)
tran 1u 33.83m
* photoreceptor output at the end of the darkest and brightest frames, so mismatch shows
meas tran vpix_10p_v find v(xpix.vpix) at=9.6606m
meas tran vpix_1u_v find v(xpix.vpix) at=33.8m
let points = length(time)
print points
rusage all
.endc
.end
