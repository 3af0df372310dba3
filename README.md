# gablogpixel

gablogpixel is one pixel of a wide-dynamic-range image sensor on SKY130 at 1.8 V. A logarithmic
photoreceptor compresses five decades of photocurrent (10 pA to 1 uA) into about 0.34 V, and the pixel's own
first-order, one-bit, switched-capacitor delta-sigma modulator digitises it at 53 kHz. The pixel's own
bit-serial decimator turns the bit stream into a 20-bit code with a parabolic window one frame long, weighted
by 10-bit coefficients that the array broadcasts to every pixel. At OSR 256 a frame is 4.83 ms (207
frames/s) and at OSR 1024 it is 19.3 ms (52 frames/s). The design follows *Digital Pixel Sensor Array with
Logarithmic Delta-Sigma Architecture* (Sensors, 2013), sections 2 and 3.1.

Every analog block is hand-written SPICE on the kit's devices, and the decimator is synthesisable
SystemVerilog for `sky130_fd_sc_hd`. The modulator core (integrator, OTA, comparator and DAC switches) is
drawn by hand placement in Magic at pixel pitch, 2 299 um², and every bench simulates its extracted
layout. The photoreceptor is still a schematic. In the whole-pixel testbench the decimator runs in Icarus inside
ngspice through `d_cosim`, so the code is computed during the transistor-level run.

ngspice's transient is noiseless, so the pixel's peak SNR comes from a real-number model in
SystemVerilog (`model/pixel_model.sv`). It runs the modulator's difference equation with the integrator's
leak, kT/C, OTA and photoreceptor noise, all taken from `.noise` and DC runs of the extracted blocks at the
corner being judged, and it decimates with the RTL itself. The noise figures are therefore estimates from
`.noise`, not from a noisy transient. A column of pixels shares the coefficient bus, and each pixel's code
leaves through a gated shift register.

```
                vlog                                 phi1, phi2 (53 kHz, from the array)
                 |                                          |
 photodiode --pd-+-[photoreceptor]--vpix--[integrator]--sum--[ota + SC CMFB]--out--+--[comparator]--d--+
                   log NMOS, PMOS SF   (vneg)   ^ vmid (vpos), vcmi                 |  StrongARM, SR   |
                                                ^ bottom plates                     |                  |
                                                +------[fbsw]<----------------------|------------------+
                                                       vrefp, vrefn                 |
 coefgen (array) --coef, sclk, strobes--> [decim_pixel: AND, full adder, 20-bit accumulator] <--d--+--> code
```

## Results

Every figure in this section was made by one run of `.ci/run` (which runs `make test`) in a clean clone of
commit 0374f81, with an empty HOME, a read-only copy of the shared folder beside it and ngspice 45 on the
kit's models. Each row is the worst over the corners it is judged at (tt, ss_cold, ff_hot, fs_hot and
sf_cold, or tt alone where marked). The last column says where the figure comes from: "extracted" means the
modulator core as extracted from its layout (flat, with the wires between the cells), and "extracted core,
schematic photoreceptor" marks the benches that also hold the photoreceptor, which is not drawn yet. The
OTA rows come from the drawn leaves with the modulator's wires between them added to the bench as
capacitors taken from the extracted modulator.

| Row | Limit | Result | Worst at | From |
|---|---|---|---|---|
| Whole pixel, typical: smallest OSR 256 code rise per decade, 10 pA to 1 uA | at least 1 LSB | 12 906 LSB | tt only | extracted core, schematic photoreceptor |
| Whole pixel, every corner | at least 1 LSB | 8 631 LSB | sf_cold | extracted core, schematic photoreceptor |
| Whole pixel, 8 fixed-seed mismatch samples at tt | at least 1 LSB | 12 884 LSB | tt, sample 7 | extracted core, schematic photoreceptor |
| OTA DC differential gain | at least 60 dB | 68.9 dB | fs_hot | extracted leaves |
| Differential loop phase margin, phi1 and phi2, both window ends | at least 60 deg | 83.1 deg | ff_hot | extracted leaves |
| Common-mode loop phase margin | at least 45 deg | 87.1 deg | fs_hot | extracted leaves |
| Integrator settling to 0.1 % of its largest step | at most 4 us | 2.28 us | fs_hot | extracted |
| Start-up, cycles until the output common mode stays within 10 mV | at most 64 | 10 cycles | tt | extracted |
| Analog power at 1 nA (stretch 0.7 uW) | at most 1.2 uW | 0.345 uW | tt only | extracted core, schematic photoreceptor |
| Model peak SNR at OSR 1024, all three noises and the leak (stretch 70 dB) | at least 61 dB | 74.5 dB | sf_cold | model, parameters from the extracted core and schematic photoreceptor |
| Model peak SNR at OSR 256 | at least 48 dB | 63.0 dB | ss_cold | model, as above |
| Model against transistors, OSR 256 codes | at most 1.5 % | 0.342 % | tt only | model and extracted core, schematic photoreceptor |
| Decimator bench against the window's reference, both rates | 0 errors | 0 | RTL only | RTL in Icarus |
| Reset test: unknown output bits | 0 | 0 | RTL only | RTL in Icarus |
| Routing and DRC violations of the pixel's logic | 0 | 0 | flow | routed in OpenROAD |
| Setup slack, slow and fast libraries, 5 % derate | at least 0 ns | 175.07 ns | slow | routed in OpenROAD |
| Hold slack, the same | at least 0 ns | 0.102 ns | fast | routed in OpenROAD |

The whole-pixel rises at typical and at every corner are set by the 10 pA frame, which the pixel bench's
solver settings (device bypass, `reltol = 3e-3`, 5 us steps) read high, so both figures understate the
rise.

The project adds rows of its own for the faults found when the plan was reviewed (`doc/design_review.rst`),
for the core at pixel pitch and for each drawn cell. The last groups come from `signoff/core.toml` (each
drawn cell alone) and `signoff/crossing.toml` (one crossing of the specification's ranges, see below).

| Row | Limit | Result | Worst at | From |
|---|---|---|---|---|
| `vpix` inside the window, 10 pA to 1 uA | at least 50 mV | 79.2 mV | fs_hot | schematic photoreceptor, extracted OTA bias |
| Headroom of the follower's current source | at least 150 mV | 164.4 mV | sf_cold | schematic photoreceptor, extracted OTA bias |
| OTA output common mode against `vocm` at the loop-break operating point | at most 20 mV | 13.8 mV | sf_cold | extracted leaves |
| OTA DC gain, 8 fixed-seed mismatch samples at tt | at least 60 dB | 72.4 dB | tt, sample 7 | extracted leaves |
| Differential phase margin, 8 fixed-seed mismatch samples at tt | at least 60 deg | 83.5 deg | tt, sample 2 | extracted leaves |
| Settling of the largest step at pitch | at most 3 us | 2.28 us | fs_hot | extracted |
| The same, 8 fixed-seed mismatch samples at ff_hot | at most 3 us | 2.64 us | ff_hot, sample 5 | extracted |
| Output common mode at the end of phi1 and of phi2, both window ends | within 20 mV | 14.2 mV | ss_cold | extracted |
| `pd`'s distance from DC at the end of phi1 at 10 pA, after a 1 or a 0 (open) | at most 0.5 mV | 0.89 mV | ss_cold | extracted core, schematic photoreceptor |
| Summing-node wiring, coupling between the two counted twice | at most 12 fF | 10.7 fF | tt only | extracted |
| OTA-output wiring, likewise | at most 25 fF | 24.0 fF | tt only | extracted |
| One aggressor's coupling into the two sides of a pair, largest difference | at most 0.3 fF | 0.23 fF | tt only | extracted |
| Any clock into a summing node | at most 0.05 fF | 0.025 fF | tt only | extracted |
| Start-up: last output common mode against `vocm` | within 50 mV | −14.2 mV | ss_cold | extracted |
| Start-up: changes of `d` in the last 16 cycles | at least 2 | 13 toggles | tt | extracted |
| Model's photoreceptor transfer against its DC sweep | at most 500 uV | 13 uV | ff_hot | schematic photoreceptor |
| Core's input offset taken into the model | within 100 mV | −15.95 mV | tt only | extracted |
| Photoreceptor noise at 10 pA against 4q(nUT)²/I (open) | 0.85 to 1.15 | 0.669 | tt | schematic photoreceptor, extracted OTA bias |
| Column of four pixels read out in turn: wrong codes and edges in the unselected column | 0 | 0 | RTL only | RTL in Icarus |
| Integrator alone: charge gain Cs/Ci, vpos side, driven as in the modulator | 0.3167 to 0.35 | 0.330 (0.334 in phase) | ff_hot | extracted integrator |
| Integrator alone: charge gain Cs/Ci, vneg side | 0.3167 to 0.35 | 0.329 (0.337 in phase) | ff_hot | extracted integrator |
| OTA alone with its rated load: open-loop DC gain | at least 60 dB | 68.9 dB | fs_hot | extracted leaves |
| Comparator alone: wrong decisions of 8 at ±1 mV through the OTA's output resistance (open) | at most 0 | 4 errors | sf_cold (0 elsewhere) | extracted comparator |
| DAC alone: plates' distance from their references at the end of phi2 | at most 0.1 mV | 7 uV | fs_hot | extracted DAC |
| Modulator alone: settling of its largest step | at most 4 us | 2.28 us | fs_hot | extracted |
| Modulator's area (stretch, the specification reports area only) | at most 2 500 um² | 2 299 um² | | drawn |
| Start-up at ff, 70 C, 1.98 V, passives high: cycles | at most 64 | 9 cycles | ff_hot_rchigh | extracted |
| The same: last output common mode against `vocm` | within 50 mV | 1.1 mV | ff_hot_rchigh | extracted |
| The same: changes of `d` in the last 16 cycles | at least 2 | 12 toggles | ff_hot_rchigh | extracted |

The rows that are not met yet are listed in `signoff/pending`, which CI prints: the photoreceptor's memory
and shot noise, and the comparator's ±1 mV check at sf_cold (see `doc/failures.rst`). Every part of the
specification is built.

The planted faults, each a patch that signoff applies to a copy, were all caught in the same run:

| Fault | Slip | Caught by |
|---|---|---|
| `fault_bench` | The comparator's inputs crossed inside its cell, in its schematic and layout | `startup_toggles`: 0 toggles at every corner |
| `fault_layout` | The OTA's `sum_p` wire landed on the integrator's `sum_n` port in the modulator's wire list | LVS of `modulator` |
| `fault_model` | The DAC's d = 0 level of `bp_n` taken from `vrefn`, in schematic and layout | `model_offset`: −373 mV at tt |
| `fault_logic` | `coefgen`'s frame end compares k with the live `osr_sel` | `decim_bench`: 7 080 wrong codes |

The whole-pixel codes of the same run, one frame a decade (frame 0 is a lead-in frame at 10 pA and is not
judged), are below (extracted core, schematic photoreceptor). Full scale at OSR 256 is 172 608.

| Corner | 10 pA | 100 pA | 1 nA | 10 nA | 100 nA | 1 uA |
|---|---|---|---|---|---|---|
| tt | 36 753 | 49 659 | 66 458 | 82 320 | 99 786 | 118 547 |
| ss_cold | 30 982 | 45 201 | 59 989 | 74 737 | 89 924 | 107 948 |
| ff_hot | 44 016 | 57 102 | 74 777 | 93 797 | 113 365 | 135 290 |
| fs_hot | 58 024 | 72 103 | 90 240 | 109 254 | 129 044 | 150 363 |
| sf_cold | 20 920 | 29 551 | 43 408 | 57 530 | 73 280 | 91 079 |

The 10 pA column reads high for the same reason. At tt the same deck at the default tolerance (`agree`,
with the same 5 us steps) gives 35 101 against 36 753 here. The error is largest at sf_cold, where the
first decade rises 8 631 LSB here against about 14 000 LSB from the `pr_dc` sweep of the Voltage plan
(57 mV at 247 LSB a millivolt). No frame is at 0 or at full scale, so nothing overloads. The offset between
corners is the photoreceptor's, which off-chip correction removes and the specification does not gate.

![Photoreceptor output against photocurrent at every corner, with the modulator's window](doc/vpix_sweep.png)
![Whole-pixel OSR 256 codes against photocurrent, corners and mismatch samples](doc/pixel_codes.png)

The plots are drawn by `doc/plots.py` (`make plots`) from the logs of an earlier whole run of commit
8f1734a, whose circuits, layout and figures are the same as this run's. `doc/model_noise.png` and
`doc/dead_zones.png` come from `make sweep` on the first drawing's core (see Long records).

### Power and area by block

The `power` bench puts the photoreceptor on a supply of its own, so its power splits from the core's
(tt, 1 nA, photocurrent excluded, averaged over 32 whole cycles, extracted core and schematic
photoreceptor, in the run above). `ib` is drawn from the core's supply through the OTA's bias diode.

| Block | Power (uW) | Design currents |
|---|---|---|
| Photoreceptor (follower and its current source) | 0.036 | 20 nA |
| Modulator core (OTA with its bias and `ib`, comparator, clock inverters, switches) | 0.309 | OTA: 49 nA tail, two branches of about 28 nA, the bias network with `ib` |
| Analog total (specification 1.2 uW, stretch 0.7 uW, budget at pitch 0.4 uW) | 0.345 | |

| Block | Area (um²) | From |
|---|---|---|
| Modulator core, drawn (integrator, OTA, comparator, DAC and the wires between them) | 2 299 | `signoff/core.toml`, the cell's bounding box |
| `pixel_logic`, routed (decimator and readout stage) | 2 849 | `decim_flow`, standard cells without taps and fillers |
| Photoreceptor and photodiode | not drawn | |

### Offset under mismatch

Offset is reported and does not gate. The eight fixed-seed mismatch samples of the pixel bench in the same
run (extracted core, schematic photoreceptor) spread the codes as below, computed by
`python3 benches/code_spread.py build/signoff/pixel/spec/pixel/tt_sample_*`. A decade is the mean code rise
from one photocurrent decade to the next, 16 731 LSB.

| Photocurrent | Mean code | Std (LSB) | Std (decades) |
|---|---|---|---|
| 10 pA | 34731.1 | 2188.7 | 0.1308 |
| 100 pA | 50024.2 | 1786.6 | 0.1068 |
| 1 nA | 65767.2 | 1873.8 | 0.1120 |
| 10 nA | 82371.9 | 1900.2 | 0.1136 |
| 100 nA | 99499.5 | 2029.6 | 0.1213 |
| 1 uA | 118387.1 | 2168.9 | 0.1296 |

The spread is mostly a fixed offset of each sample, about 8 mV at the input, which off-chip correction
removes.

### Run time

In the run of the Results section the pixel bench on the extracted core cost 421 to 468 s of ngspice
analysis time for its 1792 cycles (442 s at tt, 0.25 s a cycle, 282 109 time points), with its thirteen
runs sharing the 8 cores with the other benches. Run alone at tt on an otherwise idle machine
(`signoff sim signoff/pixel.toml pixel --corner tt --samples 0`, on commit 641e8a3, whose circuits and
layout are those of the run) it took 519 s, 0.29 s a cycle, against the 0.2 s a cycle aimed at and
0.26 s on the first drawing. The compact drawing cut the time points by a quarter (372 349 before) and
the coupling capacitors from about 700 to 559, but each point costs about half as much again; why has
not been traced. The agreement bench's transistor run, the same deck at the default tolerance, cost
767 s (414 051 points). The whole `.ci/run` took 37.6 minutes on 8 cores, against the 30 minutes CI
aims at and 47.5 minutes at the last landing: the pixel configuration's rows 24.7 minutes, its planted
faults 4.3 minutes (12.3 at the last landing, when the model fault reran the agreement's transistor
run; it now reruns the model at tt alone), the core's sign-off 2.5 minutes, the crossing 1.3 minutes, and the
measurement scripts' tests 4.8 minutes.

## Peak SNR from the model

The model (`model/pixel_model.sv`, run by Icarus) follows the pixel cycle by cycle. Each cycle it forms
u[n] = vmid − vpix + e_offset + e_kTC + e_OTA + e_PR, takes d[n] = (v[n] > 0), and updates
v[n+1] = p v[n] + (Cs/Ci)(u[n] − ΔVR(2d[n] − 1)). `coefgen` and `decim_pixel` themselves decimate d. Every
parameter comes from simulations of the drawn blocks at the corner being judged (`model/blocks.py`, decks
in `model/decks/`), so nothing is shared between corners or with other benches:

| Parameter | Block simulation |
|---|---|
| vpix against photocurrent | DC sweep of the photoreceptor with the OTA's bias, 40 points a decade from 3.2 pA to 3.2 uA, interpolated linearly in ln(iph) |
| p | 1 − p from the OTA's lowest DC gain in `ota_ac`, with the charge at the floating summing node |
| Core offset | 64 cycles of the extracted modulator at mid-scale, by charge accounting over its steps |
| kT/C | `.noise` of the charge that each top plate holds, over the charge it couples from its bottom plate, in the sampling and the transfer configuration; each plate's capacitances come from an AC probe in the same deck |
| OTA noise | `.noise` of the summing nodes in the closed phi2 loop, split into a white part (per sample) and K/f |
| Photoreceptor noise | `.noise` at `vpix` at 21 photocurrents, with the photocurrent's 2qI injected at `pd`, fitted as K/f plus a first-order low-pass plus a white rest |

The white parts are drawn once a cycle, the low-pass part as a first-order process, and each 1/f part as a
sum of first-order sections two a decade. Every generator is seeded. The peak SNR is taken over 21
photocurrents from 10 pA to 1 uA, 16 frames each after one discarded: each point's code spread is
referred to the input by the ideal gain (FS/2ΔVR) and pooled in rms, and the span is vpix(10 pA) −
vpix(1 uA). The noise is an estimate from `.noise`, because ngspice's transient carries none.

The `model` bench at every corner, in the run of the Results section (model, with its parameters from
the extracted core and the schematic photoreceptor at that corner; noise estimated from `.noise`):

| Corner | PSNR 1024 (dB) | PSNDR 1024 | PSNR 256 (dB) | PSNDR 256 | Span (mV) | Dead zone (uV) | OTA gain (dB) | Offset (mV) | kT/C (mV) | OTA white (mV) | OTA 1/f at 1 Hz (V²/Hz) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 74.9 | 74.2 | 63.3 | 63.1 | 340 | 27 | 72.8 | −15.95 | 0.90 | 0.62 | 3.31e-10 |
| ss_cold | 75.1 | 74.4 | 63.0 | 62.8 | 313 | 33 | 71.1 | −18.30 | 0.77 | 0.59 | 3.38e-10 |
| ff_hot | 75.6 | 75.0 | 67.6 | 67.1 | 365 | 22 | 74.4 | −9.32 | 1.08 | 0.66 | 3.23e-10 |
| fs_hot | 75.8 | 75.1 | 65.8 | 65.2 | 365 | 42 | 68.9 | −10.80 | 0.97 | 0.65 | 3.41e-10 |
| sf_cold | 74.5 | 73.9 | 65.6 | 64.5 | 312 | 27 | 72.6 | −23.46 | 0.85 | 0.59 | 3.32e-10 |

The worst corners are sf_cold at OSR 1024 (74.50 dB) and ss_cold at OSR 256 (62.98 dB), against the
specification's 61 and 48 dB and the stretch of 70 dB at OSR 1024. The kT/C, OTA white and offset columns
are input-referred per sample. Against the first drawing's core, the OTA at its new bias puts out about
1.4 times the white noise at its summing nodes (0.59 to 0.66 mV a sample against 0.41 to 0.45 mV), which
we put down to its sinks and top sources, now carrying more current against the same input pair (no run
has separated them). The OSR 256 figure is 2 to 7 dB lower than with the first drawing's core: at
sf_cold the OTA's white part grew from 30 to 43 uV and the codes' spread from 127 to 163 uV. The shares of the noise at sf_cold, each source through the decimation window on its
own, pooled over the 21 photocurrents like the code spread:

| Source | OSR 1024 (uV rms) | Share | OSR 256 (uV rms) | Share |
|---|---|---|---|---|
| kT/C of the sampling and transfer switches | 28.3 | 27 % | 57.3 | 42 % |
| OTA, white | 19.7 | 13 % | 43.3 | 24 % |
| OTA, 1/f | 31.8 | 34 % | 31.7 | 13 % |
| Photoreceptor, low-pass (photocurrent and log load shot noise) | 9.8 | 3 % | 22.8 | 7 % |
| Photoreceptor, 1/f (follower) | 21.5 | 16 % | 20.2 | 5 % |
| Photoreceptor, white rest (follower) | 13.8 | 6 % | 27.5 | 10 % |
| Spread of the codes | 58.8 | | 163.1 | |

At OSR 1024 the sources add up to the codes' spread. At OSR 256 they add up to 89 uV, and the rest of
the 163 uV is the quantization's own pattern at a DC input, which the short window does not average
away. Flicker does not fall with the rate, so it is a larger share at OSR 1024. Each OSR 1024 run of the
model took 84 to 107 s of Icarus time and each OSR 256 run 15 to 26 s.

The photoreceptor's noise deck injects the photocurrent's shot noise, which an ideal current source
lacks. Even so its noise at 10 pA is only 0.67 (tt) to 0.78 (ff_hot) of 4q(nUT)²/I with the dark
current counted, because the kit's model gives the log load about half the 2qI channel noise of weak
inversion. The project's row `pr_shot_noise` is open for it (`doc/failures.rst`). Raising the
photoreceptor's low-pass noise to the full amount would cost about 0.1 dB.

![Model: span over each photocurrent's code spread at both rates, every corner](doc/model_snr.png)
![Model at tt, OSR 1024, on the first drawing's core: each noise source through the decimation window against photocurrent](doc/model_noise.png)

The mid-scale dead zone, 2ΔVR(1 − p)/(1 + p), is 22 to 37 uV wide. An input locked in it shows no spread
from frame to frame, so peak SNR cannot see it. A DC sweep the length of a bench can't resolve it either,
because an ideal loop also holds its idle tone for ΔVR/u cycles, so the bench prints the width from p.
`make sweep` records the codes around five idle tones (`doc/dead_zones.png`).

### Model against transistors

The `agree` bench runs the pixel bench's own deck at the default tolerance (the pixel bench uses
`reltol = 3e-3`) and the model with its noise off, on the same seven frames, and compares the six judged
OSR 256 codes. The specification allows 1.5 % of full scale, 2589 LSB or about 10.5 mV at the input.

| Photocurrent | Transistors | Model | Difference (LSB) | Difference (% of full scale) |
|---|---|---|---|---|
| 10 pA | 35 101 | 34 510 | 591 | 0.34 |
| 100 pA | 50 177 | 49 687 | 490 | 0.28 |
| 1 nA | 66 091 | 65 624 | 467 | 0.27 |
| 10 nA | 82 317 | 81 953 | 364 | 0.21 |
| 100 nA | 99 421 | 99 218 | 203 | 0.12 |
| 1 uA | 118 325 | 118 288 | 37 | 0.02 |

The worst difference is 0.342 % of full scale, at 10 pA (`agree`, tt, extracted core and schematic
photoreceptor for the transistors, the model with its parameters from the same corner). The budget of
the difference, at 247 LSB a millivolt:

| Term | Size | How it is held |
|---|---|---|
| Photoreceptor transfer | 12 uV, 3 LSB | The model interpolates the DC sweep itself. Every other point interpolated from its neighbours misses by at most 12 uV at tt (row `model_transfer`, 500 uV). |
| Core offset | −15.95 mV, 3 940 LSB | Carried into the model from the mid-scale run of the extracted modulator. |
| Simulator tolerance | 1 652 LSB at 10 pA, 518 LSB or less elsewhere | Between the `pixel` bench and `agree`'s transistor run (tt, this drawing). The transistor run uses the default tolerance. |
| What is left | 37 to 591 LSB | The model reads low by an amount that falls with light, up to 2.4 mV at 10 pA. The photoreceptor's memory at 10 pA (`pr_memory`, 0.7 to 0.9 mV at the end of phi1) is one candidate at the dark end; it has not been separated. |

### Long records

The long records below were made on the first drawing's core and have not been run again on this one:
`make model` and `make sweep` at commit 3ae2a73 (model with the block simulations of that core). The
model, its figures and the sweep's scripts are unchanged since then. On that core `make model OSR=1024`
and `OSR=256` gave 76.01 and 70.39 dB at tt, the same as that sign-off's tt run.

`make sweep` runs the model's long records at tt into `build/sweep/`. On the first drawing's core:

- Peak SNR against photocurrent: each of the 21 photocurrents on its own gives 73.3 to 78.7 dB at
  OSR 1024 (lowest at 316 pA) and 68.0 to 73.2 dB at OSR 256, against the pooled 76.0 and 70.4 dB. A
  spread taken over 16 frames is uncertain by about 18 % (1.5 dB) on its own, so much of the scatter
  between neighbouring points is statistical. `doc/model_snr.png` shows the same figure from this
  drawing's sign-off `model` runs at every corner.
- The whole transfer, noise off, 20 photocurrents a decade at OSR 256: the codes follow a straight line
  in ln(iph) of 67.4 mV a decade within 9.1 mV (largest at 1 uA), because the photoreceptor's slope rises
  from 57 mV a decade at 10 pA to 76 mV at 1 uA. The codes rise at every step.
- Dead zones at the idle tones of densities 1/4, 1/3, 1/2, 2/3 and 3/4, noise and offset off, 61 inputs
  5 uV apart around each, each held for 4 frames at OSR 1024 with the first not read: the runs of equal
  codes around the tones of 1/4, 1/3, 1/2, 2/3 and 3/4 are 40, 0, 60, 0 and 30 uV wide (`zone_*_uv` in the
  run's log). A hold of 4096 cycles can't tell runs under about ΔVR/4096 = 85 uV from the
  frame's own length, so these records only bound the zones. At tt, p puts the mid-scale zone at 26 uV.

![Model at tt, noise off: codes around the five idle tones](doc/dead_zones.png)

## The drawn core

The modulator core is drawn by hand placement in Magic. Each cell has a short script in `layout/`
(`integrator.tcl`, `ota.tcl`, `comparator.tcl`, `fbsw.tcl`) with a table of devices at explicit
coordinates, taken from the kit's device generators, and an explicit list of wires. `modulator.tcl`
places the four cells at fixed origins and joins their edge ports with a short list of wires of its own.
`layout/place.tcl` holds the few helpers they share (a device at a point, a cell at a point, a wire
through points, a via stack and a labelled port), and `layout/core.tcl` runs them in batch. `make gds`
writes `build/layout/`, and `make layout` also runs the core's sign-off (`signoff/core.toml`): DRC in
KLayout's deck and in Magic's full rules, LVS through Netgen, capacitance extraction, and one row on each
cell alone.

![The modulator core as drawn, with its blocks and ports named](doc/core_layout.png)

The floorplan puts the OTA over the comparator on one axis, so that the outputs drop straight to the
comparator's inputs as mirror images. The integrator sits to the OTA's right with its summing-node ports
level with the OTA's, and the DAC sits under the integrator, next to its bottom-plate switches. The clocks
enter on the bottom edge and run round the outside of the cells, so that no clock line comes near a
summing node or `vneg`. References and bias leave on the left and right edges.

Matching:
- Cs and Ci are 36 places of a 6 x 6 map of identical 2.09 x 2.09 um `cap_mim_m3_1` units: Cs and Ci of
  both sides share one centroid inside a ring of 20 dummy units with both plates on `vss`. The units are
  drawn as the capacitor's own layers on a 3.6 um pitch, because the kit's generator adds a bottom-plate
  contact strip that makes each unit 3.95 um wide. Extraction and LVS see each one as
  `sky130_fd_pr__cap_mim_m3_1`, w = l = 2.09 um. Nothing but metal2 runs under a unit (rule capm.10).
- The OTA's rows are mirrored about its axis: the input pair as one device a side next to the axis (a
  split ABBA pair carried twice the gate wiring on each summing node), the sinks, cascodes and both parts
  of the top sources as mirror pairs, and the common-mode capacitors in a 2 x 2 block. The transistor
  rows have no dummy devices at their ends.
- The StrongARM is mirrored about its tail, and its clock runs up the axis, so that it couples alike into
  both inputs. The DAC's four switches and the wiring of `bp_p` and `bp_n` are mirror images.

The sign-off of the core (`signoff/core.toml`, in the run of the Results section) finds no DRC error in
either deck and an LVS match for every cell, and `layout/capm_rule.py` finds no edge of n-well,
diffusion, tap, poly, li1 or metal1 inside a capacitor (rule capm.10, which neither deck checks). Areas
are the cells' bounding boxes:

| Cell | Size (um) | Area (um²) |
|---|---|---|
| `integrator` | 22.0 x 33.57 | 738.5 |
| `ota` | 24.0 x 32.5 | 780.0 |
| `comparator` | 22.95 x 6.15 | 141.1 |
| `fbsw` | 18.36 x 7.35 | 135.0 |
| `modulator` | 52.4 x 43.88 | 2 299.3 |

The first drawing of the core took 33 731 um². The modulator now fits the 2 500 um² budget at pitch
(52.4 x 43.88 um), and the plan's aim of 2 000 um² is not reached: the clock lines round the outside and
the ports' stubs take about 250 um².

The `wiring` bench reads the extracted modulator (`$SIGNOFF_NETLIST`) and prints its wiring budgets. A
node's figure is every capacitor that touches it, with a coupling between the two sides of its pair
counted twice. For a pair, an aggressor that has a mirror image in the drawing (`vpos` and `vneg`, the
bottom plates, the other pair's nodes) is compared with its image, and any other net with itself. In the
run of the Results section, at tt:

| Figure | Budget | `_p` side | `_n` side |
|---|---|---|---|
| Summing nodes `sum_p`, `sum_n` (fF) | 12 or less | 10.38 | 10.72 |
| OTA outputs `out_p`, `out_n` (fF) | 25 or less | 23.97 | 23.60 |
| Top plates `top_pos`, `top_neg` (fF) | | 8.32 | 7.85 |
| Folding nodes `fold_p`, `fold_n` (fF) | | 4.07 | 4.16 |

| Pair | Largest difference of one aggressor's coupling into its two sides (fF), budget 0.3 |
|---|---|
| Summing nodes | 0.227 (from `out_p` against `out_n`) |
| Top plates | 0.220 (from `out_n` against `out_p`) |
| Folding nodes | 0.105 (from `vss`) |
| OTA outputs and comparator inputs | 0.227 (from `sum_p` against `sum_n`) |

Any clock into a summing node: 0.025 fF (budget 0.05), from `phi2_top` inside the integrator. The comparator's own extraction gives 0.042 fF
from `clk` into `inp` and 0.031 fF into `inn`, against 0.16 and 3.11 fF in the first drawing, and `vneg`
carries 1.3 fF in all with no clock line crossing it (the first drawing put 6.6 fF from `bp_p` and 6.8 fF
from `vpos` on it).

## The pixel's logic

Each pixel holds `pixel_logic`: the decimator `decim_pixel` and a 20-bit readout shift register. The
array holds one `coefgen`, which broadcasts the serial coefficient and the start, active and frame strobes
on the serial clock (32 cycles a modulator cycle, 1.696 MHz). At the frame strobe `decim_pixel` copies its
accumulator to `code`, and one cycle later the readout stage loads it. The pixels of a column chain their
shift registers, so a selected column shifts out its P codes in P x 20 cycles, pixel 0 first and LSB
first. A readout must end before the next frame's load, which takes priority. The readout register runs
on a clock gated by `select` or the load, through an enable flip-flop on the falling edge ANDed with the
clock, so unselected columns see no clock edge at all. `select` must change just after a rising edge.

| Port of `pixel_logic` | Direction | Function |
|---|---|---|
| `clk` | input | Serial clock from the array. |
| `rst_n` | input | Asynchronous reset, active low. |
| `d` | input | The modulator's bit. |
| `coef`, `start`, `active`, `frame` | input | The coefficient bus and strobes from `coefgen`. |
| `select` | input | The column's readout select. |
| `shift_in`, `shift_out` | input, output | The column's readout chain. |

The logic is checked in Icarus by `tb/decim.sh` (the `decim` bench, RTL). `tb/decim_tb.sv` compares the
decimator with a reference of the window, code = Σ c[k] d[k] from the formula, on random and directed bit
streams at both rates, all ones, all zeros, and `osr_sel` changed at k = 600, at k = 100 and in reset.
`tb/decim_reset_tb.sv` asserts reset with random inputs and X on the data inputs, with the clock running
and stopped, and counts unknown output bits. `tb/column_tb.sv` reads out two columns of four pixels in
turn and counts clock edges in the unselected column. In the run of the Results section it found no wrong
code in 15 decimator frames and 4 column frames, no unknown output bit after reset, and no clock edge in
the unselected column.

`flow/run.sh` (the `decim_flow` bench) takes `pixel_logic` through the kit's stock OpenROAD flow on
`sky130hd` at the serial clock (589.6 ns), with timing after routing at the kit's slow (ss, 100 C,
1.60 V) and fast (ff, −40 C, 1.95 V) libraries and a 5 % derate. The kit has no library at 1.98 V. In
the same run the logic routed with no violation (routing DRC, antennas, slew, capacitance and fanout all
0), with a worst setup slack of 175.07 ns (slow) and a worst hold slack of 0.102 ns (fast, just over the
flow's hold margin of 0.1 ns). It takes 249 cells and 2 849 um² of standard cells, far over the 600 um²
that the plan estimated for the decimator. In a development run of the same flow on `decim_pixel` alone,
its 42 flip-flops with reset took 1 051 of its 1 669 um² after synthesis, so the estimate can't be met
with this library's flip-flops. The readout adds 22 flip-flops, 20 multiplexers and the gate. Its
register repeats `decim_pixel`'s `code` register, and loading it from the accumulator instead would save
roughly 20 flip-flops and their multiplexers, which has not been tried.

## Crossed corners

The specification's ranges (1.62 to 1.98 V, 0 to 70 C) allow corners beyond the five locked ones. Each
block's shortest bench was run once at eight of them on the schematic, outside CI, with
`signoff run benches/crossings.toml -j 2` (any one can be repeated with
`signoff sim benches/crossings.toml BENCH --corner CORNER`). The cells were the first transistor-level
schematics, before the core was drawn (the OTA at its first bias, all of each top source on `cmfb`), and
the table has not been run again on the present circuit; the wiring is not in them, so it checks the
circuit's corners and not the layout's.

| Corner | `pr_dc` margin, headroom (mV) | `ota_ac` gain (dB), PM, CM PM (deg) | `integ_step` (us) | `startup` cycles, CM (mV), toggles | `cmp_check` errors |
|---|---|---|---|---|---|
| ss, 70 C, 1.62 V | 143.2, 276.3 | 71.5, 80.6, 84.4 | 0.71 | 13, 18.7, 15 | 0 |
| ff, 0 C, 1.98 V | 142.7, 587.7 | 75.1, 81.9, 84.1 | 0.63 | 13, 43.4, 15 | 0 |
| ff, 70 C, 1.62 V | 145.0, 275.0 | 72.7, 81.2, 84.4 | 0.87 | 12, 30.6, 15 | 0 |
| sf, 70 C, 1.62 V | 125.9, 210.9 | 72.9, 81.3, 84.4 | 0.71 | 13, 27.4, 15 | 0 |
| sf, 70 C, 1.98 V | 125.4, 570.4 | 73.2, 81.1, 84.3 | 0.69 | 13, 43.4, 15 | 0 |
| fs, 0 C, 1.62 V | 178.6, 293.6 | 70.8, 81.5, 84.5 | 1.05 | 13, 18.3, 15 | 0 |
| ss, 0 C, 1.62 V, passives low | 144.9, 229.9 | 71.6, 81.5, 85.0 | 0.57 | 15, 21.4, 15 | 0 |
| ff, 70 C, 1.98 V, passives high | 145.2, 634.6 | 74.8, 81.3, 83.4 | 0.79 | **123**, 27.9, 12 | 0 |

Every row is met except the start-up at ff, 70 C, 1.98 V with resistors and capacitors high. There one state
of the mid-window idle pattern parks within a millivolt of the comparator's threshold, and at the start-up
deck's default tolerances its decisions there come out late or wrong now and then, which moves the common
mode by up to 12 mV. The same deck at `reltol = 1e-5` with 20 ns steps settles in 9 cycles (a scratch copy run at that
corner before the OTA's bias was doubled, not kept). That crossing is kept in the sign-off as
`signoff/crossing.toml`, which runs `startup` there on the extracted core at the deck's own tolerances. In
the run of the Results section it gave 9 cycles, 1.1 mV of common mode and 12 toggles.

## Set-up and use

The project needs the tools of the `chip` machine image: ngspice 45, Icarus Verilog, Yosys with
`read_slang`, Magic, Netgen, KLayout and OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, the
sky130A kit under `$PDK_ROOT`, Python 3 with NumPy and pytest, and `signoff`, the project's sign-off tool. On a fresh machine two commands do all the set-up and running:

| Command | What it does |
|---|---|
| `make typ` | Builds the decimator's co-simulation model and the core's layout, and runs the whole pixel at the typical corner (about 10 minutes). |
| `make test` | Builds everything from source, runs the measurement scripts' tests, then runs `signoff run` whole on every configuration in `signoff/`, and prints `signoff/pending`. |

`.ci/run` installs what the checks use and calls `make test`. Other targets:

| Target | Runs |
|---|---|
| `make build` | Only builds: the co-simulation model, the logic's synthesis check and the layout. |
| `make gds` | Draws the modulator core with Magic into `build/layout/` and checks rule capm.10 on every cell. |
| `make layout` | The core's layout, then its sign-off (`signoff/core.toml`): DRC, LVS, extraction and its benches. |
| `make corners` | Every bench of `signoff/pixel.toml` at every corner, with the mismatch samples. |
| `make model OSR=1024` (or `OSR=256`) | The model's block simulations at tt and the model at one rate: peak SNR, PSNDR, each noise's share and the dead zone. |
| `make sweep` | Long records from the model at tt into `build/sweep/`: peak SNR against photocurrent at both rates, the whole transfer against a log law, and the dead zones at five idle tones. |
| `make decim` | The decimator's self-checking bench, its reset test and the column readout in Icarus, then the pixel's logic through the OpenROAD flow. |
| `make plots` | The datasheet's plots and the layout picture from the last sign-off run and `make sweep`, installing matplotlib and KLayout's Python module if they are missing. |

`signoff` judges what the project has built. Its last line is the verdict. Only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` with its reason,
and CI accepts it so that the open rows stay printed and run. Any other verdict fails CI. The pixel and
the core are OPEN today (see Results), and no release can be cut from either while a row is open.

## Pixel ports

| Port | Direction | Function |
|---|---|---|
| `pd` | analog | Photodiode cathode (n-well). The photocurrent flows out of it. |
| `vlog` | supply | Drain and gate of the log load. It carries the photocurrent, which the power figure excludes. |
| `vmid` | reference | Middle of the modulator's window, sampled on the positive side. |
| `vrefp`, `vrefn` | reference | The DAC's levels, vmid ± ΔVR/2. |
| `vcmi` | reference | Top-plate common mode of the sampling capacitors in phi1. |
| `vocm` | reference | OTA output common mode and comparator input common mode. |
| `ib` | bias | 20 nA sunk by the column's mirror into the OTA's bias diode. Every bias in the pixel is derived from it, and the photoreceptor's current source shares the diode's gate. |
| `phi1`, `phi2` | clock | Non-overlapping phases at 53 kHz, each 9.2 us high, from 0 to `vdd_dig` (the array's logic level, equal to `vdd` at every locked corner), with 5 ns edges through 1 kohm and 0.225 us between the phases in every clocked testbench. The core's offset, and so the model's agreement, hold for these edges. |
| `d` | output | The modulator's bit, valid from phi1's rising edge for a whole cycle. |
| `vdd`, `vss` | supply | Analog supply, 1.62 to 1.98 V. |

## Voltage plan

The photoreceptor was swept from 10 pA to 1 uA at all five corners with the OTA's own bias (`pr_dc`), and
`vlog`, `vmid` and ΔVR were set so that `vpix` stays at least 50 mV inside the window and at or below
1.47 V everywhere. The sweep (schematic, `signoff sim signoff/pixel.toml pr_dc --corner C`, vlog = 0.73 V):

| Corner | 10 pA | 100 pA | 1 nA | 10 nA | 100 nA | 1 uA | Margin (mV) | Headroom (mV) |
|---|---|---|---|---|---|---|---|---|
| tt (1.8 V, 27 C) | 1.379 | 1.318 | 1.253 | 1.187 | 1.117 | 1.039 | 156 | 421 |
| ss_cold (1.62 V, 0 C) | 1.390 | 1.333 | 1.274 | 1.214 | 1.149 | 1.077 | 145 | 230 |
| ff_hot (1.98 V, 70 C) | 1.345 | 1.291 | 1.220 | 1.145 | 1.067 | 0.980 | 145 | 635 |
| fs_hot (1.62 V, 70 C) | 1.280 | 1.226 | 1.155 | 1.080 | 1.001 | 0.914 | 79 | 340 |
| sf_cold (1.62 V, 0 C) | 1.456 | 1.399 | 1.340 | 1.279 | 1.215 | 1.143 | 79 | 164 |

The columns give `vpix` in volts. The margin is the least distance from `vpix` to either window edge, and
the headroom is what is left across the follower's current source (vdd − vpix). At 70 C the photodiode's
dark current adds to 10 pA, so the first decade is only 54 mV there. Before the choice, a development
sweep of the same deck at `vlog` = 0.72, 0.74 and 0.76 V (schematic, not kept) showed that each 10 mV of
`vlog` moves every point by about 8 mV, and that the envelope is 0.54 V wide, which leaves 80 mV a side
inside a 0.7 V window.

The highest `vpix` is at sf_cold and the lowest at fs_hot. We chose the values below. They are in
`benches/refs.inc`, which every testbench includes, and every reference reaches the pixel through 1 kohm
and 1 pF.

| Net | Value | Reason |
|---|---|---|
| `vlog` | 0.73 V | Puts the highest `vpix` (sf_cold, 10 pA) at 1.456 V, under 1.47 V. |
| `vmid` | 1.185 V | Centre of the corner envelope, 0.914 to 1.456 V. |
| ΔVR | 0.35 V | Window 0.835 to 1.535 V, so the envelope sits 79 mV and 79 mV inside it. |
| `vcmi` | 0.45 V | Summing nodes at 0.31 to 0.59 V in phi2, inside the PMOS pair's range at 1.62 V. |
| `vocm` | 0.90 V | OTA output and comparator input common mode. |

## Blocks

| Cell | Design |
|---|---|
| `photoreceptor` | NMOS log load (W/L = 10) in weak inversion up to 1 uA, PMOS source follower with its body on its source, and a 20 nA current source copied from the OTA's bias unit. About 63 mV a decade at 27 C (`pr_dc`, tt, schematic). |
| `integrator` | Cs = 2 and Ci = 6 units of 10 fF `cap_mim_m3_1` a side, 16 separate instances. Bottom-plate sampling: the top plates open before the bottom plates, from delayed phases made inside the cell. |
| `ota` | Folded cascode with an lvt PMOS input pair (10 um² each), a 49 nA tail and about 28 nA in each output branch, switched-capacitor common-mode feedback, every bias from `ib`. Each top source is one bias unit on the bias gate and a small part on the feedback node `cmfb`, with an NMOS dummy that takes back the refresh switches' charge from `cmfb`. |
| `comparator` | StrongARM latch with a long, weak tail so that it always regenerates, buffered into a NOR SR latch that holds `q` for the cycle. A supply ramp leaves `q` low. |
| `fbsw` | The one-bit DAC: in phi2 the bottom plates go to (vrefp, vrefn) when `d` is 1 and to (vrefn, vrefp) when it is 0. |
| `decim_pixel` | AND gate, one-bit full adder, carry flip-flop and a 20-bit circulating accumulator; the frame strobe copies it to `code`. |
| `coefgen` | Sample counter, `osr_sel` registered per frame, serial coefficient c[k] = floor(k(N−1−k)/2^s) stepped without a multiplier, frame strobe. |
| `pixel_logic` | `decim_pixel` and its readout stage, a 20-bit shift register on a gated clock (see The pixel's logic). |

The polarity is fixed so that the transistors and the model count the same bit. `vpix` drives the negative
side and `vmid` the positive side, so the input is u = vmid − vpix, which rises with light. The
capacitor that samples `vpos` moves its top plate to `sum_n`, so the differential output moves by
(Cs/Ci)(u − ΔVR(2d − 1)) each cycle, `d` is 1 when that output is positive, and the decimator adds c[k]
when `d` is 1. Codes therefore rise with photocurrent. The comparator uses a NOR SR latch behind
inverters rather than the plan's NAND latch, because the NAND latch's state-dependent load gave a
millivolt-level hysteresis (see `doc/failures.rst`).

## Testbenches

| Bench | What it shows |
|---|---|
| `pixel` | Whole pixel with the photodiode model and the co-simulated decimator: one lead-in frame, then six OSR 256 frames at 10 pA to 1 uA, one decade a frame. Prints each frame's code and density of ones and the smallest rise. |
| `pr_dc` | Photoreceptor with the OTA's bias: window margin and the follower's headroom. |
| `ota_ac` | OTA in its real feedback network in the phi1 and the phi2 configuration at both window ends: DC gain, differential and common-mode phase margin (Tian's double injection), and the operating point. |
| `integ_step` | The modulator's largest steps at both window ends: settling to 0.1 % as locked, the linear settling and the in-phase drift, the output common mode at the end of each phase, and the comparator's kick at the OTA outputs. |
| `startup` | Supply ramp with every capacitor discharged, 128 cycles: end-of-phi2 common mode, and a check that the loop is alive. |
| `pr_memory` | The schematic photoreceptor on the drawn modulator at 10 pA for 48 cycles: `pd`'s distance from its DC value at the end of phi1, after a 1 and after a 0. |
| `wiring` | Reads the extracted modulator: each summing node's and output's capacitance, the largest difference of one aggressor's coupling into the two sides of a pair, and the largest clock coupling into a summing node. |
| `power` | Analog power at 1 nA, averaged over 32 whole cycles, with the photoreceptor on a supply of its own so the power splits by block. `ib` is drawn from the core's vdd through its diode, so I(vdd) includes it once. |
| `cap_ratio` | The integrator alone in its transfer phase: the charge that the bottom plates and the outputs, driven differentially as in the modulator, move into held summing nodes, so Cs/Ci with the wiring; the in-phase reading is printed too. |
| `dac_level` | The DAC alone with two sampling units on each plate: the plates' distance from their references at the end of phi2, for both values of `d`. |
| `cmp_check` | The comparator alone at the modulator's clock: eight decisions of +1, +1, −1, −1 mV about `vocm`, each input driven through the OTA's closed-loop output resistance and load (2.5 Mohm, 50 fF), with the DAC's switches on `q`. Prints the clock's kick at the inputs. |
| `model` | The model's block simulations at the corner (the photoreceptor's transfer and noise, the switches' kT/C, the OTA's summing-node noise and gain, the core's offset), then the model at OSR 1024 and 256 over 21 photocurrents, 16 frames each. |
| `agree` | The pixel bench's own deck at the default tolerance and the model with its noise off, on the same six frames at tt. |
| `decim` | `tb/decim.sh`: the decimator against a reference of the window, the Icarus reset test, and a column of four pixels read out in turn. |
| `decim_flow` | `flow/run.sh`: `pixel_logic` through the stock OpenROAD flow on `sky130hd`, with timing at the slow and fast libraries after routing. |

The photodiode is a bench model made of the kit's `sky130_fd_pr__photodiode` (10 x 10 um), which
brings junction capacitance and a dark current that rises with temperature.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One `.subckt` a file for the five leaves, and the parents `modulator` and `pixel` (the pixel keeps the estimated wire loads of the photoreceptor, which is not drawn yet). |
| `layout/` | The core's Magic scripts: `core.tcl` runs one hand-placed script a cell and `modulator.tcl`, over the few helpers in `place.tcl`; `capm_rule.py` checks rule capm.10 on what they build. |
| `rtl/` | The pixel's logic: the decimator, the readout stage, `pixel_logic` that holds both, a column of them, and the array's `coefgen`. |
| `tb/` | The logic's testbenches and `decim.sh`, which runs them. |
| `flow/` | The OpenROAD flow's configuration, constraints and scripts for `pixel_logic`. |
| `model/` | The real-number model, its runner and figures, and the block simulations that set its parameters (`model/decks/`). |
| `benches/` | ngspice testbenches, the `d_cosim` wrapper and the measurement scripts. |
| `signoff/` | `pixel.toml` with the locked `pixel.limits.toml`, `core.toml` for the drawn cells, `crossing.toml` for the kept crossing, and `pending`. |
| `doc/` | The design review, the design failures, the plots and the scripts that draw them. |
| `tests/` | pytest tests of the measurement scripts, with their inputs and the planted faults' patches in `tests/cases/`. |
