# gablogpixel

gablogpixel is one pixel of a wide-dynamic-range image sensor on SKY130 at 1.8 V. A logarithmic
photoreceptor compresses five decades of photocurrent (10 pA to 1 uA) into about 0.34 V, and the pixel's own
first-order, one-bit, switched-capacitor delta-sigma modulator digitises it at 53 kHz. The pixel's own
bit-serial decimator turns the bit stream into a 20-bit code with a parabolic window one frame long, weighted
by 10-bit coefficients that the array broadcasts to every pixel. At OSR 256 a frame is 4.83 ms (207
frames/s) and at OSR 1024 it is 19.3 ms (52 frames/s). The design follows *Digital Pixel Sensor Array with
Logarithmic Delta-Sigma Architecture* (Sensors, 2013), sections 2 and 3.1.

Every analog block is hand-written SPICE on the kit's devices, and the decimator is synthesisable
SystemVerilog for `sky130_fd_sc_hd`. In the whole-pixel testbench the decimator runs in Icarus inside
ngspice through `d_cosim`, so the code is computed during the transistor-level run.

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

Every figure below comes from the schematic, because no block is drawn yet. All of them were made by
one run of `make test` (which runs `signoff run signoff/pixel.toml`, as CI does) in a clean clone, with
ngspice 45 and the kit's models. Each row is the worst over the corners it is judged at (tt, ss_cold,
ff_hot, fs_hot and sf_cold, or tt alone where marked).

| Row | Limit | Result | Worst at |
|---|---|---|---|
| Whole pixel, typical: smallest OSR 256 code rise per decade, 10 pA to 1 uA | at least 1 LSB | 14 943 LSB | tt only |
| Whole pixel, every corner | at least 1 LSB | 12 891 LSB | sf_cold |
| Whole pixel, 8 fixed-seed mismatch samples at tt | at least 1 LSB | 14 629 LSB | sample 8 |
| OTA DC differential gain | at least 60 dB | 68.4 dB | fs_hot |
| Differential loop phase margin, phi1 and phi2, both window ends | at least 60 deg | 81.4 deg | ff_hot |
| Common-mode loop phase margin | at least 45 deg | 82.1 deg | ss_cold |
| Integrator settling to 0.1 % of its largest step | at most 4 us | 1.90 us | fs_hot |
| Start-up, cycles until the output common mode stays within 10 mV | at most 64 | 11 | ff_hot |
| Analog power at 1 nA (stretch 0.7 uW) | at most 1.2 uW | 0.277 uW | tt only |
| Model peak SNR at OSR 1024 and 256, model against transistors | 61 dB, 48 dB, 1.5 % | not measured | model not built |
| Decimator bench, reset test, routing and slack | 0, 0, 0, 0 ns | not measured | not built |

The project adds rows of its own for the faults found when the plan was reviewed (`doc/design_review.rst`).

| Row | Limit | Result | Worst at |
|---|---|---|---|
| `vpix` inside the window, 10 pA to 1 uA | at least 50 mV | 79.2 mV | fs_hot |
| Headroom of the follower's current source | at least 150 mV | 164 mV | sf_cold |
| OTA output common mode against `vocm` at the loop-break operating point | at most 20 mV | 1.9 mV | fs_hot |
| Start-up: last output common mode against `vocm` | within 50 mV | 37.5 mV | ff_hot |
| Start-up: changes of `d` in the last 16 cycles | at least 2 | 8 | ff_hot |

The whole-pixel codes of the same run, one frame a decade (frame 0 is a lead-in frame at 10 pA and is
not judged), are below. Full scale at OSR 256 is 172 608.

| Corner | 10 pA | 100 pA | 1 nA | 10 nA | 100 nA | 1 uA |
|---|---|---|---|---|---|---|
| tt | 38 048 | 52 991 | 69 473 | 85 979 | 103 250 | 122 740 |
| ss_cold | 34 521 | 49 359 | 64 140 | 78 951 | 95 448 | 113 033 |
| ff_hot | 45 726 | 59 898 | 77 608 | 95 892 | 115 810 | 137 850 |
| fs_hot | 61 827 | 76 205 | 93 637 | 112 464 | 132 164 | 153 558 |
| sf_cold | 20 027 | 32 918 | 47 406 | 62 982 | 78 814 | 96 417 |

No frame is at 0 or at full scale, so nothing overloads. The offset between corners is the
photoreceptor's, which off-chip correction removes and the specification does not gate.

![Photoreceptor output against photocurrent at every corner, with the modulator's window](doc/vpix_sweep.png)
![Whole-pixel OSR 256 codes against photocurrent, corners and mismatch samples](doc/pixel_codes.png)

The plots are drawn by `doc/plots.py` from the same run's logs (`python3 doc/plots.py
build/signoff/pixel`).

The pixel bench cost 249 s of ngspice analysis time for its 1792 cycles at tt (0.139 s a cycle) and 281 137
time points, run alone by `signoff sim signoff/pixel.toml pixel --corner tt --samples 0`. The whole
`make test` took 8 minutes on 8 cores.

The rows that are not met yet, and every part of the specification not built yet, are listed in
`signoff/pending`, which CI prints.

## Set-up and use

The project needs the tools of the `chip` machine image: ngspice 45, Icarus Verilog, Yosys with
`read_slang`, Python 3 with pytest, and `signoff`, the project's sign-off tool. On a fresh machine two
commands do all the set-up and running:

| Command | What it does |
|---|---|
| `make typ` | Builds the decimator's co-simulation model and runs the whole pixel at the typical corner (about 5 minutes). |
| `make test` | Builds everything from source, runs the measurement scripts' tests and then `signoff run signoff/pixel.toml` whole, and prints `signoff/pending`. |

`.ci/run` installs what the checks use and calls `make test`. `make corners` runs every bench at every
corner with the mismatch samples, and `make build` only builds.

`signoff` judges what the project has built. Its last line is the verdict. Only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, and CI accepts it
while the specification is not fully built. Any other verdict fails CI.

## Pixel ports

| Port | Direction | Function |
|---|---|---|
| `pd` | analog | Photodiode cathode (n-well). The photocurrent flows out of it. |
| `vlog` | supply | Drain and gate of the log load. It carries the photocurrent, which the power figure excludes. |
| `vmid` | reference | Middle of the modulator's window, sampled on the positive side. |
| `vrefp`, `vrefn` | reference | The DAC's levels, vmid ± ΔVR/2. |
| `vcmi` | reference | Top-plate common mode of the sampling capacitors in phi1. |
| `vocm` | reference | OTA output common mode and comparator input common mode. |
| `ib` | bias | 20 nA sunk by the column's mirror. Every bias in the pixel is derived from it. |
| `phi1`, `phi2` | clock | Non-overlapping phases at 53 kHz. |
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
| `ota` | Folded cascode with an lvt PMOS input pair (10 um² each), 120 nA in all, switched-capacitor common-mode feedback, every bias from `ib`; it exports `vbp`. |
| `comparator` | StrongARM latch with a long, weak tail so that it always regenerates, buffered into a NOR SR latch that holds `q` for the cycle. A supply ramp leaves `q` low. |
| `fbsw` | The one-bit DAC: in phi2 the bottom plates go to (vrefp, vrefn) when `d` is 1 and to (vrefn, vrefp) when it is 0. |
| `decim_pixel` | AND gate, one-bit full adder, carry flip-flop and a 20-bit circulating accumulator; the frame strobe copies it to `code`. |
| `coefgen` | Sample counter, `osr_sel` registered per frame, serial coefficient c[k] = floor(k(N−1−k)/2^s) stepped without a multiplier, frame strobe. |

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
| `integ_step` | The modulator's largest steps at both window ends: settling to 0.1 %. |
| `startup` | Supply ramp with every capacitor discharged, 128 cycles: end-of-phi2 common mode, and a check that the loop is alive. |
| `power` | Analog power at 1 nA, averaged over 32 whole cycles. `ib` is drawn from the pixel's own vdd through its diode, so I(vdd) includes it once. |

The photodiode is a bench model made of the kit's `sky130_fd_pr__photodiode` (10 x 10 um), which
brings junction capacitance and a dark current that rises with temperature.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One `.subckt` a file for the five leaves, and the parents `modulator` and `pixel` with the estimated wire loads. |
| `rtl/` | The decimator's logic. |
| `benches/` | ngspice testbenches, the `d_cosim` wrapper and the measurement scripts. |
| `signoff/` | `pixel.toml`, the locked `pixel.limits.toml` and `pending`. |
| `doc/` | The design review and the design failures. |
| `tests/` | pytest tests of the measurement scripts, with their inputs in `tests/cases/`. |
