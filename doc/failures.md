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
6. Open: the EN-low operating point of fr_clkgen needs gmin stepping at ss_hot and ff_cold
   (direct Newton reaches NaN); no single stage was found to cause it. It is the project's
   row op_direct, pending at those corners.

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
