# Design failures

Each failure met on the way: what failed, its cause, its fix. Newest blocks last.

## fr_ota1, fr_ota2, fr_bias

1. OTA1's output CM sat 38 mV off. Cause: nfet_01v8 current per finger depends on nf
   (0.29 uA at nf = 1, 0.275 at nf = 2, 0.33 at nf = 14 at the same Vgs), so ratios built
   from mixed nf were about 35 % off. Fix: matched devices are repeated identical units.
2. "could not find a valid modelname" at L = 36 um. Cause: the kit's MOS bins end at
   L = 20 um. Fix: long bias diodes are stacks of devices.
3. Fatal "Pclm < 0" at ss. Cause: nfet_01v8 W = 0.42, L = 20 fails the kit's parameter
   check. Fix: W = 0.5.
4. Negative-Eta0 warnings at ss. Cause: the nfet_01v8 L = 1 bin. Fix: cascodes at L = 1.2
   and 1.5.
5. OTA1 flicker 6.1 uVrms in band against a 6 uVrms budget. Cause: the NMOS folding sinks
   dominate; their current noise goes as I/L^2. Fix: sink L from 8 to 16 um: 3.9 uVrms.
6. OTA1 p1 phase margin 64 deg at ff_cold. Cause: the long sinks' drain capacitance, about
   300 fF at the fold node, steep as Vds nears Vdsat. Fix: the fold node raised by about
   35 mV and 1 uA moved from the tail to the cascodes: 72.3 deg.
7. OTA2's CM error sigma 6.7 mV under mismatch. Cause: small sink and replica units.
   Fix: four times the area (sigma 2.1 mV); a stacked vbpc keeps the top sources 0.1 V
   into saturation.
8. Narrow lvt PMOS mirrors (W <= 4) gave Vdsat near 0.26 V and gm ro near 10. Fix: W = 10
   units.
9. A 0 ohm resistor becomes 1e-12 ohm in ngspice and gave wrong currents in a loop-gain
   trial; the first noise sweep ended short of 1 GHz and failed the script's coverage
   check. Fix: no 0 ohm elements; the sweep runs to 2 GHz.
10. OTA1's phase margin missed its worst configuration: 60.2 deg at ff_cold (unity gain
    15.5 MHz) and 64.2 at tt, against 68.9 for the worse of p1 and p2; 59.9 deg on the
    drawn OTA's own bench at ff_cold. Cause: from p2's
    start to pdac2 the bottom plates of Cs float, and those of Cdac from pdac1 to pdac2
    when y is not 0; the feedback factor is then 0.93 to 0.96 with only the CMFB
    capacitors on the outputs, and the AC bench covered p1 and p2 with the plates on AC
    ground alone. Fix: the AC bench and the drawn OTA's own bench carry that configuration
    (p2float: the plates on 60 fF for Cs and 95 fF for Cdac, a floor under the drawn
    fr_int1's 78 fF to VSS), and the phase-margin figure is the worst of all; one 250 fF
    MIM unit from each output to VSS in fr_ota1 brings the unity gain to 12.5 MHz and the
    margin to 65.2 deg at ff_cold, 66.4 or more at the crossings, 65.0 on the drawn OTA's
    own bench (`signoff sim crossings/crossings.toml ota1_ac --corner C` and `signoff sim
    signoff/core.toml ota1_alone --corner C`, fr_ota1 extracted).
11. The AC benches stood in for the trim with a 64/63 split (0.384 and 0.378 uA), an
    offset of 0.06 mV that fr_trim at code 64 does not have. Fix: 0.381 uA a side; the
    printed offset is now under 1e-7 mV.
12. The PMOS cascodes and top sources (nf = 2) were written with their drains inside,
    while the layout puts them on the two outer strips (the extraction reads 6.96 um2 of
    drain on xp). Fix: ad and as, pd and ps swapped to match the layout.
13. The nets between fr_int1 and fr_ota1 (s1p, s1n, cmfb1, vbcm1) and the fold nodes'
    route to fr_trim carried no wire load. Fix: estimates from an abutting placement
    (fr_ota1 under fr_int1, routes on metal4 at about 0.1 fF/um): 7 and 3 fF on the
    summing nodes, 15 fF on cmfb1, 10 fF on vbcm1, 2 fF on each fold node; the AC benches
    carry the same, and fr_trim's own 5 fF.
14. OTA1's sink array had no dummy rows, and its two edge rows held 8 foldn units against
    6 foldp: the lower rows were the upper ones turned by 180 degrees, which keeps one
    centroid but copies each row's 4 + 3 split. Fix: a dummy row (all terminals on VSS)
    below and above the array, and edge rows of 4 foldp + 3 foldn and 3 + 4, as the
    middle rows; seven units a row allow no map with balanced rows and one centroid, so
    foldp and foldn now lie 0.86 um apart in y (the same x), and each side's vbcm and
    cmfb halves 0.86 um either side of it (up to 1.3 um before); the centroids computed
    from the script's map; LVS and DRC clean (`signoff run signoff/core.toml --only lvs`
    and `--only drc`).

## fr_sum

1. In the first whole-modulator run the comparators' input CM sat at 1.0 V instead of
   0.8 V. Cause: in p2 each pair of bottom plates shorted P to N left the whole
   summation floating (about 20 fF to ground a side), and the short's unbalanced T-gate
   (lvt NMOS L = 0.5 against pfet L = 0.15) injected enough charge to lift it by 0.2 V.
   Fix: in p2 every bottom plate goes to vcm through an lvt NMOS alone (P and N still
   meet, through vcm); the top-plate reset is an lvt NMOS alone.

## fr_trim

1. "could not find a valid modelname" for the unit at L = 40 um. Cause: pfet_01v8_lvt bins
   end at L = 20 um. Fix: L = 20 units.
2. The ladder was not exact in BSIM4: one unit plus the R-2R ladder carried 2.2 % less than
   two series units, +0.33 LSB at every MSB carry. (R from two parallel units: 2.7 %.)
   Fix: eight identical full-ladder segments; MSB carries -0.004 to -0.018 LSB.
3. The trim's transient check rang: fold-source currents alternated by +-5 nA a step
   (trapezoidal ringing). Fix: gear integration in that check.
4. An R-2R ladder with R as one nf = 2 device (w = 5.2, two fingers of the unit) and 2R
   as one unit was not a ladder: in the kit's models the nf = 2 device carried +54 % to
   -4 % of two parallel units over vsg 0.4 to 0.9 V (every corner), one finger of
   w = 5.2 -15 % to -3 %, and w = 1.3 0.58 to 0.50 of a unit. Cause: the models move
   with the drawn width and finger count like a threshold shift, so the error depends on
   the bias of each ladder node. Fix: the unit's width everywhere; R is the same device
   at half the length (l = 10 against two units in parallel: -0.6 to +0.9 %), l = 9.6
   after the ladder's splits were evened in simulation.
5. Segments of 9 devices (one top unit, then the l = 9.6 ladder) gave a carry DNL sigma
   of 0.11 to 0.17 LSB (20 seeds, ss_hot) against 0.15. Cause: the segment current's
   sigma falls with the length of its stack, about 1/L, and one top unit plus the
   half-length ladder input makes 30 um of length against 40 before. Fix: two top units
   in series (10 devices a segment): 0.069 to 0.101 LSB, and 0.093 to 0.128 LSB in the
   block as kept (item 6; the same segments, another draw of 20 seeds). The decoder went
   instead: each output's steering is a network of switches on the pins themselves.
6. With the steering networks' foldp side in nfet_01v8 (gates on the pins, no
   complements, 124 devices) every trim figure held, but the whole modulator's EN-low
   operating point needed gmin stepping at tt (op_direct 0 in a 20-cycle conversion run;
   the same operating-point deck with the older fr_trim, or with the new segments and the
   older steering, converged directly). Pairs of nfet and pfet alone, without the series
   networks, also needed it, and so did nfet switches on the binary legs alone. The fold
   voltage sensitivity also rose sixfold (fold_sens_pct -0.06 %). Cause not traced
   further. Fix: pfet_01v8_lvt on both sides, the foldp side on the pins' complements
   (seven inverters, 138 devices): direct at tt, fold_sens_pct back to -0.005 to -0.010 %.

7. The 138-device fr_trim of items 4 to 6 (run time 5) kept its own figures, but the whole
   modulator with it lost a decision at ff_cold in the CI run of 0b81eae, and it went
   back to the 209-device block for a while. The lost decision was a comparator's latch
   flipped across a CLK edge, whatever the blocks around it (fr_clkgen 11); with that
   hold gone the block came back and held every conversion row over 300 cycles at five
   points (run time 7).
8. The trim step was held to 0.35 mV on the nominal models alone (0.293 mV at ss_hot on
   the trim bench), while the offset bench's 20 seeds at ss_hot reached 0.318 mV (0.343 mV
   with the older block): a carry sigma of about 0.12 LSB leaves little of the limit to a
   larger draw. Cause: the reference diode was sized for the nominal step. Fix: the
   project's row offset_step on the sampled largest step (offset bench, 20 seeds, tt and
   ss_hot, at most 0.35 mV) and the diode XR widened from w = 12.3 to 13.2, Iu 6.5 % lower
   (5.33 to 4.99 nA at ss_hot). The sampled largest step is now 0.300 mV at ss_hot and
   0.290 mV at tt, under 0.315 mV (10 % of margin); the trim bench reads 0.273 mV at ss_hot
   and a reach of 13.97 mV at worst (ss_cold), and offset_cover keeps 7.09 mV (tt) and
   7.66 mV (ss_hot). The step is larger still at the crossing ff, 1.62 V, 85 C: 0.291 mV
   on the trim bench, 0.306 mV sampled on the offset bench, under 0.315 mV too.

## fr_cmp

1. Hysteresis: with the NAND latch straight on the StrongARM outputs, its state-dependent
   load moved the threshold 5 mV toward the held decision. Fix: two inverters a side
   before the NAND latch.
2. The comparator bench decided 1 mV the wrong way at reltol 1e-3 and a 0.5 ns step. Cause:
   simulator tolerance (1e-3 of VDD is 1.8 mV). Fix: reltol 1e-5, vntol 1e-8, gear, 0.2 ns
   maximum step in benches/cmp.sp.
3. Fixed +-1 mV checks failed every mismatch seed whose offset exceeded 1 mV. Fix: a coarse
   and a fine ramp find each seed's threshold, then +-1 mV about it.
4. Vectors of one analysis are gone after the next `tran`, so later passes failed. Fix:
   values carried as `set` variables.

## fr_clkgen, fr_dac

1. Short gaps below 5 ns at ff_cold (4.1 ns). Cause: the ramp switch sat below an 8x mirror
   whose drain rested at VDD and dumped about 12 fF x VDD onto a 20 fF ramp node at
   switch-on. Fix: larger ramp capacitor, mirror source on VDD.
2. Gaps of 38 to 45 ns with the switch above the mirror. Cause: the switch step kicked the
   shared bias line through the mirror's Cgs by 15 to 22 mV, a third less current for the
   whole ramp. Fix: mirror back on VDD at L 0.5 (half the gate area), 56 fF ramp.
3. p2d lag of 6.2 ns at ff, 85 C, 1.62 V. Cause: its detector drives no fan-out and runs
   1.5 ns faster than p1d's. Fix: 68 fF on ramp C (8.4 ns).
4. Ramps read 1.1 ns short and varied 1.1 ns cycle to cycle. Cause: a 2 ns maximum time
   step on 10 ns ramps. Fix: 0.5 ns maximum step in benches/clkgen.sp.
5. Bench figures did not print: `.meas` results of the netlist were not visible to
   `.control` under signoff's run. Fix: `meas` inside `.control`.
6. The EN-low operating point of fr_clkgen needed gmin stepping at ss_hot and ff_cold
   (review case R3.3; direct Newton reaches NaN). Cause, found by cutting the block and
   driving the cut nodes with their EN-low values: the phase loop p1, p1d, p2, p2d, yd is an
   18-stage positive feedback that EN forced at two gates alone (XG1, XG4); Newton settles
   it a stage or two an iteration, and the stages not yet settled push nodes far off the
   rails and into cycles (a ring of 12 plain gates with one forcing gate fails alike).
   Apart from that, one NMOS finger wider than about 0.9 um at L 0.15, on with its drain
   near 0 V, locks Newton into a two-point cycle at ff, -20 C, 1.8 to 1.98 V. Tried: holds
   on the four ramp nodes (worse, 7 of 27 points of a corner sweep), PMOS holds up to
   100 um on yd or n2b, a divider in the loop, more forcing gates from the en pin, holds on
   every other node, ties on the ramp mirrors' drains (worse), and XG1 as two NAND2 gates
   on en_i (gmin stepping at all four corners). Fix: a hold on every node of the loop (16
   devices), each stronger than the node's own gate at ss_cold: a PMOS gated by the en pin
   where the node is high, an NMOS gated by enb_i where it is low; no current flows in
   them with EN low, and with EN high they are off. NMOS fingers at L 0.15 are at most
   0.84 um. The block now converges directly at 27 of 27 points (tt, ss, ff at -20, 27,
   85 C and 1.62, 1.8, 1.98 V) with either solver; its gaps grew 0.2 to 0.9 ns.
7. PMOS holds at L 0.15 raised the block's power at ff, 85 C, 1.62 V from 3.99 to 4.43 uW
   (26 nA/um off-leakage). Fix: L 0.18 (1.5 nA/um), 1.35 times wider; 4.01 uW.
8. Holds on p1x and p1c broke the EN-low state with CAL high (p1x 1.3 V, p1c 0.18 V): their
   EN-low level depends on CAL. Fix: those outputs have no holds.
9. Open: the whole modulator's EN-low point still needs gmin stepping at ff_cold with the
   default solver (ss_cold now converges directly), and at every corner with KLU. With the
   clock generator converged, the nodes still moving are in fr_trim's divider (87 at
   ff_cold), the OTAs and the integrators; with an ideal clock the modulator still fails at
   ss_hot, and with ideal phases to the other blocks (the transistor clock generator on a
   supply of its own) it converges. Listed as op_direct at ff_cold in signoff/pending.
10. With fewer devices (p2d's driver gone, its detector output driving ramp D and pdac1's
    NAND; rst and rstb taken from the EN buffers), the EN-low point stepped gmin with KLU
    at 85 C and 1.62 V (all three processes, CLK low; at 1.8 V too with medium EN
    buffers); the default solver converged. Cause: XG4 was enabled by rstb, two inverters
    behind the en pin; with CLK low its clkb input is high, so until rstb settled n2b
    followed yb and the loop ran unforced at XG4 in Newton's first iterations. A nodeset
    on en_i alone, or on any node of the loop, removed the stepping, and one gate more on
    a loop node (no DC current) was enough to flip the outcome with KLU. Fix: XG4's
    enable is the en pin itself, exact from the first iteration; 216 of 216 points direct
    and correct (27 points, both solvers, CAL and CLK high and low).

11. The clock generator of item 10 (140 MOSFETs in place of 170, for run time: p2d, p2db
   and pcb no longer ports, pc from one inverter, rst and rstb from the EN input buffers,
   CAL and CLK through one inverter each, pdac1b and pdac2b straight from their NANDs)
   kept every rule of its own bench at the four corners and the crossings. In the whole
   modulator at tt, +0.2 V (300 cycles), a StrongARM's regenerated latch flipped at a CLK
   rise while pc was still high, and QH followed, in two runs of two (4 ns and 2 ns
   breakpoints after the CLK edges). Traced on a 12-cycle rerun of that deck: the step
   that flipped it starts on CLK's own breakpoint (93.75000 us) and ends 0.898 ns later
   with CLK at 0.8 V, before the input buffer, p2 or pc had moved (p2 and pc at 1.80 V);
   in it la went from 0 to 1.63 V and lb from 1.80 to 0.18 V, and lbb to 0.01 V, so the
   NAND latch took the other decision. Nothing in the circuit drives the latch there;
   the next step (1.1 ns) carries p2 and pc down and both latch sides up to VDD. Newton
   found the bistable's other state from its starting guess. The likely guess is a
   longer step that ngspice rejected, in which CLK had risen and the latch had
   precharged to la = lb near VDD, its balance point (rejected steps are not in the
   record, so this is inferred). Any regenerated StrongARM held across a CLK edge is
   exposed to it, whichever block changes the run's steps; fr_trim's change alone moved
   it to ff_cold (fr_trim 7). Fix: pc = d1 & p2 & not d2, so pc falls as pdac1 rises
   (within about 1 ns of pdac1's mid-rail: 0.5 to 0.9 ns before it in benches/clkgen.sp at
   the four corners, 0.3 to 1.1 ns after it in the conversion runs of run time 7) and
   the StrongARMs precharge about 85 ns after their strobe, once their NAND latches hold
   the decision; at the CLK edges the comparators hold only in the NAND latches, whose
   inputs stay high through the edge. XG5 is a NAND3 (2 MOSFETs more, 142). The EN-low
   point stayed direct and correct at 216 of 216 points (the 27 points of item 10, both
   solvers, CAL and CLK high and low; scratch operating points with gmin and source
   stepping off). The conversion bench also fails when pc's fall leaves the DAC window.
   Result in run time 7.

## Whole modulator (conversion bench)

1. Comparator decisions flipped by tens to hundreds of mV in a trapezoidal run with a
   100 ns maximum step; with a 5 ns step, a latch that had regenerated halfway turned back.
   Cause: trapezoidal ringing on the summation's floating top plates and on the latch
   nodes (values alternating sign point by point). Fix: gear integration in the
   conversion and trim benches; decisions then agree with u within about 20 mV (0.25 DAC
   unit), which the loop tolerates like a comparator offset.
2. With `.options klu` the EN-low operating point needed gmin stepping even at tt. Fix:
   the default sparse solver in the benches (KLU gave only 15 % more speed).
3. OTA2's output CM sat 22 mV above vcm at tt in the 300-cycle run (cm2_settle never met
   there; it was met at ss_hot and ss_cold). Cause: the gate charge of int2's CMFB
   switches (unbalanced T-gates, lvt NMOS L = 0.5 against pfet L = 0.15) on a Cr of only
   50 fF and a Cc of 0.1 pF. Fix: Cr 0.1 pF, Cc 0.2 pF, small balanced T-gates (both
   W = 0.42, L = 0.15): the CM sits within 2 mV of vcm from the first cycle (40-cycle run
   at tt).
4. Both comparators held a latch at its balance point (la = lb = 0.76 V, x1 = x2 = 0) for a
   whole phase in about one strobe in ten, leaving QH and QL at their last values (both
   high now and then). Cause: a numerical one: the simulator stepped 19 ns over the 0.3 ns
   strobe edge, and the implicit step lands on the latch's unstable symmetric solution,
   which holds in a noiseless simulation. Steps at the edge (a tighter trtol) removed it in
   an 18-cycle run, at 1.3 to 1.5 times the run time. Not fixed: the conversion bench
   decodes QH = QL = 1 as fr_dac's decoder does (as 0) and prints the count
   (invalid_codes); the loop corrects the lost decisions and the mean code holds.
5. The 300-cycle runs take 40 minutes at tt and over 45 minutes at ff_cold with five runs
   side by side (about 300 time points a cycle at 13 to 19 ms each for 705 MOSFETs), not
   the 15 minutes that the plan set (DR7). Relaxed tolerances (abstol, vntol, reltol)
   gave no speed and more wrong decisions; KLU gave 15 % and broke the operating point.
   Open: listed in signoff/pending.
6. Wrong and unresolved decisions, and held decisions lost without a strobe (review case
   R3.1). In a 12-cycle tt run at the bench's settings, 3 of 20 decisions were wrong or
   unresolved and the SR latches sat at mid-level five times for 4 to 54 ns, always about
   160 ns into p2 while pc was still low. Cause, read from the node traces: the slow pc ramp
   (x1) crosses its long-L detector there; the simulator took 16 to 47 ns steps into that
   event, and with a step far longer than a latch's regeneration time, Gear integration
   holds a latch at its balance point (it damps the unstable mode), so a held latch moved
   to mid-level with lab, lbb and rstb all at VDD, then resolved either way. The same long
   steps across the strobe left the StrongARM at its balance point. Tried, at ff_cold
   unless said (decisions wrong or unresolved / latch episodes / iterations a cycle):
   reltol 1e-4 with KLU, 43 cycles: 0 / 0 / 6,300; with device bypass: 0 / 0 / 6,100;
   chgtol 1e-15 with a 20 ns maximum step: 1 / 1 / 5,600; trapezoidal with xmu 0.4 or
   0.25: 9 / 0 and 9 / 1 of 20; a 5 ns maximum step: 5 of 20 wrong; at tt, trtol 0.7:
   0 / 0 at 1.8 times the iterations; reltol 2e-4: 0 wrong but 3 episodes. Fix:
   breakpoints every 3 ns from 110 to 260 ns after each CLK fall (a source on a node of
   its own), so no long step is taken over the crossing or the strobe; default
   tolerances elsewhere. 12 cycles at tt and at ff_cold: 0 / 0, at 1.04 times the
   iterations of a run without them. The bench now checks every decision
   (decision_errors, latch_mid_ns).
7. Run time (DR7, review case R3.4), seconds a cycle and iterations a point, each
   measured with other runs beside it on the 8 cores:
   - attempt 1, global tolerances that decide right (reltol 1e-4, KLU), ff_cold,
     43 cycles: 35 s a cycle, 1,225 time points and 6,300 iterations a cycle (5.1 a
     point);
   - attempt 2, attempt 1 with device bypass: 28.5 s a cycle (device load time -25 %),
     6,100 iterations a cycle;
   - attempt 3, default tolerances, KLU, bypass and the strobe breakpoints of item 6,
     ff_cold, 12 cycles: 16 s a cycle, 612 time points and 3,560 iterations a cycle (5.8 a
     point); tt, 10 cycles: 13.5 s a cycle.
   Device bypass at the default tolerances moved the loop off its charge balance (item
   10), so the bench now runs attempt 3 without it, at 1.4 times the time.
   A cycle at ff_cold needs about 3,500 Newton iterations even at default tolerances
   (the clock generator alone takes 500 time points a cycle, about 25 for each edge
   chain), and an iteration of the 705 MOSFETs with their body networks costs about 4 ms
   on this machine, so a 300-cycle run stays near an hour against the plan's 15 minutes.
   Open: dr7_run_time in signoff/pending with the best figure.
8. Mean code off once int1 was extracted: a DAC step moved v1 by 383 mV in place of
   400 mV at tt. Cause: Magic extracts 11.7 fF of plate-to-plate wiring (metal4 over the
   metal3 plate) beside each drawn 250 fF unit, so the drawn Cs and Cint1 grew by 4.6 %
   while the schematic DAC kept its nominal units: Cdac/Cs fell 4.4 %, a gain error of the
   whole conversion (1.1 % of span at +0.2 V). Fix: fr_dac's estimated wire loads carry
   the same plate-to-plate wiring a unit, and its bus and top-plate loads from the same
   extraction; the step is then 400.6 mV.
9. A decision lost after it was made: in a 300-cycle run at ss_cold, -0.38 V (make
   excursions, breakpoints to 260 ns), the comparators decided right at cycle 85, but both
   SR latches swapped about 305 ns after CLK fell, while the DAC's phases switched with pc
   still high, during a 5 to 15 ns step after the breakpoints ended. The DAC applied +1 for
   -1, and v1 and v2 left their OTAs' linear ranges (v1 0.42 to 1.17 V a side, v2 0.35 to
   1.27 V) for several cycles. The decision check read the latches only 20 ns after the
   strobe and did not see it. Fix: decision_errors also counts a decision that QH or QL
   leaves between 20 ns after its strobe and 20 ns before the next one (test added), and
   the breakpoints run every 3 ns from 110 to 440 ns after CLK falls, over the DAC's
   switching at every corner. Rerun, ss_cold, -0.38 V, 100 cycles (past cycle 85): 0
   decision errors, v1 0.626 to 0.953 V, v2 0.728 to 0.872 V a side, 4.2 s a cycle with
   one other run beside it (schematic, fr_ota1 and fr_int1 extracted).
10. OTA1's CM left its 20 mV band late in the 300-cycle runs at +0.2 V (CI run of c790ba8,
   fr_ota1 and fr_int1 extracted, the rest schematic): cm1_settle_cycles 86 at tt and 299
   at ff_cold, largest deviation once settled 19.0 and 19.6 mV. Traced in a 100-cycle tt
   run with cmfb1 and the summing nodes saved: every p2 in which the DAC applied +1 or -1
   moved cmfb1 - (v1p + v1n)/2 by 8 to 12 mV while cmfb1 itself came back to the same
   0.658 V, so charge had appeared on a floating node; a run of active cycles drove the CM
   to -22 mV, and idle cycles let the CMFB bring it back at a third a cycle. Cause: the
   simulator, not the circuit. The same 30-cycle tt deck (scratch runs, the deck of the
   conversion bench with only `.options` changed) gave:
   - `klu bypass=1` (the bench's setting since the run-time attempts of item 7): codes
     `0+0-++000+0000+...`, CM -16 to +4 mV, and at cycle 2 a decision of 0 where the states
     (v1 -200 mV, v2 +51 mV) call for -1;
   - `klu bypass=0`, `bypass=0` with the default solver, and `klu` alone (so the default is
     off): the same codes in all three, `0+-++-+00+-++-+00...`, CM -3 to -1 mV;
   - `klu bypass=1 reltol=1e-4`: the same codes as without bypass, CM +3 mV.
   Device bypass skips a device's evaluation when its terminal voltages have moved less
   than the tolerances; on the floating top plates of fr_sum and fr_int1 the skipped loads
   leave charge errors that the loop integrates. v1's step each cycle still matched
   (Cs/Cint1)(vin - 0.8 y) within 1.4 mV in both runs, and the comparators decided as
   their inputs said, so neither decision_errors nor the mean code showed it. Fix: the
   conversion bench runs with `klu bypass=0`, at 1.4 times the time of a bypass run. Every
   conversion figure of earlier runs with bypass (the CI runs since item 7's attempt 2,
   and make excursions) is void; the CI run that follows this fix replaces them.
   CI run of 19c3780 (300 cycles, +0.2 V): cm1_settle_cycles 0 at all four corners. The
   largest CM deviation of OTA1 once settled is 3.3 mV at tt but 15.1 (ss_hot), 17.0
   (ss_cold) and 18.9 mV (ff_cold), and OTA2's 18.3 mV at ff_cold, close to the 20 mV band;
   the cause of that spread across the corners has not been traced yet.

11. The EN-low operating point (op_direct, DR4, R3.3) still stepped gmin at ss_hot and
   ff_cold at +0.2 V, and its outcome moved with the input. Analysis, on the conversion
   bench's own operating-point deck with gmin and source stepping turned off
   (`.options gminsteps=0 srcsteps=0`, so a failed Newton shows as the transient
   fallback), with the solution from a stepped run as the reference:
   - `.nodeset` on every node of the solution gives a direct point; so does every set
     that leaves one block out. At ss_hot (first-release netlists) a nodeset on any one of
     the top-level nets, fr_trim, fr_ota2, fr_int2 or one comparator alone was enough; at
     ff_cold (with fr_trim of 138 and fr_clkgen of 140 MOSFETs) only the whole of
     fr_clkgen's nodes or all top-level nets were, and no smaller group was (its bias
     lines, phases, ramp nodes, phase loop, stack nodes or detector outputs, each alone).
   - A stiff supply (the bench's 1 ohm VDD source resistance at 1 mohm) still fails at
     ff_cold, so the supply's coupling is not the cause.
   Newton from the default initial guess is marginal: no single block's nodes hold it,
   and a small change anywhere tips it either way (a gate added on one node of the phase
   loop flipped it in fr_clkgen's own check, fr_clkgen 10). Third attempt, fewer nodes in
   the blocks that moved when Newton stopped: fr_trim's divider with 81 devices in place of
   121 and no decoder (and, tried, fr_clkgen with 140 MOSFETs). Scratch operating points
   with the default solver (the bench's op deck, fr_ota1 and fr_int1 extracted) at -0.38,
   +0.2 and +0.38 V:
   - first release: gmin stepping at 5 of 12 points (ss_hot at +0.2 V, ss_cold at
     -0.38 V, ff_cold at all three);
   - fr_trim of 138 with the first-release fr_clkgen (tried): direct at every input at
     tt and ss_cold, gmin stepping at every input at ss_hot and ff_cold;
   - with fr_clkgen of 140 as well: direct at every input at tt, ss_hot and ss_cold (and
     at -0.3, -0.2, 0 and +0.1 V there, but for tt at -0.3 V), gmin stepping at ff_cold;
     both blocks went back for lost decisions (run time 5 and 6), and came back with the
     comparators precharged before the CLK edges (fr_clkgen 11, run time 7): in the
     300-cycle runs of run time 7, direct at tt (+0.2 and -0.3 V), ss_hot and ss_cold,
     gmin stepping at ff_cold.
   The row stays unmet at ff_cold (signoff/pending).

## Run time (second release, DR14)

The budget is kept in iterations a clock period and milliseconds an iteration, both from
ngspice's `rusage all` in the conversion run (`make speed`, and every conversion run
prints iterations_per_cycle, ms_per_iteration and mosfets); an iteration's cost depends on
the machine's load, so the iteration counts are the figures to compare. Scratch runs used
the conversion bench's own deck at tt, +0.2 V, with only the breakpoint source changed,
and compared QH/QL at every read with the reference run.

1. Reference: the first release's breakpoint comb (3 ns over 110 to 440 ns after CLK
   falls, 2 ns over the 32 ns after each CLK edge), 757 MOSFETs, 20 cycles at tt:
   3,311 iterations and 992 time points a period (901 accepted), 3.5 ms an iteration with
   about nine runs beside it.
2. Attempt 1: breakpoints only in windows about the events that a short run at the same
   corner finds (pc - 45 to pc + 25 ns, pdac1 - 25 to pdac2 + 25 ns after CLK falls) at
   3 ns, and 2 ns over the 32 ns after each edge: 2,863 iterations a period (0.86), the same
   QH/QL at all 20 reads, v1 within 0.04 mV.
3. Attempt 2: the same windows at 6 ns and 4 ns at the edges: 2,332 iterations a period
   (0.70), 570 points (481 accepted), the same QH/QL, v1 within 0.04 mV. Over 300 cycles at every
   corner and at -0.3 V (first-release netlists, five runs side by side with other work, a
   load near 9): 0 decision errors at all five points, conversion error 0 % at +0.2 V and
   0.167 % at -0.3 V as before, every pc, pdac1 and pdac2 edge inside its window (largest
   drift from the short run's time 0.96 ns), 2,436 to 2,925 iterations a period (ff_cold
   the most), 2.8 to 3.1 ms an iteration, 7.1 to 8.2 s a period. Kept.
4. Where the iterations go, from a run stopped at marks within each cycle (attempt 2, tt,
   three cycles): the 32 ns after CLK rises about 850, the 32 ns after it falls about 565,
   the pc window about 460, the DAC window about 420, the rest of the cycle about 450.
   Over 8 cycles, against attempt 2's 23,794 iterations: edge trains over 16 ns 23,612, over
   8 ns 24,617, 8 ns apart 24,363, and 9 ns in the windows 23,342 (all with the same
   QH/QL), and `itl4` at 5 or 25 left it exactly the same (no time point reaches the
   Newton limit; the 90 or so rejected points a period are truncation-error rejections).
   The events themselves cost the iterations (fr_clkgen's edge chains, the comparators'
   reset and strobe, the DAC's switching), not the forced points, so breakpoints alone
   cannot reach 1,500.
5. Attempt 3: fewer MOSFETs, since an iteration's time scales with the count. Tried:
   fr_trim with 138 devices in place of 209 (one reference device, segments of 10 units
   with l = 9.6 half units in the ladder, pfet steering networks on the pins in place of
   the decoder; its own figures held: trim span 14.9 mV worst, largest step 0.293 mV worst,
   carry sigma 0.09 to 0.13 LSB at ss_hot) and fr_clkgen with 140 in place of 170
   (fr_clkgen 10). With both, 656 MOSFETs, the tt run lost a decision (item 6); with
   fr_trim of 138 alone, 686 MOSFETs, the CI run of 0b81eae (windows 6 ns, edges 2 ns)
   gave 0 decision errors at tt (both points), ss_hot and ss_cold but 1 at ff_cold (QH
   latched right for +13.45 mV at 238.471 us and was lost before the next strobe), with
   2,471 (ss_hot) to 3,006 (ff_cold) iterations a period, 3.28 to 3.45 ms an iteration
   and 8.5 to 9.9 s a period beside the CI's other runs; that CI took 54 minutes and
   371 CPU-minutes. Why the smaller blocks let a latch flip was traced later (fr_clkgen 11, item 7). Both blocks
   went back to the first release's (757 MOSFETs) and the bench to attempt 2's settings
   (6 ns windows, 4 ns edge trains), which 300 cycles at five points had shown free of
   errors on those netlists.
6. A decision lost at the CLK edge: in the 300-cycle run at tt, +0.2 V, with the 140-MOSFET
   clock generator and fr_trim of 138 (`make` in a fresh clone of 8a89b87), QH latched 0
   for -25.7 mV at 480.674 us as it should, then flipped to 1 at the next CLK rise
   (484.376 us) and held 1 until the next strobe; decision_errors counted it (1 of 600).
   The edge trains were 4 ns apart then; with 2 ns the same netlists lost one at
   93.751 us. Traced in fr_clkgen 11.
7. Attempt 3 again, with the comparators precharged before the CLK edges (fr_clkgen 11):
   fr_trim of 138 and fr_clkgen of 142, 658 MOSFETs, 6 ns windows and 4 ns edge trains,
   `signoff sim signoff/fanrise.toml conversion --corner tt,ss_hot,ss_cold,ff_cold`
   (300 cycles, fr_ota1 and fr_int1 extracted; sim runs both inputs at every corner)
   beside the same runs on the first-release blocks with the same pc change (759
   MOSFETs), a load near 14: 0 decision errors at all eight points (+0.2 and -0.3 V at
   each corner; the rows read +0.2 V at the four corners and -0.3 V at tt), conversion
   error at most 0.333 % (ss_cold, +0.2 V), model agreement at most 0.333 %, every pc,
   pdac1, pdac2 edge and pc's fall inside its window (pc falls 0.25 to 1.18 ns after
   pdac1); 2,363 (ss_hot) to 2,913 (ff_cold) iterations a period. The five row points
   ran side by side with the 759-MOSFET runs: 2.46 to 2.62 ms an iteration against 3.09
   to 3.17 ms (0.82 of the time an iteration; their iterations a period 2,489 to 2,497,
   the same as the smaller blocks' within 5 %); the -0.3 V runs at ss_hot, ss_cold and
   ff_cold, which finished once the others had stopped, took 1.69 to 1.83 ms an
   iteration. op_direct came out direct at tt, ss_hot and ss_cold and needed gmin
   stepping at ff_cold, at both inputs. Kept. Tried on the way, on the first-release blocks with the pc
   change, 20 cycles at tt:
   - no edge trains (only the CLK source's own corners): 2 and 5 decisions lost after
     the strobe at -0.3 and +0.2 V, and no fewer iterations (2,392 and 2,471 against
     2,423 and 2,395 a period with the trains): the trains stay;
   - solver tolerances on the +0.2 V deck: abstol 1e-10 0.997 of the iterations and
     vntol 1e-5 with it 0.965, both with the same codes; reltol 2e-3 0.82, but 10 of the
     40 codes differed and v1 moved by up to 0.4 V: not taken.
   The calibration bench's logic run went from Verilator to Icarus (about 10 s of each
   run's minute was the Verilator build; the same codes at 7 offsets).
   Whole CI in a fresh clone of 661b475 (these blocks and settings): 25 minutes wall and
   185 CPU-minutes against 54 and 371 for 0b81eae; the five conversions 2,371 to 2,897
   iterations a period at 1.58 to 1.66 ms an iteration (4.0 to 4.6 s a period), 0
   decision errors, every row as before but op_direct at ff_cold. A second CI, of 8058e79
   (docs and make's message only), repeated every figure and iteration count but took 35
   minutes and 245 CPU-minutes at 2.20 to 2.30 ms an iteration: the machine's speed, not
   the run, moved by 1.4 times.

## Benches

1. `benches/ota2_ac.sp` loaded OTA2 with 2 units of Cc and 1 of Cr a side after fr_int2
   had gone to 4 and 2 (whole modulator 3): OTA2's phase margin was read with the wrong
   CMFB load. Fix: the bench carries fr_int2's capacitors.
2. fr_ota1's notes put the continuous-time common-mode loop gain near 60 dB. Measured by
   double injection at cmfb it is 34 to 43 dB: Cc drives about 5 pF of sink gates, so a
   voltage injection alone reads about six times high. Fix: the AC benches break the loop
   at cmfb and combine a voltage and a current injection (`benches/loopgain.py`).
3. The double injection read positive feedback at 0.1 Hz. Cause: below about 1 Hz the
   bench's 1e15 H servo on cmfb loads the node. Fix: the common-mode runs start at 100 Hz.
4. The noise, trim and offset benches found no Cs once fr_int1 was extracted. Cause: they
   picked capacitors by instance name (XCSP*), which extraction renames (X0, X1, ...).
   Fix: capacitors are picked by their nets (tpp to bp, sump to outp).
5. The planted fault on fr_ota1's schematic no longer reached any simulation once fr_ota1
   ran extracted. Fix: the circuit fault moved to OTA2 (ota2_cascode_length, caught by
   ota2_pm); the drawn cells get a layout fault (int1_missing_via, caught by LVS).
6. `benches/dac.sp` read the +1 and -1 charges into the summing node 1,239 ppm apart at
   ff_hot_lv once pc fell as pdac1 rose (1.47435 against -1.47070 pC), where the trapezoid
   sum of the same run's current, and ngspice's running integral `integ()`, read both
   1.47422 pC. Cause: `meas ... integ` over a window of that run's time points, not the
   circuit (0.34 ppm on the block before the change). Fix: the bench reads the running
   integral at the window's ends for the summing-node and reference charges; -0.2 to
   +0.4 ppm at the four corners and the four crossings.
7. The row int1_fs_asym could not fail. `benches/int1_sampling.sp` read
   (v1a + v1b - 2 v1z)/0.2, an even-order term that a nominal fully differential run holds
   at zero by symmetry, and its operating point charged Cs to the input with p1 high, so the
   input T-gates never carried a step. With the four input T-gates of fr_int1 at W 0.42,
   L 20 (about 100 times weaker) the old deck still read 4.7 ppm at tt against its
   +-400 ppm. Fix: one fr_int1 with fr_ota1 samples +-0.04 V and +-0.4 V, each after the
   input has held the opposite level through a reset, and the row int1_fs_odd holds the
   odd-order gain difference to +-150 ppm. The even-order term is judged only over
   mismatch samples (int1_fs_even). Weakened run, tt, extracted netlists with those four
   devices edited in a scratch copy (`build/scratch/int1_weak_tt`: run.sp and cells.spice
   from `signoff sim signoff/core.toml int1_sampling --corner tt`, the four devices from
   inp/inn to bp/bn set to w=0.42 l=20, then `ngspice -b run.sp`): odd_ppm -45,330
   (track_ppm -117,918, Cs left 12 % short of the input) against -6.5 ppm with the drawn
   switches.
8. The noise and sampling benches fed the trim's mid-code currents as 0.384 and 0.378 uA,
   a 64/63 split where fr_trim gives 64/64 at code 64: a built-in offset of about 0.06 mV
   at the input. Fix: the noise bench feeds 0.381 uA to each fold node (vn_inband
   unchanged at 17.839 uV at tt and 18.378 uV at ss_hot, `signoff sim signoff/fanrise.toml
   noise`, extracted fr_ota1 and fr_int1), and the sampling bench instances fr_bias and
   fr_trim at code 64, so VCMI (427 mV at ss_hot to 500 mV at ss_cold) and the fold
   currents follow the corner.

9. Open, a find of the overload bench: in the tt run of `make overload` (after R4.2 to
   R4.9, core extracted) one H decision, 95 cycles after the step back, latched 0 with
   +2.28 mV at the comparator (the band of decision_errors is 2 mV). The input dipped to
   0.54 mV within 1 ns of the strobe (the pair's own kickback) while the latch
   regenerated, and the comparator bench decides +-1 mV right at tt with its tightened
   tolerances (reltol 1e-5), where the whole modulator runs at the default reltol: the
   decision sits at the edge of what the modulator's run resolves. Not traced further;
   the conversion runs of CI check every strobe against the same band.

10. The overload bench read a recovery of 0 cycles in a shortened check run
    (FANRISE_OVERLOAD_AFTER=61, tt, core extracted): its normal stretch at the run's end
    (the last 60 cycles) then began one cycle after the step back and took the
    recovering states as normal. Fix: the bench refuses fewer than 120 cycles after the
    step back, so that stretch starts 60 cycles or more after it.

## Offset bench

1. A DC sweep of the trim pins fell back to gmin stepping at almost every point and took
   3 minutes for 128 codes. Cause: with fr_trim on OTA1's fold nodes, direct Newton
   reaches NaN even from the previous sweep point; each block alone converges. Fix: one
   operating point for each of 13 measured codes, the rest built from the segment and LSB
   weights (code 127 checks the prediction within 0.02 mV).
2. The largest step read 0.56 mV at ss_hot, seed 15. Cause: at reltol 1e-3 a gate node
   may err by 0.45 mV, and code 32, solved by gmin stepping, came out 0.14 mV off at OTA1's
   input. Fix: reltol 1e-6 and vntol 1e-9 in that deck.

## Layout

1. fr_ota1: 427 metal1 spacing errors: the generator's gate pads stayed full width with
   `polycov 50`, because it sizes the gate metal1 from `viagate`. Fix: `viagate 50` too.
2. fr_ota1: contact spacing errors where tap columns met the rails (two contact arrays
   overlapped at the corner). Fix: column contacts stop 0.6 um short, metal1 joins them.
3. fr_ota1: LVS split vbpc in two: its metal2 line began at the metal3 drop and missed
   XMPB4's drain strip. Fix: the line starts at the strip.
4. fr_ota1: diff/tap.3: a middle n-rail 0.195 um from a tap column. Fix: the rail ends
   0.5 um away and metal1 bridges it.
5. fr_ota1: extracted phase margin 66.5 deg at ff_cold against 72.7 deg on the schematic.
   Cause: each fold node carried 128 fF of wiring from fold lines over the full 114 um of
   every sink row (fringe to the poly, about 90 aF/um whatever the width or level). Fix:
   fold trunks down the middle of the sink array, row lines only over their own strips,
   metal1 over the middle 40 % of the pair's strips: 74 fF, 69.1 deg.
6. fr_ota1: one row of the sink gate map was wrong, which put foldn's vbcm half 2.3 um off
   the centroid; LVS cannot see it. Found by computing the four centroids from the
   script's map; fixed.
7. fr_int1: 222 m5.1 and 185 met5.1 errors: the metal5 landing on via4 was 1.42 um, under
   the 1.6 um minimum width. Fix: 1.6 um pads.
8. fr_int1: capm and metal3 spacing errors and LVS shorts (outp-outn, outp-rstb, PMOS gate
   lines on VSS): the bottom dummy row sat on the PMOS gate lines. Fix: row 0 placed half a
   unit and 2 um above the turn-down level.
9. fr_int1: cmfb, rcp and rcn shorted to VSS: the left dummy ring's metal5 tie crossed the
   middle column's metal5 lines. Fix: each tie paired with its own side.
10. fr_int1: P/N parasitics to VSS differed by 6 to 9 % on tp, sum, b and out with the
    lines ordered in P,N pairs. Fix: a line order mirrored about sump/sumn (sump/sumn
    within 0.1 %), and the middle column's units mirrored with a channel on each side
    (outp/outn within 1.9 %).
11. fr_int1: CrP and CrN sat in rows 2 and 3 of the middle column, one unit each, so
    their centroids were a row apart. Two half units a side of w = 13.0, l = 4.6 (one
    unit's height gave too little room for 1.34 um from each MIM to the other plates' metal3
    between four halves) are stacked P N N P over those two rows, each facing its own
    channel; the top-plate lines are unchanged. `signoff run signoff/core.toml --only
    drc,lvs` passes.

## Model (model/fr_model.sv, model/fanrise_model.py)

1. The input sampling error read -477 ppm of asymmetry. Cause: the first sampling deck
   took +0.4, -0.4 and 0 V straight after the reset, and the first step after the reset
   carries about 0.6 mV more offset than the settled ones, which the three-point fit read
   as a square law. Fix: one settling cycle at 0 V first; tt then reads -8.6 ppm (-0.9 ppm
   with mismatch off).
2. The comparator thresholds took 62 s from one 200-strobe ramp. Fix: a coarse pass then
   a fine pass (30 s), which agree within one coarse step on the same mismatch sample.
3. Under mismatch the two comparators' thresholds looked as if they moved together, to
   about +0.39 and -0.40 units in sample 1 at every corner and about +-0.55 in sample 2,
   against +-0.500 with mismatch off, wider than the comparator bench's 3.5 mV offset
   sigma would give. Traced (R4.11) with the model's own threshold ramp at tt, the
   schematic netlist of the sndr run, seeds 1 to 12, reading each comparator's input just
   before every strobe: the summation's output is a straight line in x of gain 0.1034
   (one unit at x is 82.7 mV at the comparator), and its own threshold sits at 0.4987 to
   0.5012 units in all 24 cases, so the summations, their sharing and the reference
   charge are not the cause. The rest is each comparator's own offset at its input: -9.6
   and -7.5 mV in sample 1, +4.5 and +3.6 mV in sample 2, sigma 4.3 (H) and 4.2 mV (L)
   over the 12 seeds, H and L correlated 0.46 (at 12 seeds a correlation within about
   +-0.58 is what independent offsets give); samples 3, 5, 8, 9 and 12 have offsets of
   opposite signs. The kit's mismatch draws are independent between instances of one
   subcircuit (scratch: two pairs of nfet_01v8 w=4 l=0.5, 12 seeds, correlation 0.19
   with nf=2 and 0.22 with nf=1). So samples 1 and 2 drew like offsets by chance, and the
   in-circuit sigma (4.2 mV) is a little above the comparator bench's (3.5 mV), where
   the inputs see no summation. Fix: none in the circuit; the measurement stays, and the
   threshold ramp now prints both parts, each summation's own threshold and each
   comparator's offset (sum_h_th_sum, sum_l_th_sum, cmp_h_vos_mv, cmp_l_vos_mv in the
   sndr run).

4. The model's overload recovery disagreed with the transistors (R4.10): it clipped each
   integrator at its OTA's linear range (0.86 and 0.97 units at tt), where the
   transistors' outputs run on to their saturated levels (2.1 units at tt). Stepped from
   +0.2 V to three times full scale for 50 cycles and back (`make overload`, tt, core
   extracted, the netlists before R4.2), the transistors were back in their normal
   pattern 16 cycles after the step back, the clipped model after 6. The transistors'
   states showed why: int1's output left its limit 0.07 units late on the first cycle
   back, and int2's output stayed at its limit while the next 0.38 units of steps
   towards zero came in, so each integrator holds some charge past its saturated output
   (its summing node moves off) and the way back first undoes it. Fix: the model
   saturates each output at its OTA's saturated output (ota_swing, now swept to
   +-2.4 V: 1.94 and 1.95 units at tt) and keeps a charge state that runs on past it
   by int1_hold = 0.07 and int2_hold = 0.38 units (from that run); the linear range
   stays as the clip that the model counts cycles past. A model clipped at the
   transistors' own 2.1 units read 49 cycles at the bench's first band (1.25 times the
   normal peaks), where its states had settled in 14: one late excursion of v2 past so
   narrow a band counts as not recovered, so the bench's band is 1.5 times the normal
   peaks of the stretch before the step and of the run's last 60 cycles. After R4.2 to
   R4.9 (`make overload`, core extracted): 15 cycles for the transistors and 11 for the
   model at tt, 12 and 16 at ss_hot; saturated outputs 2.11 and 2.09 units (transistors)
   against 1.94 and 1.95 (model) at tt, 1.97 and 1.99 against 1.93 and 1.94 at ss_hot.

## Calibration bench and planted faults

1. The first circuit fault tried for a model row swapped the gates of the trim's 8 Iu and
   4 Iu legs (t3 and t2). The offset bench's table showed the swap (code 68 moved the
   offset by 0.97 mV, code 72 by 0.48 mV), but in a scratch run at tt with 6 seeds the
   calibration still ended within 0.4 mV of zero at every seed (worst -0.34 mV): the
   permuted binary weights still hold every value of the segment, and the search found a
   code near the nearest one. Not kept as a planted fault. The fault kept swaps the
   drains of the trim's steering switch (trim_steer_swap), which reverses the table and
   was caught by offset_cal in a 3-seed scratch run at tt.
2. The calibration bench's Verilator build stopped on TIMESCALEMOD: fr_model carries a
   timescale and fr_cal, being synthesisable RTL, none. Fix: the bench builds with
   `-Wno-TIMESCALEMOD`.
3. trim_steer_swap failed offset_cal, so the faults check reran the calibration bench's
   80 runs (20 seeds x 4 corners, about 36 CPU-minutes). Fix: the project's row
   offset_cal_nominal, the same figure on the nominal sample (no mismatch) at every
   corner, 4 runs; the fault aims at it. At tt the product reads 0.00063 mV (code 64),
   the patched copy 15.3 mV (code 127).
4. offset_cal_nominal first came out "not measured": signoff took 0.00063 mV for a figure
   missing its unit's prefix. Cause: with no mismatch the offset at mid-code is 0.6 uV
   and the calibration keeps code 64. Fix: the calibration bench lists offset_after_mv
   in as_printed.
5. The quantizer's two ramps (41 and 49 strobes) took 33 s of a 60 s calibration run at
   tt. Default reltol was tried for them: 37 % fewer iterations, but the decisions of the
   fine ramp scattered about the threshold and no split was found. A 10 ns maximum step
   saved 4 % of the iterations with the same thresholds, not kept. Fix: three passes of
   21, 15 and 13 strobes (19, 1.9 and 0.46 mV a strobe), reltol 1e-4 kept, only the read
   nodes saved: 19 s, thresholds within 0.3 mV of the two passes' on the same sample.

6. The calibration bench failed at ss_cold on the nominal sample: "the threshold lies
   outside the ramp" in the second quantizer pass. The first pass read QL = 1 at
   x = -399.7 mV and 0 at -380.6 mV, so the second pass looked within 14 mV of -390.2 mV;
   there every strobe from -401.3 mV up read 0. The comparator's threshold had moved by
   at least 1.6 mV between the passes (the strobes before it differ), and the three-pass
   search (fr_model's parameters, item 5) left only 4 mV of its second window to spare.
   Fix: a later pass whose threshold falls outside its window runs again twice as wide,
   at most twice. Rerun at ss_cold, nominal: the second and the third pass each ran once
   more, twice as wide, and the
   calibration ended at code 64, 0.0005 mV.
7. fr_cal decided each bit against a fixed half of a 0.24 mV step (630 in the weighted
   sum), so at larger steps it kept a code up to 0.23 mV below zero where the next code
   was nearer (0.307 mV a step: +3.191 mV ended at code 53 with -0.186 mV left, the nearest
   being 54), and at 0.20 mV it kept one 0.11 mV above zero where -0.09 mV was one code
   away. The case file stopped at 0.29 mV, where the error hid inside its tolerance of half
   a step plus 0.03 mV. Fix: each bit is decided against zero, and the search ends on the
   nearer of the last kept trial (the code found) and the last dropped one (the code
   above), both measured on the way, so the search still takes 7 x 4160 cycles. Cases at
   0.307 and 0.35 mV, and the bench now asks for the nearest code (within 2 uV, for ties).
   Over the sweeps at 0.307 and 0.35 mV, 13 and 22 of 118 points missed the nearest code
   before (worst residual 0.186 and 0.230 mV), none now (0.153 and 0.170 mV, half a step).
   Code 0 is never tried, so near the top of the reach (offset between 63 and 63.5 steps)
   the search still compares code 1 with a fixed half step; two listed misses keep it
   (edge_high_step_035, 0.20 mV left; edge_high_step_020, 0.11 mV).
8. Nothing compared the direction of the offset bench's table with that of the trim on
   the integrator: trim_span and trim_step take absolute values. Fix: both benches print
   trim_sense_mv (offset at code 127 less code 0), held above zero by the rows trim_sense
   and offset_sense; trim_steer_swap is planted against offset_sense too
   (trim_steer_swap_sense).

9. The CI run of 9d71c8a stopped in the calibration-logic bench: `benches/cal_logic.tcl`
   writes its own parameter file for fr_model, and it lacked the four saturation and
   hold levels that R4.10 added, so fr_model refused the file (int1_sat missing); the
   two calibration-logic rows gave no value and the planted cal_window_sawtooth could
   catch nothing. The unit tests write parameters through model/fanrise_model.py, which
   had them. Fix: the bench writes the new levels (far beyond any swing, no hold); the
   CI run of 27f01ab gave 0 failures in 639 cases and caught the fault.

## Trim bench

1. The trim bench took about 13.8 CPU-minutes a corner (829 s at tt): 13 runs of 8.85
   cycles, each from its own operating point and reset. Fix: one transient with the trim
   pins stepping through the codes, one cycle to settle and two read after each step, 40
   cycles (330 s at tt on the same shared machine). A 400 ns maximum step in place of 100 ns
   gave the same offsets within 0.1 uV for 1 % fewer iterations, not kept.
2. Without a reset between codes, v1 carries the sum of the earlier codes' drifts, and
   OTA1's finite gain leaks 3.0e-4 of v1 a cycle (tt), which reads as 3e-4 x v1 / a1 of
   offset. The separate runs carried it too, at their own v1 (mean -45 mV at code 0).
   Fix: codes ordered by alternating sign (v1 from -37 to +10 mV at tt and ss_hot, mean
   over a reading at most 26 mV at tt). At tt the codes read up to 26.8 uV apart from
   the separate runs (code 127), and every code agrees with them within 0.6 uV once the
   leak at each run's mean v1 is counted.
3. A code step kicks v1 once, by about the change of offset (-17.6 mV over the step's
   cycle from 64 to 0, where the drift is -8.4 mV a cycle). It settles inside that cycle:
   the two read steps after it differ only by the leak (2.5 uV at code 0). The bench
   fails when they differ by more than 2e-3 of the drift plus 0.5 uV.
4. The bench judged the trim's size but not its direction: span and step are absolute,
   so a trim steered the wrong way passed it. Fix: trim_sense_mv, the measured offset at
   code 127 less that at code 0, signed, and the row trim_sense (above zero at every
   corner: 28.2 mV at ss_cold to 31.4 mV at ss_hot).

