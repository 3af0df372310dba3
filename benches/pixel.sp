* pixel: the whole pixel from photodiode to decimated code, six OSR 256 frames
.include $ROOT/benches/refs.inc
.include $ROOT/benches/photodiode.inc
.include $ROOT/cells/modulator.spice
.include $ROOT/cells/pixel.spice
.param period=18.87u frame={256*18.87u}

.include $ROOT/benches/pixel_drive.inc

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

* Breakpoints just before and after the decimator's serial burst, 5 us into each phi2. Icarus can't
* step back, so a rejected analog step that ends inside the burst voids the run. From a breakpoint
* ngspice restarts with short steps, which it rarely rejects.
Vburst burst 0 PULSE(0 1 14.5u 10n 10n 600n 18.87u)
Rburst burst 0 1meg

* The run is budgeted at 0.18 s of CPU a cycle. KLU and device bypass cut the cost of each time
* point, and reltol = 3e-3 with 5 us steps in the flat phases trims a quarter of the points. Against
* the same deck at the default tolerance the codes at tt move by up to 1 652 LSB (1 % of full scale)
* at 10 pA, where pd is a node of about 0.3 nS and the code reads high, and by 518 LSB or less at the
* other photocurrents. A decade's step is about 15 000 LSB.
.options klu bypass=1 reltol=3e-3

.control
save v(d) v(xpix.vpix)
tran 5u 33.83m
* photoreceptor output averaged over the darkest and brightest frames, so mismatch shows
meas tran vpix_10p_v avg v(xpix.vpix) from=4.831m to=9.661m
meas tran vpix_1u_v avg v(xpix.vpix) from=29.185m to=33.806m
let points = length(time)
print points
rusage all
.endc
.end
