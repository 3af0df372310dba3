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
