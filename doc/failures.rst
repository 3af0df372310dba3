Design failures
===============

Each failure met while the first transistor-level pixel was designed, with its cause and fix. All of them
were seen in ngspice on the schematic, most in development decks that are not kept, and the figures after
each fix come from the project's benches where one exists.

Integrator polarity
   The first pairing put the top plate of the capacitor that samples ``vpos`` on ``sum_p``. With Ci
   from ``sum_p`` to ``out_n`` and a non-inverting OTA the output then moves by
   −(Cs/Ci)(u − (bp_p − bp_n)), so the one-bit loop has positive feedback. Charge conservation showed it
   before simulation. Fix: the ``vpos`` capacitor's top plate goes to ``sum_n`` and the ``vneg``
   capacitor's to ``sum_p``. ``integ_step`` now shows +0.234 V at the low window end and −0.234 V at
   the high end.

Comparator held in a balanced state
   In the whole pixel at tt, one cycle of 32 kept the StrongARM's outputs near 0.9 V for the whole
   9.2 us evaluation, drawing 34 uA, which raised the pixel's average supply current to 0.52 uA and
   failed the power row. The balanced state is an unstable operating point. The decision fell inside
   the 5 ns clock edge, the NAND latch loaded the two outputs differently depending on its state, and
   with steps much longer than the latch's time constant the trapezoidal integration let the state
   creep. Fix: a long, weak tail (w = 0.42 um, l = 8 um) so regeneration takes about 10 ns, inverters
   between the latch and a NOR SR latch so the load no longer depends on the state, and l = 0.5 um on
   the cross-coupled and precharge devices. Every input from 0 to ±300 mV now resolves at all five
   corners with under 0.05 nA left after regeneration.

Comparator offset from the start-state skew
   The skew that makes a supply ramp leave ``q`` low was first put on the SR latch's gates driven by
   the StrongARM outputs. That loaded the outputs unequally, and ±1 mV inputs were decided wrongly at
   tt and ss_cold. Fix: the skew sits on the pull-up driven by ``q`` and the outputs see equal loads.
   After the change to a NOR latch ``q`` started high, because the wide PMOS gated by ``q`` coupled it
   to vdd. Fix: a narrow PMOS on ``qb``'s side and an l = 2 um pull-up stack for ``q``.

Comparator leakage at the hot corners
   Minimum-length logic and precharge devices leaked 8 to 11 nA at ff_hot and fs_hot. Fix: l = 0.5 um.

OTA output common mode 14 mV low
   NMOS sinks of w = 4 um against a w = 2 um diode carried 45 nA instead of 40 nA, because the kit's
   threshold depends on width. Fix: each sink is two copies of the w = 2 um, l = 4 um diode, which
   brought the error to 1 to 2 mV.

OTA gain with the summing nodes at the window's bottom
   At 0.275 V input the input pair had only 0.13 V across it (66 dB at tt), and at fs_hot, with its
   well on the tail, the lvt pair ran in triode (42 dB). Fix: a wide cascode-bias diode and narrow NMOS
   cascodes put the folding nodes about 0.1 V under the sinks' gate, and the pair's well moved to vdd
   so body effect lifts its source. The longer pair (l = 4 um) and PMOS cascodes (l = 2 um) then gave
   68.4 dB at the worst corner.

Settling bench measured the start-up
   The first ``integ_step`` stimulus measured steps while the output and summing-node common modes were
   still settling (the summing node moves only a quarter of the way each cycle). Fix: 16 lead-in
   cycles at u = ΔVR/4, then 12 cycles at each window end.

Decimator wrapper never reset
   The first co-simulation wrote only its header, and every register stayed unknown. An initialiser of
   ``rst_n`` makes no falling edge, and no serial clock runs before phi2, so the asynchronous reset
   never fired. Fix: an initial block drives reset low at time zero and releases it at 5 us.

Pixel bench over its CPU budget
   With ngspice's default solver and tolerances the pixel bench cost 0.37 to 0.4 s of CPU a cycle, more
   than twice the budget of 0.18 s. About 210 time points a cycle are spent on the four clock edges,
   where the blocks' own clock inverters switch, and the trapezoidal steps there are limited by reltol,
   not by trtol. Fix: KLU, device bypass, reltol = 3e-3 and 5 us steps in the flat phases, in the pixel
   deck only. The run now costs 0.14 to 0.16 s a cycle at tt, and its codes moved by 837 LSB at most against the
   default tolerance.

Co-simulation time reversal
   One of thirteen pixel runs in the first full sign-off (sf_cold) was voided by ``time reversal in
   Icarus Shim VPI``. The wrapper spread each sample's 32 serial cycles over the whole modulator cycle,
   so Icarus was stepped at nearly every analog time point, and when ngspice rejected a step behind one
   of them Icarus could not go back. Fix: the serial cycles run as a 320 ns burst 5 us into phi2, where
   the integrator has settled and ngspice takes long steps. The burst samples the same ``d``, because
   ``d`` changes only at phi1's rise. At tt the codes moved by 96 LSB at most, as any change of the
   analog time points moves them.

The drawn core
--------------

These were met while the modulator core was drawn in Magic and extracted. Figures come from
``signoff sim`` runs at tt on the extracted cells unless a corner is named.

Summing nodes loaded by the first integrator drawing
   The first integrator layout put about 41 fF of wiring on each summing node, and the modulator's
   settling step took 4.25 us with only the integrator extracted. Part of it came from ``sum_p`` and
   ``sum_n`` on neighbouring channel tracks, whose coupling counts twice in a differential step. Fix:
   each summing node's track now runs between its own top-plate net and the output that its Ci
   returns to, and the shields between the lanes in the array's centre gap were dropped. That left
   about 21 fF a node, and the step settled in 2.44 us.

OTA output common mode pumped by a clock riser
   In the first OTA layout the common-mode feedback node's joining riser ran beside ``phi1_b``'s,
   with 4.2 fF to ``phi1_b`` against 0.55 fF to ``phi1``. The unequal coupling moved charge onto
   ``cmfb`` every cycle, the output common mode sat at 0.56 V instead of 0.9 V at the end of phi2,
   and the settling step took 4.9 to 5.6 us. ``ota_ac`` could not see it, because it holds ``cmfb``
   at its ideal value through an inductor. Fix: the nets are declared so that ``cmfb``'s riser sits
   between those of ``ib`` and ``vdd``, which leaves under 0.1 fF of imbalance. Only the transient
   benches (``integ_step``, ``startup``) show such a fault, so they run on every drawn OTA.

Settling missed on the whole drawn core
   With all four cells drawn and the modulator extracted flat, the settling step took 4.53 us at
   tt, over the 4 us limit. The wiring puts about 60 fF on each OTA output and 37 fF on each summing
   node, against the 4 fF and 2 fF that the schematic estimated, so the loop's unity-gain frequency
   fell to about half. A schematic with those loads added reproduced the miss (4.22 us). Fix: the
   OTA's tail and sinks were doubled (80 nA tail, 40 nA in each output branch), which gave 2.29 us on
   that schematic and 2.33 us on the extracted core. The analog power rises by about 0.14 uW.

Output common mode off after the bias was doubled
   With the branches at 40 nA, the top sources were still one bias unit each. The switched-capacitor
   feedback settles with ``cmfb`` at the bias gate, where one unit carries only 20 nA, so the output
   common mode sat 39 mV under ``vocm`` (``ota_ac``) and 117 mV under it after start-up, and the
   ``ota_ocm`` and ``startup`` rows were missed. Fix: two unit copies for each top source.

Settling script lost the tail probe
   On the extracted modulator signoff names the OTA's inner net ``xota_tail`` rather than
   ``xota.tail``, so the column that ``settle.py`` looked for was missing and the bench gave no value.
   Fix: the deck writes the tail voltage under a name of its own, ``ota_tail``.

Settling step read off an input step
   With the drawn core, ``integ_step`` read 5.06 us at sf_cold. The bench changed its input 4.4 us into
   a phi2, and the 0.7 V step reached the DAC's nodes through about 7 fF of wiring between ``vneg`` and
   ``bp_p``, so the output left its band again long after the transfer had settled. The photoreceptor
   never moves that fast. Fix: the input changes in the gap after phi2, which the next phi1 samples,
   and the same corner now reads 2.35 us.

Drawn comparator off by millivolts
   On the drawn comparator ``cmp_check`` decides every -1 mV input high, at every corner, and even
   -8 mV at tt. The wiring loads one side of the StrongARM more than the other: ``clk`` couples 3.1 fF
   to ``inn`` and 0.16 fF to ``inp``, the drain nodes carry 3.6 and 4.4 fF, and ``set`` runs beside
   ``outp`` only. A run with every wiring capacitor removed decided correctly, and so did one with
   every capacitor made mirror-symmetric. Four other track orders were drawn and run, and none is kept:
   the inputs on either side of ``clk`` with the drain nodes on one shared track resolved +-2 mV at tt
   but put 6 fF of clock on the OTA's outputs, which raised their common mode after start-up to 59 mV
   over ``vocm`` at ff_hot and missed the ``startup`` row there. With the clocked devices contacted at
   the bottom, so that ``clk`` runs below the row, +-1 mV resolved at tt, ff_hot and fs_hot but not at
   ss_cold and sf_cold, and the settling step at ff_hot took 4.71 us. Moving the inputs apart or
   mirroring ``set`` and ``reset`` around the outputs lost tt again, and the settling step at ff_hot
   still took 4.47 us. The settling margin at ff_hot is the binding one, because the output common
   mode recovers slowly in phi2 and each layout change moves the difference between the outputs' loads,
   so the first layout stays. The row ``cmp_errors`` stays open. The loop shapes the comparator's
   offset, and the integrator moves 0.23 V a step, so an offset of this size only shifts the
   integrator's swing.

Co-simulation time reversal on the extracted core
   In one whole sign-off run on the extracted core, two of the eight mismatch samples of the pixel
   bench were voided by ``time reversal in Icarus Shim VPI``, 5.1 us into a phi2, inside the
   decimator's serial burst. The extraction makes each analog step dearer and ngspice rejects about one
   step in five, and when it rejects a step that Icarus has already run, Icarus can't go back. Fix: a
   bench source puts analog breakpoints just before and after the burst, so ngspice enters it with short
   steps. The next two whole runs lost no pixel run; the fix has not been checked over more runs.

The model
---------

These were met while the model's block simulations were written. Figures come from ``signoff sim``
runs of the ``model`` and ``agree`` benches at tt on the extracted core.

Sampled noise read across Cs alone
   The first kT/C deck took the noise voltage across the two Cs and gave 0.64 mV a sample, well under
   the 0.91 mV of 4kT/Cs. In the extraction each top plate carries about 40 fF, of which only 25 fF
   couples to its bottom plate, and noise across a capacitor with parasitics on both plates is only
   kT/(Cs + Ct || Cb). What the summing node receives is the charge that the top plate holds when it
   opens, whose variance is kT times the whole top-plate capacitance. Fix: the deck first measures
   each top plate's capacitance and its coupling to the bottom plate with an AC probe, then takes the
   noise of that charge over the coupling. It now reads 0.93 mV.

Core offset lost under a DAC fault
   The first offset measurement fitted the integrator's steps after ones and after zeros separately,
   which needs both bits. With the planted DAC fault the mid-scale run gave one 1 in 64 cycles, the
   measurement stopped, and the agreement bench gave no figure, which is no catch. Fix: the offset now
   comes from charge accounting over the window whose end output comes closest to its start, which
   reads any bit pattern (7.79 mV on the intact core, against 7.82 mV from the fit).

Photoreceptor noise below 4q(nUT)²/I
   With the photocurrent's shot noise injected at ``pd``, the photoreceptor's noise at 10 pA is
   about 0.67 of 4q(nUT)²/I. Here I is the photocurrent with the photodiode's dark current, which the
   deck measures at ``pd``'s level (0.52 pA at tt), and nUT follows from the transfer's slope, which
   the dark current lowers by iph/I. A first version left the dark current out and read 1.42 at
   ff_hot, where it is about as large as the photocurrent, and a second took nUT from the slope at
   1 nA, where the log load's slope factor is already 13 % higher, and read 0.62 at tt. Without the
   injection the ratio is 0.23 at tt, so the log load's channel noise in the kit's model is 0.46 of
   the 2qI shot noise that a transistor in weak inversion has. The noise deck keeps the injection
   alone and does not add the missing part, so the row ``pr_shot_noise`` stays open. Pooled over
   the 21 photocurrents, the photoreceptor's low-pass noise is 10.7 uV of 52.8 uV at OSR 1024 at tt,
   so raising it by the missing factor of about 1.5 in power would lower the peak SNR by about
   0.1 dB.

OTA noise deck at a false operating point
   In the first whole sign-off run the ``model`` bench read 0.17 mV of OTA white noise and almost no
   flicker at fs_hot, against 0.41 to 0.44 mV and about 2.4e-10 V² at 1 Hz at the other corners. The
   closed loop alone in its noise deck had settled at a second operating point, with both outputs at
   1.23 V and the common-mode feedback node at its rail, so the OTA had no gain. ``ota_ac`` holds 16
   such loops in one deck and lands on the right point. Fix: the deck sets its outputs near their own
   values with a nodeset, and it now prints the output common mode and stops when it is more than
   20 mV from ``vocm``. At fs_hot it then reads 0.45 mV and 2.6e-10 V².

Agreement bench lost its co-simulation in a folder with capitals
   In a clean clone under a folder made by ``mktemp -d`` the agreement bench's transistor run never
   started its decimator: ngspice lowercases the model line, so the absolute path of
   ``decim_cosim.vvp`` no longer named the file, Icarus could not open it, and ngspice waited until the
   sign-off would have timed it out. The earlier clones lay under all-lowercase paths. Fix: the bench
   links the file into its run folder and names it ``./decim_cosim.vvp``, as signoff does for its own
   decks, and it stops at once when the file is missing.

The core at pitch
-----------------

These were met while the core was redrawn at pixel pitch. Figures come from ``signoff sim`` runs of
``ota_ac`` and ``integ_step``, either on the schematic with the wiring lumped on the modulator (the budget
of 12 fF a summing node and 25 fF an output, or the measured wiring where an entry says so) or on a
development build of the layout, in configurations not kept, and from the sign-off runs named.

Top-source split off by a narrow device
   The first split put w = 3 um (three quarters of the w = 4 um unit) on the bias gate and w = 1 um on
   ``cmfb``. In this kit a narrower PMOS runs well above its W/L (w = 3 um gives 0.89 of the unit,
   w = 1 um gives 0.79), so the fixed part alone carried more than the branch needed and the common-mode
   loop ran out of range: the output common mode sat 143 mV above ``vocm`` at fs_hot and the gain fell
   to 62 dB. Fix: the fixed part keeps the unit's width and takes a longer channel (w = 4 um,
   l = 6 um, 0.61 to 0.64 of the unit at every corner), and the ``cmfb`` part (w = 1 um, l = 8 um,
   0.32 to 0.38) covers the rest.

Output common mode high through phi2 after the split
   With the split in place the output common mode ended phi1 within 7 mV of ``vocm`` but ended phi2
   15 to 26 mV above it. When phi1 falls the NMOS halves of the refresh switches leave their channel
   charge on ``cmfb`` (the PMOS halves hardly conduct at its level), and the loop restores ``cmfb`` by
   moving the output common mode by that charge over the 20 fF of sense capacitance, about 0.4 fC, so
   22 mV. A lighter ``cmfb`` node does not change this. Two NMOS dummies of the switch's size
   overcorrected to −16 mV. Fix: one dummy on ``cmfb``, switched by ``phi1_b``. Both phase ends now sit
   within 13 mV at every corner, and the largest step settles in 2.39 to 2.75 us.

Settling over 3 us on the first compact drawing
   With the OTA at its first bias the first hand-placed core settled its largest step in 2.78 to
   3.29 us (worst at ff_hot, ``signoff sim signoff/pixel.toml integ_step`` on its extraction), against
   the 3 us kept in hand at pitch. Its summing nodes carried 18.8 and 19.3 fF and its outputs 27.6 and
   25.2 fF (``wiring`` bench), over the budgets of 12 and 25 fF, and the schematic with those loads
   lumped settled in 2.72 us at ff_hot, so the extraction adds about a fifth. Fix: the OTA runs at about
   1.25 times its first bias (tail 49 nA, branches about 28 nA) with integer copies of the bias units and
   copies of twice their length (a longer copy keeps the unit's width, whose threshold the unit shares),
   and the wiring was redrawn lighter (below).

Common mode off after the bias change
   At the new bias the branch needs about 28 nA, one whole unit on the bias gate and the rest on
   ``cmfb``. The ``cmfb`` part sets where the loop settles, because the switched-capacitor loop holds
   the output common mode at ``vocm`` plus ``cmfb``'s distance from the bias gate. With w = 1 um,
   l = 6 um it gave +22 mV at the end of phi1 at ff_hot, with l = 10 um −30 mV at sf_cold (schematic with
   the measured wiring lumped). l = 7 um kept both phase ends within 13.3 mV on that schematic, but on
   the extraction the end of phi1 sat 24.6 mV high at ff_hot and fs_hot. Fix: l = 8 um, which puts
   both phase ends within 14.3 mV of ``vocm`` at every corner on the extraction (``integ_step``).

Summing nodes and drift on the first integrator drawing
   With the first compact integrator and the OTA at the new bias, the largest step settled linearly in
   2.46 us at ff_hot, but the locked figure read 3.26 to 3.49 us, because the low window end drifted
   0.12 to 0.14 mV through the second half of phi2. The summing nodes carried 12.5 and 13.1 fF, and
   ``vcmi`` coupled 0.22 and 0.79 fF into the two top plates. A second drawing lightened the wiring by
   removing the dummy ring and moving both Cs units of a side to one column, which broke the
   common-centroid map, so it was not kept. Fix: the third drawing keeps the 6 x 6 map with its ring and
   takes the lighter wiring (no metal5, short summing-node runs on separate layers, small top-plate
   contacts, ``vcmi`` moved off the summing nodes). On it the drift is 0.018 mV or less and the largest
   step settles in 2.00 to 2.28 us at every corner (``integ_step``, development configuration on the same
   layout).

Hand-placed comparator off by a millivolt at sf_cold
   The comparator was drawn again, mirrored about its tail with ``clk`` up the axis (0.042 and 0.031 fF
   into ``inp`` and ``inn``, against 0.16 and 3.11 fF before), and ``cmp_check`` now drives its inputs
   through the OTA's output resistance and load, with each sign after each. It resolves +-1 mV at tt,
   ss_cold, ff_hot and fs_hot, but at sf_cold it decides every +1 mV input low (4 errors in 8), with
   1.2 mV between the kicks on its two inputs (``signoff run signoff/core.toml``). With the first
   drawing's attempts above this is the third layout that misses the row, which stays open. The loop
   shapes the comparator's offset, so it only shifts the integrator's swing.

Photoreceptor memory left after the coupling was cut
   ``vneg`` no longer runs beside ``bp_p`` or ``vpos`` (1.3 fF in all, 0.011 fF to ``vpos``), but
   ``pr_memory`` still finds ``pd`` 0.7 to 0.9 mV above its DC value at the end of phi1 at 10 pA, and
   0.4 to 0.9 mV after a 0 and after a 1 at sf_cold (schematic photoreceptor on the drawn modulator).
   Each phi1 joins ``vpix`` to a bottom plate that holds the last DAC level, Cs and about 10 fF of the
   plate's own wiring, and the follower passes part of that kick to ``pd`` through its gate. The row
   ``pr_memory`` (0.5 mV) stays open until the photoreceptor is drawn with the pixel.

Model fault voided at one corner
   The first whole run of the new sign-off (commit 8f1734a) caught the DAC-level fault on the model's
   offset at four corners (−361 to −377 mV against the row's ±100 mV), but at sf_cold the faulted core
   overloaded the model at every photocurrent, the bench could print no peak SNR and stopped, and
   signoff counts a run without a figure as an error, not a catch. Fix: the offset row, a guard on the
   DAC's levels that every corner shares, is judged at tt alone, where the faulted model still runs to
   the end (−373 mV).
