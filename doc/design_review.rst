Design review of the plan
=========================

The plan (the architecture and the specification) was reviewed before design work, by
concrete cases worked by hand and by small loop emulations, without a circuit simulator;
a second review of the plan added case R2.1, and a review of the landed modulator, by a
read of its netlists and reruns of its conversion bench, added R3.1 to R3.5. A review of
the second-release additions added DR10 to DR14; DR14 (run time) is in the table, and the
others join it with the parts they concern (the decimator and the chopped front end). A
review of the first release (every netlist and both layout scripts read, the benches of
the binding rows read, the model, logic and flow read and rerun) added R4.1 to R4.11. Each finding
below was fixed in the plan or in the design, or is listed as open. The last column says
which test or run covers it and whether it exists in this repository yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run (exists?)
   * - DR1
     - A plain 4096-output mean errs by up to 0.39 mV and a sign-only search leaves up
       to a step: at tt, step 0.22 mV, offset -3.60 mV ends at -0.41 mV.
     - blocker
     - Each search step weights its outputs with a triangle (sinc2) and decides against
       half a nominal step; rounds to nearest (since R4.5: decides against zero and ends
       on the nearer of the two codes about zero).
     - The cal_logic bench (``tests/cases/cal_cases.txt``: the two failing cases, residuals
       of +-0.05 and +-0.20 mV, a weighted sum of exactly 0, both ends of the reach, and
       sweeps over +-10 mV at 0.20, 0.24 and 0.29 mV a step; row cal_bench_failures) and
       the calibration bench, 20 seeds at every corner (row offset_cal). The review's
       figures for the two failing cases fit offsets counted from code 63.5 (-3.49 and
       +2.49 mV at code 64); the case file holds them both ways.
   * - DR2
     - With the DAC's top plates on OTA1's summing node the trim's gain to the input is
       1, not 2: the step at -20 C is 0.09 mV and the reach 5.7 mV.
     - major
     - The DAC's top plates hang on int1's top-plate nodes (tpp, tpn) and switch with Cs.
     - ``spice/fanrise.spice`` wires it; the trim bench measures at the modulator input
       (trim_span, trim_step rows).
   * - DR3
     - A binary trim's 63-to-64 carry has sigma 0.35 LSB: 16 % of parts break 0.35 mV.
     - major
     - 3 unary MSBs (7 x 16 Iu), 4 binary LSBs, doubled unit area.
     - ``fr_trim`` and its unit bench over 20 seeds at ss_hot (``benches/trim_dc.sp``).
   * - DR4
     - The input pair starts cut off and EN low has no operating point: ngspice falls
       back to a transient one.
     - major
     - EN low is a reset with the bias on, every node with a DC path; pfet_01v8_lvt
       input pair at VCMI.
     - The conversion bench prints op_direct (1 when Newton finds the EN-low operating
       point without gmin or source stepping; a transient fallback fails the bench), held
       by the project's row op_direct at every corner: unmet at ff_cold, listed; it prints
       OTA1's tail Vsd in the first p2; cm1_settle, cm2_settle (exist).
   * - DR5
     - T-gates of nfet_01v8_lvt and pfet_01v8 barely conduct near mid-rail at ss_cold,
       1.62 V: 125 to 330 kohm for a 1 um switch.
     - major
     - lvt NMOS at L = 0.5 (lower threshold), widths sized at ss_cold so that
       Ron C <= phase/15 over 0.55 to 1.05 V; pc at least 100 ns after p2.
     - ``benches/switch_ron.sp`` (``make switch-ron``) at ss_cold and at a crossing;
       the conversion bench at ss_cold (exist).
   * - DR6
     - Two 300-cycle runs differ by up to 0.67 % of span; each start-up cycle that the
       transistors misconvert costs 0.08 to 0.42 %.
     - major
     - The reset of DR4; the model starts from the same state with parameters from
       block simulations.
     - The conversion bench prints y, v1 and v2 of the first 10 cycles beside
       cm1_settle and cm2_settle, then runs the model on the same cycles from the same
       reset and prints model_agree_pct (row model_agree).
   * - DR7
     - 300 cycles of the whole modulator take 7 to 25 minutes; CI would need 180 to
       240 CPU-minutes.
     - major
     - Explicit .tran step and maximum step, only the needed nodes saved, long
       transients first.
     - ``make speed`` (20 cycles at tt) and every conversion run print sec_per_cycle
       (exists); the 15-minute target is missed (40 minutes and more with five runs side
       by side): listed as dr7_run_time in signoff/pending.
   * - DR8
     - Swing bounds assumed abs(e) <= 1/2; at -1 dBFS v2 reaches 1.9 times that bound.
     - minor
     - a2 = 0.5 (C2s = 0.2 pF, Cint2 = 0.4 pF), c2 = 4; both OTAs for +-0.25 V a side.
     - The sndr bench prints the model's peaks of v1 and v2 at -1 and +1 dBFS against
       each OTA's range, max abs(u) and the count of overloads.
   * - DR9
     - OTA1 sees a1 x alone for up to 1 us each cycle before the DAC acts.
     - minor
     - Cs's bottom-plate short closes at pdac2, the same edge as the DAC references.
     - The conversion bench prints OTA1's largest output excursion in p2 (exists).
   * - R2.1
     - (Second review, case 1.) T-gates near full scale at ss_cold: an input reaches
       0.98 to 1.05 V a side, where the lvt NMOS fades and the PMOS has barely started;
       no row drives the switches there.
     - major
     - Signal switches sized for Ron C <= phase/15 over 0.55 to 1.05 V at ss_cold
       (``fr_int1``: worst 31 kohm with W = 4, tau 95 ns in a 3.9 us phase).
     - ``benches/switch_ron.sp`` over 0 to VDD (exists); ``benches/int1_sampling.sp``
       through the drawn fr_int1 and fr_ota1, rows int1_fs_odd and int1_fs_even in
       ``signoff/core.toml`` since R4.1 (exist); the sampling error as a term of the SNDR
       model (exists, even-order only).
   * - R3.1
     - The comparators decided wrongly in the conversion bench: +20.7 mV latched 0,
       -145 mV latched 1, and held decisions left QH and QL at mid-level without a strobe.
       The simulator stepped over the 0.3 ns strobe and, with a step far longer than the
       latches' regeneration time, Gear holds a latch at its balance point.
     - blocker
     - The conversion bench adds breakpoints every 3 ns from 110 to 260 ns after each CLK
       fall, over the slow pc ramp's crossing and the strobe at every corner, so no long
       step is taken there; it checks every decision against the comparator's input.
     - The conversion bench prints decision_errors (wrong beyond 2 mV, or unresolved 20 ns
       after the strobe) and latch_mid_ns; the project's row decision_errors <= 0 at
       every corner and at -0.3 V (exists; the measurement has unit tests).
   * - R3.2
     - OTA1's p2 excursion reached 0.49 to 0.66 V a side and v2 1.43 V differential near
       full scale at ff_cold, far beyond the loop's own swings.
     - major
     - Follows from R3.1 (lost decisions); the swings are held to each OTA's linear range,
       measured by ``benches/ota_swing.sp`` (gain within 6 dB of its value at balance).
     - The conversion bench prints each integrator's differential peak, side extremes and
       CM deviation; ``make excursions`` runs it near both full-scale ends at every corner
       (exists; results in ``doc/corners.md``).
   * - R3.3
     - The EN-low operating point needed gmin stepping at ss_cold and ff_cold, and
       converged directly at some inputs and not at others.
     - major
     - fr_clkgen's phase loop, forced by EN at two gates only, defeated Newton; every
       node of the loop now has an EN-low hold (``doc/failures.md``, fr_clkgen 6). The
       block converges directly everywhere; the whole modulator still steps gmin at
       ff_cold (open, listed).
     - op_direct, now from its own operating-point run with the default solver, at every
       corner (exists; unmet at ff_cold, pending).
   * - R3.4
     - A 300-cycle run took 40 to 50 minutes beside the others, and the tolerances that
       decide right cost up to 2.2 times that.
     - blocker
     - Breakpoints only around the strobe in place of global tolerances, and KLU; device
       bypass was tried and taken out again, as it corrupted the loop's charge (whole
       modulator 10); three attempts are recorded in ``doc/failures.md``.
     - sec_per_cycle of every conversion run; the 15-minute target stays unmet and listed
       as dr7_run_time in signoff/pending with its best figure.
   * - R3.5
     - No bench showed the phase margin of the OTAs' continuous-time common-mode loops
       through Cc and cmfb.
     - major
     - Copies 3 and 4 of each AC bench break the loop at cmfb and measure it by double
       injection with int1's or int2's real loads; ``benches/ota2_ac.sp`` now carries
       fr_int2's actual CMFB capacitors (4 and 2 units, not 2 and 1).
     - Rows ota1_cm_pm and ota2_cm_pm (>= 60 deg) at every corner (exist; the loop-gain
       measurement has unit tests).
   * - DR14
     - (Review of the second-release additions.) The run-time budget counted points, not
       iterations: 3,311 iterations a cycle at 4.6 ms give 52 to 58 minutes a 300-cycle
       run, and the CI's CPU time about 343 minutes, past 120 minutes on two cores.
     - major
     - Breakpoints only in windows about the strobe and DAC edges, found by a short run
       at the run's own corner (the run fails on an edge outside its window), and fewer
       MOSFETs: fr_trim of 138 and fr_clkgen of 142 (658 in the run), kept once the
       comparators precharge before the CLK edges (pc falls as pdac1 rises), since a
       regenerated latch held across a CLK edge was flipped by the simulator's step
       there; targets 1,500 iterations a cycle and 650 MOSFETs.
     - ``make speed`` and every conversion run print iterations_per_cycle,
       ms_per_iteration and mosfets; ``.ci/run`` prints its CPU time; the attempts are in
       ``doc/failures.md`` (run time). Unmet targets stay in dr7_run_time in
       signoff/pending with their best figures.
   * - R4.1
     - The row int1_fs_asym could not fail: it read an even-order term that is zero by
       symmetry, and Cs started charged to the input, so the input T-gates never carried
       a step (4.7 ppm with the four T-gates about 100 times weaker, W 0.42, L 20).
     - major
     - ``benches/int1_sampling.sp`` takes +-0.04 V and +-0.4 V on one fr_int1 with fr_ota1,
       fr_bias and fr_trim at mid-code, each sample stepped from the opposite level, and
       reads the odd-order gain difference; the even-order term only over mismatch
       samples. Limits +-150 ppm from the SNDR: HD3 near d/4, -88 dBc at 150 ppm.
     - Rows int1_fs_odd (four corners) and int1_fs_even (10 mismatch samples at tt) in
       ``signoff/core.toml`` (exist); the weakened-switch scratch run reads -45,330 ppm
       against -6.5 ppm drawn (``doc/failures.md``, Benches 7).
   * - R4.2
     - OTA1's margin missed its worst configuration: from p2's start to pdac2 the bottom
       plates of Cs (and of Cdac from pdac1 when y is not 0) float, the feedback factor
       is 0.93 to 0.96 with p2's light load: 60.2 deg at ff_cold.
     - major
     - The floating-plate configuration (p2float) is a copy of ``benches/ota1_ac.sp`` and of
       ``benches/ota1_alone.sp``; both figures take the worst configuration. One 250 fF
       MIM unit from each output to VSS in fr_ota1, drawn.
     - Rows ota1_pm and ota1_alone_pm (exist): 65.2 and 65.0 deg worst (ff_cold,
       p2float), 66.4 deg or more at the crossings.
   * - R4.3
     - The wiring between the drawn cells (s1p/s1n, cmfb1, vbcm1, the fold nodes) was
       neither drawn nor estimated.
     - major
     - Estimates from an abutting placement of fr_ota1 under fr_int1 and fr_trim under
       fr_ota1 (metal4, about 0.1 fF/um), beside each capacitor in the top netlist; the
       AC benches carry the same loads.
     - ota1_ac and ota1_alone, and every bench of the whole modulator (exist).
   * - R4.4
     - The trim step was judged at nominal only; the offset bench's 20 seeds reached
       0.318 mV at ss_hot against the 0.35 mV limit.
     - moderate
     - fr_trim's reference diode widened from w 12.3 to 13.2: Iu 6.5 % lower, the
       sampled largest step 0.300 mV at ss_hot, the span 13.97 mV or more at every corner.
     - Row offset_step (offset bench, 20 seeds, tt and ss_hot, at most 0.35 mV) beside
       trim_step and trim_span (exist).
   * - R4.5
     - The calibration decided against a fixed half step, so at steps above 0.24 mV it
       kept a code up to 0.23 mV from zero where the nearest code was one step away.
     - moderate
     - fr_cal decides each bit against zero and ends on the nearer of the last kept and
       the last dropped trial, both already measured: still 7 x 4160 cycles.
     - cal_logic with sweeps at 0.307 and 0.35 mV, the review's cases and rounding cases
       in ``tests/cases/cal_cases.txt``, two listed misses at the top of the reach
       (exist).
   * - R4.6
     - The benches standing in for the trim split its current 64/63, a built-in 0.06 mV
       offset.
     - minor
     - Equal currents (0.381 uA a side) in ota1_ac, ota1_alone, ota_swing and noise;
       fr_trim at mid-code itself in int1_sampling and in the model's sampling deck.
     - vos_mv of ota1_ac (about 1e-8 mV), noise unchanged at 17.84 uV tt (exist).
   * - R4.7
     - fr_ota1's PMOS cascodes and top sources were written with their drains inside,
       where the layout puts them on the outer strips.
     - minor
     - ad/as and pd/ps swapped as drawn.
     - LVS and extraction of the drawn core (exist).
   * - R4.8
     - OTA1's sink array had no dummy rows and 8 foldn against 6 foldp units in its edge
       rows; fr_int1's CrP and CrN sat in two rows, not in common centroid.
     - minor
     - Dummy rows above and below the sink array, edge rows of 4 + 3 and 3 + 4 units
       (foldp and foldn centroids 0.86 um apart in y: 7 units a row cannot share one);
       each Cr as two half units stacked P N N P over two rows.
     - DRC and LVS of the drawn core, the planted via fault (exist).
   * - R4.9
     - The trim's direction was checked in one place only: trim_span and trim_step take
       absolute values.
     - minor
     - The offset and trim benches print a signed trim sense (offset at code 127 less
       code 0).
     - Rows trim_sense and offset_sense (above 0), the planted fault
       trim_steer_swap_sense, unit tests (exist).
   * - R4.10
     - The model's overload recovery disagreed with the transistors: it clipped at the
       OTAs' linear ranges, not at their saturated outputs.
     - moderate
     - The model saturates each output at its OTA's saturated level (ota_swing's sweep to
       +-2.4 V) and keeps the charge that the transistors hold past it; an overload bench
       steps the input to three times full scale and back on transistors and model.
     - ``make overload`` (outside CI): recovery cycles of both side by side, recorded in
       the datasheet (exists).
   * - R4.11
     - Both comparators' thresholds seemed to move together under mismatch (+0.39 and
       -0.40 units in sample 1, +-0.55 in sample 2).
     - minor
     - Traced over 12 seeds: each summation's own threshold sits at 0.4987 to 0.5012
       units; the rest is each comparator's own offset, independent between the two
       (sigma 4.2 mV in circuit; ``doc/failures.md``, model 3). No circuit change.
     - The sndr bench prints each threshold's two parts (sum_*_th_sum, cmp_*_vos_mv;
       unit tests of the split) (exists).
