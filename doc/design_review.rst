Design review
=============

The plan was reviewed before any design work in three independent passes, which worked concrete cases
through it by hand and simulated nothing. A second reading of the plan found three more cases (11 to 13
below). A second review, of the drawn core, the model and the planted faults, found cases 14 to 18, and a
third, of the landed pixel and the plan for the pixel at pitch, found cases 19 to 29. A reading of the
datasheet against the project's runs found case 30. Each finding is listed with the test or run that now
covers it. The runs named here are those of ``make test``, which simulates the core as extracted from its
layout, and the tests are those of ``make pytest``.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 28 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - 1
     - serious
     - With ``vlog`` at 1.30 V, ``vpix`` runs above the window top and the follower's current source
       has no headroom at 1.62 V.
     - ``vlog``, ``vmid`` and ΔVR are set from the photoreceptor's DC sweep at all five corners
       (0.73 V, 1.185 V and 0.35 V).
     - ``pr_dc`` at every corner, with the rows ``pr_margin`` (50 mV) and ``pr_headroom`` (150 mV).
       The pixel bench prints each frame's density of ones and flags an overload.
   * - 2
     - serious
     - No corner held the highest ``vpix`` at the lowest supply (sf, 1.62 V, 0 C).
     - The corner sf_cold is in the locked limits.
     - ``pr_dc`` and ``pixel`` at sf_cold.
   * - 3
     - serious
     - A bench serial clock adds about 830 time points a cycle and pushes the pixel run past
       signoff's time limit.
     - The d_cosim wrapper makes the serial clock inside Icarus from phi2. Only ``d`` and phi2 cross
       in, the code crosses out once a frame.
     - ``signoff sim signoff/pixel.toml pixel --corner tt --samples 0`` on an otherwise idle machine:
       249 s of ngspice analysis time for 1792 cycles (0.139 s a cycle) and 281 137 time points, on
       the schematic. The bench's ``minutes`` (25) allows for the 13 pixel runs of a full sign-off
       sharing 8 cores. On the extracted core the same bench cost 937 s at tt (0.52 s a cycle,
       372 349 time points) in a whole ``make test`` run with every core busy, over the budget, and
       its ``minutes`` is now 45 (see the README's run time).
   * - 4
     - moderate
     - The model's polarity could differ from the transistors', so the agreement row fails by 71 % of
       full scale.
     - Polarity fixed: u = vmid − vpix, ``d`` = 1 when the integrator output is positive, c[k] added
       when ``d`` is 1.
     - The pixel bench's codes rise from 10 pA to 1 uA. ``tests/test_model_loop.py``: u = +0.25 V,
       −0.25 V and +0.25 V again give ones densities of 0.857, 0.143 and 0.857 within 0.005, and the
       model's codes rise with photocurrent. The agreement bench compares the two on the same frames.
   * - 5
     - moderate
     - The leak was overestimated by a factor of four, and peak SNR cannot see a dead zone.
     - 1 − p ≈ (Cs/Ci)/A. The model prints PSNDR and the mid-scale dead-zone width.
     - ``tests/test_model_loop.py``: at A = 1000 the model's 1 − p is 3.33e-4. Inputs inside the
       predicted zone (±dvr (1 − p)/(1 + p), ±0.058 mV) hold the idle tone for 47 frames and inputs
       1.4 times as far slip. A sweep of u in 0.1 mV steps to ±1 mV is flat to ±0.5 mV at A = 100 (zone
       ±0.577 mV) and at u = 0 alone at A = 1000. The ``model`` bench prints the mid-scale zone's width
       at every corner and ``make sweep`` records the zones at five idle tones.
   * - 6
     - moderate
     - White per-sample noise under-reports photoreceptor and flicker noise by about 11 dB at the
       darkest point.
     - The model generates low-pass photoreceptor noise and 1/f flicker, scaled to ``.noise``.
     - ``tests/test_model_noise.py``: each source alone spreads the codes and its linear path as its
       size predicts through the window (sum c² / (sum c)²), within 10 %. A low-pass source of
       4qUT²/I at 10 pA with a 1.5 kHz corner gives 73 uV ±15 % at OSR 256, and a 1/f source of
       1.25e-10 V²/Hz at 1 Hz gives 20 uV ±20 % at both rates. The generators' spectra match their
       claims within 10 % (low-pass) and 15 % (1/f) over two decades.
   * - 7
     - moderate
     - With ``vcmi`` at 0.60 V the PMOS pair's tail loses its headroom at ss_cold and 1.62 V.
     - ``vcmi`` is 0.45 V and the input pair is lvt with its well on vdd.
     - ``ota_ac`` and ``integ_step`` print tail headroom and summing-node common mode at both window
       ends, at every corner.
   * - 8
     - moderate
     - In phi2 the summing nodes and the CMFB node see only capacitors, so ``.op`` sets them by gmin.
     - Each such node gets a DC path through a large inductor to its end-of-phase value before the
       loop is broken.
     - ``ota_ac`` prints the operating point; the project's row ``ota_ocm`` holds the output common
       mode within 20 mV of ``vocm``.
   * - 9
     - moderate
     - A live ``osr_sel`` change in mid-frame gives garbage weights and a frame that runs to the
       counter's wrap.
     - ``osr_sel`` is registered per frame and a frame ends when k ≥ N − 1.
     - ``tb/decim_tb.sv`` toggles ``osr_sel`` at k = 600, at k = 100 and in reset, and checks that the
       frame in progress ends at its old N and the next is exact (row ``decim_bench``). The planted
       fault ``fault_logic`` reads ``osr_sel`` live at the frame end and fails that row.
   * - 10
     - moderate
     - Comparing the continuous common mode with its end value reads 128 cycles because of the CMFB's
       phase-to-phase steps.
     - The common mode is sampled once a cycle at the end of phi2; the ripple is printed on its own.
     - ``startup`` at every corner prints both.
   * - 11
     - layout
     - The core's leaves are drawn as separate cells, so the wires joining them would get no DRC, LVS
       or extraction and would lose their estimated loads.
     - ``layout/core.tcl`` also places and wires the leaves as ``modulator``, which is listed with its
       layout in both configurations. Its flat extraction carries the leaves and the wires between
       them, and its schematic has no estimated loads left.
     - ``signoff/core.toml`` runs DRC, LVS and extraction of ``modulator`` with the leaves, and every
       pixel-level bench of ``signoff/pixel.toml`` simulates that extraction.
   * - 12
     - serious
     - A start-up that leaves the output common mode at a rail still reads a figure of about one cycle.
     - ``startup`` reports 128 cycles unless the last common-mode sample is within 50 mV of ``vocm``
       and ``d`` toggles at least twice in the last 16 cycles with a mid-window input.
     - ``startup`` at every corner, with the project's rows ``startup_cm`` and ``startup_toggles``. A
       development run of the deck at tt on the schematic, with the bias current removed, read 128
       cycles and one toggle. That variant is not kept, and a planted fault of this kind is still to
       come.
   * - 13
     - moderate
     - Phase margin was measured in phi2 only, while the loop's unity-gain frequency is higher in phi1.
     - ``ota_ac`` runs the phi1 and the phi2 configuration at both window ends, differential and
       common mode.
     - ``ota_ac`` at every corner prints ``pm_deg`` and ``cm_pm_deg`` for all four configurations,
       and the locked rows judge the worst.
   * - 14
     - serious
     - Once a cell is drawn the benches simulate its extraction, so a bench fault planted in its
       schematic alone is not seen, and one planted in ``core.tcl`` alone breaks LVS and voids the run.
     - The bench fault swaps the comparator's inputs in ``cells/comparator.spice`` and in
       ``layout/comparator.tcl`` together, rebuilt with ``make gds``, so LVS still matches and the
       loop turns into positive feedback.
     - ``fault_bench`` in ``signoff/pixel.toml``, caught by the row ``startup_toggles`` in CI.
   * - 15
     - serious
     - A photoreceptor fault is refitted by the model, and a DAC fault in ``fbsw.spice`` alone reaches
       neither the extracted transistor run nor the model.
     - The model fault takes the d = 0 level of ``bp_n`` from ``vrefn``, in ``cells/fbsw.spice`` and
       ``layout/fbsw.tcl`` together, rebuilt with ``make gds``.
     - ``fault_model`` in ``signoff/pixel.toml``, which must fail ``model_agree``. In the run of the
       README's Results section the faulted copy (model against the extracted core with the faulted DAC) read 44.8 %: the transistor codes are 0 from 10 pA to
       10 nA, and the model, which takes the faulted core's mid-scale offset (−336 mV), reads 0 at
       every point.
   * - 16
     - serious
     - The agreement's 1.5 % (2589 LSB, 247 LSB a millivolt) is nearly spent by the log fit, the pixel
       deck's tolerance and the core's offset.
     - The model's transfer is the DC sweep itself, 40 points a decade, interpolated in ln(iph). The
       model carries the core's input offset from a 64-cycle mid-scale run of the extracted modulator.
       The agreement's transistor run is the pixel deck at the default tolerance.
     - ``agree`` at tt in CI, with the budget and its figures in the README. In the same run the worst
       difference between the model and the extracted core (schematic photoreceptor) was 0.744 % (1 284 LSB, at 1 nA). Without the carried offset (7.79 mV) it would have
       been about 1.9 %.
   * - 17
     - serious
     - Faults written as in case 14 would end CI in SIGNOFF FAIL on the faults check, so the landing
       would be refused.
     - Both planted faults of the drawn core are written so that a rebuilt copy fails one named check
       (``startup_toggles`` for the bench fault, ``lvs`` for the layout fault).
     - ``.ci/run`` on a clean clone, which must end in SIGNOFF OPEN or PASS for both configurations.
   * - 18
     - moderate
     - An ideal photocurrent source is silent in ``.noise``, so the photoreceptor's noise reads low.
     - The noise deck injects 2qI at ``pd`` from a resistor of 2kT/(qI) that carries no DC current,
       copied by a current-controlled source.
     - The ``model`` bench prints ``pr_shot_ratio``, the PSD at ``vpix`` at 10 pA against
       4q(nUT)²/I with nUT from the transfer's slope, and the project's row ``pr_shot_noise`` holds it
       to 0.85 to 1.15 at every corner. The row is open: in the same run, on the photoreceptor's
       schematic with the dark current counted, the ratio is 0.67 (tt) to 0.78 (ff_hot), because the kit's model gives the log load about half the 2qI
       channel noise of weak inversion (``doc/failures.rst``).
   * - 19
     - serious
     - The switched-capacitor common-mode feedback was weak in phi2: at ff_hot the output common mode
       ended phi2 41 to 47 mV above ``vocm``, and ``ota_ocm`` could not see it because its fixture
       holds ``cmfb`` through an inductor.
     - Each top source is one whole bias unit on the bias gate and a smaller part (w = 1 um,
       l = 8 um) on ``cmfb``. An NMOS dummy on ``cmfb``, switched by ``phi1_b``, takes back the
       refresh switches' channel charge, which had put the common mode 22 mV high through phi2.
     - ``integ_step`` prints the output common mode at the end of phi1 and of phi2 at both window ends,
       and the project's row ``integ_cm`` holds it within 20 mV of ``vocm`` at every corner: 14.2 mV at worst (ss_cold, end of phi2) in the run of the README's Results section, against 41 to 47 mV before.
   * - 20
     - serious
     - ``integ_settle`` read 3.95 us at ff_hot only because an in-phase drift of 0.198 mV crossed the
       0.1 % band after linear settling had ended.
     - As case 19, and the drawing's own repairs (case 21).
     - ``integ_step`` prints the linear settling time (against a line fitted to the phase's second
       half) and that line's drift beside the locked figure, and the row ``integ_settle_mismatch`` runs
       8 fixed-seed mismatch samples at ff_hot against 3 us: 2.00 to 2.64 us over the samples (worst sample 5), the largest drift 0.02 mV at the corners.
   * - 21
     - serious
     - With the first bias and the wiring budgets lumped, settling was 2.41 to 2.83 us on the schematic,
       and extraction adds to it.
     - The first compact drawing at the first bias settled in up to 3.29 us, so the OTA runs at about
       1.25 times it (tail 49 nA, branches about 28 nA), and the wiring was redrawn to its budgets.
     - ``integ_step`` at every corner on the extraction, row ``integ_settle_pitch`` (3 us): 2.00 to 2.28 us (fs_hot);
       ``power`` at tt: 0.345 uW (budget 0.4 uW).
   * - 22
     - serious
     - Rewriting the layout scripts leaves the planted faults' patches with nothing to apply to.
     - The patches were written again against the new scripts, as the same slips: the comparator's
       inputs crossed inside its cell, the DAC's d = 0 level of ``bp_n`` from ``vrefn`` (both in schematic
       and layout), and the OTA's ``sum_p`` wire landed on the integrator's ``sum_n`` port in the
       modulator's wire list.
     - The faults check of ``signoff/pixel.toml`` and ``signoff/core.toml`` in CI: all four caught in the run of the README's Results section (``startup_toggles`` 0 toggles at every corner, LVS of ``modulator``, ``model_offset`` −373 mV at tt, ``decim_bench`` 7 080 wrong codes).
   * - 23
     - moderate
     - The comparator's clock moved the OTA outputs by 25 to 60 mV at the decision, unequally, and
       ``cmp_check`` drove its inputs through 1 kohm, so it never saw the kick.
     - The comparator is drawn mirrored about its tail with ``clk`` on the axis (0.042 and 0.031 fF
       into ``inp`` and ``inn``). ``cmp_check`` drives each input through the OTA's closed-loop output
       resistance and load (2.5 Mohm and 50 fF) with +1, +1, −1, −1 mV, so each sign follows each.
     - ``cmp_check`` prints the kick at its inputs and ``cmp_errors`` counts wrong decisions: no error at tt, ss_cold, ff_hot and fs_hot, 4 of 8 at sf_cold (open, ``doc/failures.rst``), with 11 to 14 mV of kick on each input and 1.2 to 5.0 mV between them.
       ``integ_step`` prints the kick at the OTA outputs in the modulator: 31 to 38 mV on each output and 50 to 53 mV between them within 100 ns of phi1's rise. With the clock balanced, this is the latch's kick through its input pair as it regenerates after a decision of tens of millivolts, which ``cmp_check``'s ±1 mV decisions barely show; the OTA restores the held output within phi1, and the whole-pixel and agreement rows are met.
   * - 24
     - moderate
     - At 10 pA and sf_cold ``pd`` ended each phi1 0.3 to 1.4 mV above its DC value, depending on the
       last bits, through ``vneg``'s 6.6 fF to ``bp_p`` and 6.8 fF to ``vpos``.
     - ``vneg`` leaves the integrator on its own edge with no clock crossing it: 1.3 fF in all, 0.011 fF
       to ``vpos`` and none to ``bp_p``.
     - The bench ``pr_memory`` (schematic photoreceptor on the drawn modulator, 10 pA, 48 cycles, every
       corner) prints ``pd``'s distance from DC after a 1 and after a 0, and the row ``pr_memory``
       holds it to 0.5 mV: 0.69 to 0.89 mV. It is open (``signoff/pending``): the bottom plate's own charge is
       what is left.
   * - 25
     - moderate
     - ``cap_ratio`` drove the DAC plates and the outputs in phase, which adds the cross-side couplings.
     - The bench drives both differentially, as the modulator does, and prints the in-phase reading
       too.
     - ``cap_ratio`` at every corner: 0.329 to 0.331 on each side (0.334 to 0.337 in phase), so the rows ``cap_ratio_pos`` and ``cap_ratio_neg`` are met and left the pending list.
   * - 26
     - moderate
     - Gating the accumulator's clock to its 20 active cycles would also remove the frame strobe's edge,
       which clears it.
     - To be done with the logic at pitch: the clock is enabled in the active cycles and at the strobe.
     - Not built yet; ``decim_bench`` and the reset test will cover it.
   * - 27
     - moderate
     - With the MIM array over the OTA, rule capm.10 leaves room only for an n-well that encloses a unit
       whole, and neither sign-off deck checks it.
     - The array sits beside the OTA. Only metal2 runs under any unit.
     - ``layout/capm_rule.py`` checks capm.10 on every built cell in ``make gds`` and fails the build on
       any edge of n-well, diffusion, tap, poly, li1 or metal1 inside a capacitor; all five cells are
       clean.
   * - 28
     - moderate
     - CI could not reach 30 minutes while the model fault reran the agreement's transistor run.
     - The model fault is caught on the model's own figure of the core's offset (the project's row
       ``model_offset``, ±100 mV), and the new cases run in short benches of their own.
     - ``.ci/run`` wall time in the README: 37.6 minutes on 8 cores, against 47.5 at the last landing and the 30 minutes aimed at.
   * - 29
     - minor
     - A plain n-well photodiode extracts as about 12 fF on ``pd`` beside the kit model's 34 fF.
     - To be done with the drawn pixel.
     - Not built yet.
   * - 30
     - minor
     - The pixel bench's solver settings read the 10 pA frame high, understating the first decade's
       rise.
     - The README says so beside each figure.
     - ``agree`` at tt against ``pixel``, with the figures in the README's agreement budget.
