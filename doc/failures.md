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
