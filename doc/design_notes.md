# Fanrise design notes

These notes give you the hand calculations behind each cell's sizes and the figures that
the benches measured for them. Each cell's netlist keeps short labels beside its devices;
its ports are in Fanrise block interfaces. Where a figure names a bench, you rerun it
with that bench (How the benches measure); figures measured on an earlier netlist say so.
Read a cell's section before you change its sizes.

## fr_bias

fr_bias turns the host's IBIAS into the bias lines of every block and makes VCMI. Read this before you change a mirror or add a client.

```text
Own supply current: 1.7 uA (0.54 uA PMOS diode branch + 1.12 uA VCMI branch, tt).  The sunk
currents come from the clients' supplies.

Unit NMOS of every mirror: nfet_01v8 W = 2, L = 8, one finger, about 0.5 uA at the
reference's Vgs.  Matched devices are repeated instances of that unit (no m=, no mixed
nf: at one Vgs the kit's nfet_01v8 W = 2, L = 16 fingers carry 0.29 uA at nf = 1, 0.275 uA
at nf = 2 and 0.33 uA at nf = 14).
Hand calculation, tt: 0.5 uA in W/L = 1/4 is 2 uA a square, Vov ~ 0.13 V, Vgs ~ 0.67 V;
Vdsat 0.11 to 0.13 V, so a sink stays saturated down to about 0.25 V at its port.
Client compliance: the clients' diodes are pfet_01v8_lvt W = 10 L = 4 at 1 uA, Vsg 0.58 V
(tt) to 0.74 V (ss, -20 C): the ports sit at 0.88 V or more, 0.6 V above the sinks' Vdsat.
L = 8: ro ~ 60 Mohm a unit; the port-to-diode Vds difference (0.2 to 0.7 V) moves a
sink by about 1 %.
Junction areas: one finger, ad = as = 0.29 W, pd = ps = 2 (W + 0.29).
```

## fr_ota2

fr_ota2 is the second integrator's amplifier: a plain PMOS-input folded cascode, fully differential, with no CMFB of its own (fr_int2's switched-capacitor CMFB drives cmfb). It keeps fr_ota1's conventions. Read this before you change its currents or its compensation.

```text
Small-signal gain from cmfb to the output common mode (benches/ota2_ac.sp, cm_gain_db):
Acm = -gm_cm x Rout_cm, gm_cm = 2 x 6.1 uS a side, |Acm| = 71 to 74 dB (about -4600 tt),
inverting.  The cmfb node carries the gates of 4 units (4 x 64 um2, about 1.4 pF).

Currents (tt, 5.0 uA from VDD): reference 1.02 (to fr_bias), tail 2.05, output branches
2 x 0.60, replica 0.41, vbnc 0.18, vbpc 0.15.
Figures (benches/ota2_ac.sp, schematic, four corners): DC gain 70.4 to 72.0 dB,
PM 74 deg or more (p2 at ff, -20 C is the worse), idle current 4.9 to 5.1 uA.

Hand calculations (the kit's figures at tt in brackets):
- Input pair lvt W = 20, L = 1 at 1 uA: weak inversion, gm/Id ~ 18, gm1 ~ 18 uS
  [17.9 uS].  OTA2's noise is divided by int1's gain in band, so its area is free.
- Unity-gain frequency, p1: C = 0.8 pF load + 0.1 pF Cc + Cint2 0.4 pF (beta ~ 1) ~ 1.3 pF:
  18 uS / (2 pi 1.3 pF) = 2.2 MHz; p2: beta = 0.4/(0.4 + 0.2 + Cgs) ~ 0.6 on ~0.35 pF.
  Fold pole: gm_nc / C_fold = 13 uS / (2 pi x ~70 fF) ~ 30 MHz: PM ~ 80 deg [74 to 85].
- Folding sinks: 1.03 + 0.60 = 1.63 uA a side in 4 units of nfet_01v8 W = 4, L = 16
  (0.41 uA, Vdsat 0.12 V): 2 on vbcm, 2 on cmfb.  Sized by matching, not noise: with
  W = 2, L = 8 units the output CM error under mismatch had sigma 6.7 mV (against the
  +-20 mV of cm2_settle); 4x the area and the larger replica bring it to 3 mV.
  Fold node at vbnc - Vgs(cascode) = 0.92 - 0.63 = 0.29 V tt [0.29 V]; 0.35 V at ss,
  85 C, where the NMOS cascode at the lowest output (0.55 V) keeps 0.13 V into saturation.
- Top sources lvt W = 6, L = 4 (0.6 uA, Vdsat 0.13 V), Vsd 0.25 V tt; at the highest
  output (1.05 V, ss, 1.62 V) 0.10 V into saturation.
- Gain: Rout,n = (gm ro)_nc x (ro_sinks || ro_pair) = 149 x (37 Mohm/4 || 2.8 Mohm)
  = 320 Mohm; Rout,p = 55 x 4.9 Mohm = 270 Mohm; A = 18 uS x 146 Mohm = 68 dB [72 dB].
- Headroom at ss, -20 C, 1.62 V: tail at vcmi + Vsg = 0.50 + 0.61 = 1.11 V, Vsd 0.51 V
  against Vdsat 0.11 V.

Junction areas: as fr_ota1 (nf fingers, drains inside).
```

## fr_int2

fr_int2 holds the second integrator's switched capacitors around fr_ota2. You size its switches and capacitors from the figures below.

```text
Same form as fr_int1 (bottom-plate sampled, delaying, non-inverting):
  p1 (p1d): C2s bottom plates sample v1 (OTA1's outputs); top plates at vcmi (p1).
  p2:       top plates join the summing nodes, bottom plates short P to N:
            v2 = outp - outn rises by (C2s/Cint2) v1, a2 = 0.2 pF / 0.4 pF = 0.5 (DR8).
sump is the summing node of the P-side path (OTA2's inverting input), closed by Cint2 to outp.
SC CMFB (Senderowicz): Cc = 0.2 pF a side to cmfb, Cr = 0.1 pF refreshed to (vcm, vbcm)
in p1 and across (out, cmfb) in p2: 1/3 of the CM error goes per cycle.
Reset (rst): outputs at vcm, summing nodes at vcmi, cmfb at vbcm (DR4).
Capacitors: 50 fF units of cap_mim_m3_1, w = l = 4.85 (2 fF/um2 x 5.0^2).
Switches: the sampled signal is v1, 0.55 to 1.05 V a side: T-gates of lvt NMOS
(L = 0.5, lower threshold) and pfet_01v8, W = 1: about 125 kohm worst at ss_cold
(benches/switch_ron.sp scales as 1/W from 12.4 kohm at W = 10), x (0.2 pF + 0.05 pF
wiring) = 31 ns, against 3.9 us of p1.  The p2 short: 0.1 pF in series, 12 ns.
Junction areas: one finger, ad = as = 0.29 W, pd = ps = 2 (W + 0.29).
```

## fr_sum

fr_sum is the passive charge-sharing summation in front of one comparator; the modulator holds two, one for each quantizer level. The equations below tell you where each threshold comes from.

```text
Per side, in 50 fF units of cap_mim_m3_1 (w = l = 4.85): Cx 2, C1 8, C2 8, Cth 1,
all top plates (c0) on out, total 19 units = 0.95 pF plus wiring.
  p1:  top plates at vcm (opens first);
  p1d: bottom plates sample x, v1, v2 and the threshold reference;
  p2:  every bottom plate goes to vcm (P and N joined through vcm), the top plates
       float and share:
       outn - outp = [Cx x + C1 v1 + C2 v2 + Cth (refp - refn)] / Ctot
                   = (Cx / Ctot) [x + 4 v1 + 4 v2 + (refp - refn)/2]   (c1 = c2 = 4)
       with x, v1, v2 the differential voltages.  One DAC unit (0.8 V at x) is
       0.8 x 2/19 = 84 mV at the comparator.  Cth x 0.8 V = Cx x 0.4 V, so
       refp = vrefn, refn = vrefp puts the threshold at u = +1/2 (fires when
       outn > outp); refp = vrefp, refn = vrefn gives -(u + 1/2) and the comparator
       reads outp > outn for u < -1/2.  The two instances swap the references.
Switch sizing at ss_cold, 1.62 V (benches/switch_ron.sp: T-gate lvt NMOS L = 0.5
W = 10 with pfet_01v8 W = 10 is at most 12.4 kohm over 0.5 to 1.1 V):
  sampling, p1d: v1 and v2 on 0.4 pF, W = 2: 62 kohm x 0.4 pF = 25 ns in 3.9 us;
                 x and the reference on 0.1 pF or less, W = 1.
  sharing, p2: each bottom plate to vcm (0.8 V) through an lvt NMOS alone, which
                 conducts well there (benches/switch_ron.sp: 964 ohm at W = 10,
                 L = 0.15, ss_cold): W = 4 on C1 and C2, 2.4 kohm x 0.4 pF = 1 ns;
                 W = 2 on Cx and Cth.  A P-to-N short instead left the whole
                 network floating, so the short's gate charge moved the comparator's
                 input CM by 0.2 V (Design failures, fr_sum); vcm absorbs it here.
  top reset, p1: lvt NMOS alone, W = 1, at 0.8 V: about 10 kohm x 1 pF = 10 ns,
                 with less injection onto the floating top than an unbalanced T-gate.
Junction areas: one finger, ad = as = 0.29 W, pd = ps = 2 (W + 0.29).
```

## fr_cmp

fr_cmp is a StrongARM comparator with a NAND SR latch, one for each quantizer level. Read this before you touch the pair, the latch or the precharge: each was sized against offset, decision time and kickback.

```text
Operation. pc low: the tail is off, XPCA..XPCD hold x1, x2, la, lb at VDD,
the SR latch sees la = lb = 1 (through two inverters) and holds. pc rises:
the pair discharges x1 / x2, the NMOS of the cross-coupled inverters turn on
once x drops a threshold, la / lb follow, and the PMOS regenerate; the side
of the larger input falls:
inp > inn -> x1, then la, fall -> qi = 1, qbi = 0 -> q = 1, qb = 0.
No static current: with pc low the tail is off; with pc high the latch is
fully regenerated (one side at VSS, the other at VDD) and the path through
the high side's NMOS is off. Energy only per strobe.

Sizes (hand calc, ss_cold 1.62 V, -20 C):
 pair XM1/XM2 nfet_01v8 w=4 (2 fingers) l=0.5: Avt = 3.36 mV um ->
   sigma(dVt) = 3.36 x sqrt(2)/sqrt(2 um2) = 3.4 mV for the pair; with the
   latch's share (below) the input offset sigma stays near 5 mV <= 10 mV.
   Input CM 0.8 V against Vtn ~ 0.65 V at ss_cold: the pair starts in weak to
   moderate inversion, ~20 uA at the strobe: 20 fF at x falls a threshold in
   ~1 ns; regeneration tau = C/gm ~ 30 fF / 100 uS = 0.3 ns, so 1 mV decides
   in a few ns, far inside the 20 ns budget (benches/cmp.sp: 2.5 ns at
   ss_cold). Offset sigma measured 3.5 mV over 20 seeds (tt and ss_cold).
   Kickback: the pair's channel forms when the tail falls (~5 fC a side) and
   its Cgd (~1 fF) sees x swing 1.6 V: a few mV on 1 pF, common mode; the
   gate charge returns when the nodes precharge (benches/cmp.sp: 2.5 to
   7.2 mV common mode while pc is high, < 0.02 mV differential left after).
 latch XM3/XM4 nfet_01v8 w=1 l=0.3, XM5/XM6 pfet_01v8 w=1 l=0.3: sigma(dVt)
   of the pairs 3.36 x sqrt(2/0.3) = 8.7 mV and 5.86 x sqrt(2/0.3) = 15 mV,
   divided by the pair's integration gain
   (x must fall ~Vtn = 0.65 V while the pair sees Vov ~ 0.1 V: gain ~ 5 to
   10) -> ~2 to 3 mV at the input.
 tail XM0 nfet_01v8 w=2 l=0.15: a switch, far stronger than the pair.
 precharge XPCA..XPCD pfet_01v8 w=0.5 l=0.15: 20 fF to VDD in < 1 ns, within
   the ~7.7 us that pc is low (it falls as pdac1 rises, fr_clkgen).
 la / lb drive one inverter each (fr_cmp_sinv, threshold skewed low so the
   common-mode dip before regeneration trips it less), a second inverter
   each, then the NAND SR latch: the StrongARM's load does not depend on
   the state held, so the last decision gets no advantage (no hysteresis;
   the NAND latch straight on la / lb put the threshold 5 mV toward the
   decision held).
   The qi gate's third input is tied to VDD so both sides load alike.
 output inverters XOQ/XOQB nmos w=1, pmos w=2: ~10 kohm at ss_cold into
   20 fF + 100 fF of pin: ~1.5 ns, and they keep that load off the latch.
```

## fr_dac

fr_dac is the 3-level feedback DAC, Cdac = 2 pF a side, with its top plates on int1's top-plate nodes. Its timing comes from fr_clkgen; its switch sizes follow from the measured on-resistances below.

```text
Top plates (c0) on tpp / tpn, int1's top-plate nodes; bottom plates bp / bn.
  p1:                 bp, bn to vcm and shorted together
  p2 until pdac1:     bp-bn short closed, floating (no charge moves)
  pdac1 rises:        the short opens if y != 0
  pdac2 rises (>= 20 ns later): y = +1: bp-vrefp, bn-vrefn; y = -1: bp-vrefn, bn-vrefp;
                      y = 0: nothing, the short stays closed
  end of p2:          pdac2 falls (references open), then pdac1 (short closes)
y from the NAND latches: qh = 1 is +1, ql = 1 is -1, both 0 (or both 1) is 0.
Decoder in own static gates: pos = qh & !ql, neg = ql & !qh,
  enp = pdac2 & pos = nor(pdac2b, nand(qh, !ql)), enpb = nand(pdac2, qh, !ql)
  (each T-gate's two gate lines come from the phase and its complement in
  parallel gates, one gate delay each, so they switch together), enn likewise,
  shoff = pdac1 & (pos | neg) = nor(pdac1b, !(pos | neg)), shon = nand(pdac1, pos | neg).
Break-before-make comes from the clock generator: pdac1 leads pdac2 by >= 20 ns
at the rise and trails it by the p2d lag (5 to 20 ns) at the fall; the decoder
paths from pdac1 and pdac2 are equal (one NOR, one inverter), well under 1 ns apart.

Switch sizing, ss_cold (1.62 V, -20 C), measured on W = 10 um devices:
  nfet_01v8_lvt L 0.5:  2.66 kohm.um at 0.4 V, 11.8 kohm.um at 0.8 V, 44 kohm.um at 0.9 V
  nfet_01v8_lvt L 0.15: 1.12 kohm.um at 0.4 V, 9.6 kohm.um at 0.8 V, 90 kohm.um at 0.9 V
  pfet_01v8 L 0.15:    13.5 kohm.um at 1.2 V, 142 kohm.um at 1.0 V, 770 kohm.um at 0.8 V
Budget: Ron x 2 pF <= 3 us / 15 = 200 ns, Ron <= 100 kohm; sized ten times
below that (tau <= 20 ns) so that the DAC never slows int1 (its own tau near 50 ns).

T-gate for the mid-rail switches (bp-bn short, bp/bn to vcm, near 0.8 V):
NMOS lvt W 4 L 0.5: 11.8 / 4 = 3 kohm at 0.8 V, 11 kohm at 0.9 V (2 pF: 6 to 22 ns);
L 0.5 chosen over 0.15 for its lower threshold above 0.85 V; PMOS W 2 carries at
the fast corners and above 1 V.
```

## fr_clkgen

fr_clkgen makes the non-overlapping phases and the p2 delays. The phases that other blocks read are its ports (Fanrise block interfaces, Phases); p2d stays inside, pc has no complement, and rst and rstb are the EN buffers. Read the operating-point notes before you add a gate: the EN-low state must stay unique and reachable by plain Newton.

```text
Transistor level, own static CMOS gates (fr_clkgen_*), no latch: every node is
a static gate output or a ramp node pulled to a rail, so the operating point
with EN low is unique. ngspice reaches it by plain Newton at every corner: each
node of the loop p1 -> p1d -> p2 -> p2d -> yd -> p1 has an EN-low hold (XH*),
and no NMOS finger at L 0.15 is wider than 0.84 um (see the holds below).

Phase rules (Fanrise block interfaces, Phases): at CLK fall p1 falls, p1d falls d_lag later,
p2 and p2d rise d_gap after p1d fell; at CLK rise p2 falls, p2d falls d_lag
later, p1 and p1d rise d_gap after p2d fell. d_lag and d_gap (5 to 20 ns) are
ramps of about 65 fF charged by about 4 uA (mirror of the 0.5 uA that fr_bias
sinks at ibias), started from the loaded outputs, so the gaps hold at the pins.
Measured (benches/clkgen.sp): 9.2 to 17.7 ns over the four corners, 7.5 ns at
the ff, 85 C, 1.62 V crossing.
In p2, three chained ramps charged by 0.5 uA set pc (about 200 ns after p2),
pdac1 (about 90 ns after pc) and pdac2 (about 50 ns after pdac1); t = C Vsw / I,
with I from the bias, so they track the bias, not the gate speed.
pc = d1 & p2 & not d2 (falls as pdac1 rises), pdac1 = d2 & p2d (falls with p2d),
pdac2 = d3 & p2 (falls with p2, before pdac1: break-before-make).
EN low: n1 forced high, n2 forced low: p1 = p1d = 1, p2 = p2d = 0, every
p2 ramp held at 0 so pc = pdac1 = pdac2 = 0; rst = 1.
XG4 is enabled by the en pin itself: enabled by rstb, two stages behind the
pin, XG4 left the loop unforced in Newton's first iterations with CLK low, and
KLU stepped gmin at 85 C, 1.62 V (Design failures, fr_clkgen, fr_dac, 10).
EN-low holds: the loop is a positive feedback through 16 stages. Forced only at
XG1 and XG4, Newton settles it one or two stages an iteration, and the stages not
yet settled throw nodes far off the rails and into cycles (gmin stepping at
ss_hot and ff_cold; rings of 12 or more plain gates fail alike). So every loop
node also has a hold:
a PMOS gated by the en pin itself (exact from the first iteration) where the
node is high, an NMOS gated by rst where it is low, each sized to outdrive the
opposing device of the node's own gate (Idsat at ss_cold). In the EN-low state
the gate agrees with its hold, so no hold carries current; with EN high every
hold is off. PMOS holds at L 0.18: 79 uA/um at ss_cold, and 1.5 nA/um off at
ff, 85 C, 1.62 V against 26 nA/um at L 0.15 (0.44 uW more power there).

Device figures used below (kit models, W in um, L = 0.15 unless said):
  nfet_01v8 Idsat at Vgs = Vds = VDD: 343 uA/um ss_cold 1.62 V, 703 uA/um ff_cold 1.98 V
  pfet_01v8 Idsat: 107 uA/um ss_cold, 231 uA/um ff_cold
  pfet_01v8 W=2 L=1 diode at 0.5 uA: Vsg 1.12 V ss_cold, 1.03 V tt, 1.09 V ff_cold

---------------------------------------------------------------------------
unit inverter: Wn 0.42, Wp 0.84 (about 1.5 fF of gate load)
```

## fanrise

The top netlist wires the leaf cells into a second-order loop with two delaying integrators and a 3-level quantizer. These are the loop's equations; you find the wiring estimates between the drawn cells beside their capacitors in the netlist.

```text
  v1[n+1] = v1[n] + a1 (x[n] - y[n])   a1 = Cs/Cint1 = 0.5       (fr_int1 + fr_ota1)
  v2[n+1] = v2[n] + a2 v1[n]           a2 = C2s/Cint2 = 0.5      (fr_int2 + fr_ota2)
  u[n]    = x[n] + 4 v1[n] + 4 v2[n]                              (fr_sum, twice)
  y[n]    = QH - QL: +1 if u > +1/2, -1 if u < -1/2, else 0       (fr_cmp, twice)
DAC units: y = +-1 is +-0.8 V differential at the input (VREFP - VREFN, Cdac = Cs).
```

## fr_ota1

fr_ota1 is the first integrator's amplifier, a PMOS-input folded cascode with no CMFB of its own (fr_int1's switched-capacitor CMFB drives cmfb); the trim steers current into its fold nodes. Its noise, gain and margin set the modulator's, so read this before you change any size.

```text
Small-signal gain from cmfb to the output common mode (benches/ota1_ac.sp, cm_gain_db):
Acm = d(Vocm)/d(cmfb) = -gm_cm x Rout_cm, gm_cm = 7 x 7.2 uS = 50 uS a side,
|Acm| = 72.8 to 75.2 dB over the four corners at 0.1 Hz (-5400 at tt); inverting.
The cmfb node carries the gates of the 14 CMFB units, about 5 pF (cgg ~ 0.36 pF a unit):
with Cc = 0.5 pF a side the continuous-time CM loop sees cmfb = 2 Cc/(2 Cc + 5 pF) = 1/6
of the output CM swing.  Measured by double injection at cmfb (benches/ota1_ac.sp, copies
3 and 4): loop gain 34 to 43 dB, unity gain near 0.7 MHz, PM 84 deg or more at every
corner.  vbcm carries 15 units, about 5.4 pF.

Currents (tt, 15.9 uA from VDD): reference 1.02 (to fr_bias), tail 9.26, two output
branches 2 x 2.38, replica 0.53, vbnc 0.18, vbpc 0.20.
Figures (benches/ota1_ac.sp, schematic, four corners): DC gain 69.7 dB (ss, 85 C) to
71.3 dB; PM 65.2 deg (p2 before pdac2, ff, -20 C, extracted) or more; input noise 0.5 to 500 Hz 3.9 uVrms
(benches/noise.py); input offset sigma 1.6 mV under mismatch (tt, 5 seeds).

Hand calculations (then the kit's figures at tt in brackets):
- Input pair: gm1 ~ 100 uS wanted for settling and the trim step.  lvt PMOS in weak
  inversion gives gm/Id ~ 1/(n Ut) = 1/(1.6 x 26 mV) = 24 /V at best; 4.6 uA a side at
  gm/Id ~ 20 gives 94 uS [93.8 uS, Vsg 0.50 V].  Flicker: about 200 um2 a device by the
  kit's card; W = 280, L = 0.7 (196 um2) gives 1.63 uVrms (0.5 to 500 Hz) a device,
  2.3 uVrms for the pair.  L = 0.7 rather than 2: same flicker for the area, 16 % more
  gm, at the cost of about 4 dB of DC gain (ro of the pair loads the fold node).
- Tail: 9 units of the reference (9.26 uA).  Headroom at ss, -20 C, 1.62 V: tail node at
  vcmi + Vsg = 0.50 + 0.61 = 1.12 V, Vsd = 0.50 V against Vdsat 0.11 V: 0.40 V into
  saturation (at least 0.15 V asked).
- Folding sinks: per side 4.6 (pair) + 2.4 (cascode) + 0.38 (trim) = 7.4 uA in 14 units
  of nfet_01v8 W = 4, L = 16 (0.53 uA, Vov ~ 0.13 V, Vdsat 0.13 V): 7 on vbcm, 7 on cmfb.
  Flicker: a sink's current noise goes as I/L^2 at fixed Vov, so L sets it; at L = 16 the
  28 units add 2.9 uVrms at the input (total 3.9 with the pair; budget 6).  Their drain
  capacitance (cdd ~ 7 to 20 fF a unit, rising as Vds nears Vdsat) is the fold node's
  largest load, which is why the fold is set as high as the cascode allows (next item)
  and L stops at 16 (L = 12 gave 2 to 4 deg more PM but 5.0 to 5.2 uVrms).
- Fold node: vbnc - Vgs(cascode) = 0.32 V tt (0.30 ss cold, 0.39 ss hot, 0.26 ff cold).
  Sinks need Vdsat + 50 mV = 0.18 V; the NMOS cascode at the lowest output (0.55 V)
  needs fold <= 0.55 - 0.085 - 0.05 = 0.41 V at ss, 85 C.
- NMOS cascodes: W = 8, L = 1.2 at 2.4 uA, weak inversion, gm 50 uS; fold pole
  gm/C = 50 uS / (2 pi x ~0.3 pF) ~ 27 MHz against a p1 unity-gain frequency of 7 to
  9 MHz (exact loop gain; the bench's L/C break reads 7.4 to 10.7).  L = 1.2, not 1.0:
  the L = 1 bin warns of a negative Eta0 at ss.
- PMOS top sources: 2.4 units each (W = 24, L = 4, Vdsat 0.13 V), Vsd 0.26 V tt, 0.22 V
  ss cold; PMOS cascodes lvt W = 16, L = 1, gm 37 uS.  At the highest output (1.05 V,
  ss, 1.62 V) the source has 0.11 V and the cascode 0.21 V into saturation.
- Gain: A = gm1 x (Rout,n || Rout,p).  Rout,n = (gm ro)_nc x (ro_sinks || ro_pair)
  = 157 x (33 Mohm / 14 || 0.31 Mohm) = 157 x 0.27 Mohm = 43 Mohm; Rout,p = (gm ro)_pc
  x ro_top = 60 x 1.8 Mohm = 110 Mohm; together 31 Mohm, A = 94 uS x 31 Mohm = 69 dB
  [71 dB tt, 69.7 dB ss hot].  The short pair's ro sets Rout,n.
- Unity-gain frequency p1: gm1/(2 pi C) with C = 1.0 pF load + 0.5 pF Cc + Cint1 in series
  with the summing node (gate ~0.4 pF) ~ 1.9 pF: 94 uS / (2 pi 1.9 pF) ~ 8 MHz; PM
  90 - atan(8/27) - (PMOS cascode node, ~ 100 MHz) ~ 69 deg [79 deg tt, exact loop gain;
  75.9 deg by the bench's L/C break].

Junction areas: nf fingers, drains inside: ad = ceil(nf/2) (W/nf) 0.29,
as = (floor(nf/2) + 1) (W/nf) 0.29, pd and ps likewise 2 (W/nf + 0.29) per region;
the PMOS cascodes and top sources (nf = 2) have their drains outside, as drawn.
```

## fr_int1

fr_int1 holds the first integrator's switched capacitors around fr_ota1: the input sampling, the summing-node switches and the SC CMFB. Its timing and the noise gain of the trim follow from the phases below.

```text
Fully differential, bottom-plate sampled, delaying (non-inverting) integrator:
  p1 (p1x):  Cs bottom plates (bp/bn) sample INP/INN, top plates (tpp/tpn) at vcmi.
  p1 (p1c):  with CAL high the bottom plates sample vcm instead: the input is shorted.
  p2:        top plates join the summing nodes sump/sumn.
  pdac2:     Cs bottom plates short P to N in the same edge that connects the DAC
             references (fr_dac's top plates hang on tpp/tpn), so OTA1 sees x - y in
             one step (DR9), and the trim's noise gain is (Cs + Cdac)/Cs = 2 (DR2).
  v1 = outp - outn rises by (Cs/Cint1)(x - y): a1 = 2 pF / 4 pF = 0.5.
sump is the summing node of the P-side signal: it feeds OTA1's inverting input and
Cint1 closes it to outp.
SC common-mode feedback (Senderowicz): Cc = 0.5 pF from each output to cmfb holds
(out - cmfb); Cr = 0.25 pF a side is refreshed to (vcm - vbcm) in p1 and laid across
(out, cmfb) in p2, so the output CM settles to vcm + (V*(cmfb) - vbcm).  Cr/(Cr+Cc) = 1/3
of the CM error is removed per cycle.
Reset (rst high, EN low), bias on (DR4): outputs at vcm, summing nodes at vcmi (Cint1
holds vcm - vcmi), cmfb at vbcm, Cr at its refresh level (p1 is high in reset), Cs at
(input - vcmi).  Every node has a DC path.

Switch sizing (ss_cold, 1.62 V, -20 C; benches/switch_ron.sp): a T-gate of
nfet_01v8_lvt W=10 L=0.5 with pfet_01v8 W=10 L=0.15 is at most 12.4 kohm over
0.5 to 1.1 V (the lvt NMOS at L = 0.5 has the lower threshold).  Signal T-gates
W=4: about 31 kohm; with the 10 kohm source and 2.3 pF, tau = 95 ns, p1 (3.9 us)
is 41 tau (Ron C <= phase/15 holds over 0.55 to 1.05 V).  Top-plate switches
at vcmi (0.45 V) are lvt NMOS alone: Vgs - Vt > 0.5 V at ss_cold.
Junction areas: one finger, ad = as = 0.29 W, pd = ps = 2 (W + 0.29).
```

## fr_trim

fr_trim is the 7-bit current-steering trim of OTA1's fold currents, which the calibration searches at power-up. The divider below sets the step and the span; read it before you change a unit.

```text
Transfer: code c = 64 t6 + 32 t5 + ... + t0, offset binary, mid-code 64.
  I(foldp) = c Iu,  I(foldn) = (128 - c) Iu   (one fixed unit always to foldn)
  I(foldp) - I(foldn) = 2 (c - 64) Iu: code up -> more current into foldp,
  2 Iu more difference per code; 0 at code 64, -128 Iu at 0, +126 Iu at 127.
  The sum is 128 Iu (~0.65 uA) at every code: OTA1's folding sinks carry it
  on top of the pair's current.

Weights: one current divider, not mirrors. Every divider device is
pfet_01v8_lvt, w = 2.6, gate on vg (= ibias), bulk on VDD: the unit U
(l = 20) and the half unit H (l = 9.6, twice U's conductance). With a common
gate and bulk a MOS conducts I = g (F(Vs) - F(Vd)) in every region (EKV), so
a network of them divides like resistors in the pseudo-voltage F.
Only the length differs between U and H: a wider or multi-finger device
moves in the kit's models like a device of another threshold (nf = 2,
w = 5.2 carried +54 % to -4 % of two units over vsg; w = 1.3 carried 0.58 to
0.50 of a unit), while l = 10 against two units in parallel stayed within
-0.6 to +0.9 % at the four corners.
  segment (fr_trim_seg): two U in series from VDD (g/2) into an R-2R ladder
    with R = H and 2R = U: legs 8, 4, 2, 1 Iu and a 2R termination of 1 Iu.
    l = 9.6, not 10: it evens the ladder's splits (largest binary DNL 0.07 to
    0.12 LSB over the corners, against 0.10 to 0.15 with the older ladder).
  8 identical segments: in the 7 unary MSB segments all five outputs join one
    steering network (the thermometer of t6..t4); in the 8th the legs go to
    t3..t0 and the termination to foldn. BSIM's channel is not an exact
    pseudo-resistor, so only identical segments make exact MSB carries.
  mirror: the reference is one device, w = 13.2, l = 20 (it only sets Iu):
    Iu = 4.97 nA at ss to 5.31 nA at ff, -20 C (simulated), a fixed ratio of
    fr_bias's current, which tracks OTA1's bias. The step is set at ss, 85 C,
    where it is largest, for the worst of 20 mismatch seeds: step ~ Iu ~ 1/w,
    0.318 mV there at w = 12.3; 0.315 mV (0.35 less 10 %) needs 1 % less and
    w = 13.2 takes 7 % (Iu 5.33 -> 4.99 nA): 0.300 mV sampled, 0.273 mV
    nominal, reach still over 13 mV at every corner against 10.
Matching (DR3): a segment's current is set by its two top units in series
  (l = 40 in all, 104 um2) and the ladder's input: a carry errs by
  dI_seg(k) - dI_seg(8) + dI_term: sigma 0.093 to 0.128 LSB a carry
  (benches/trim_dc.sp, 20 seeds at ss_hot; 0.066 to 0.082 with the older
  14-unit segments). One top unit gave up to 0.17.
Steering: each output drives one network of pfet_01v8_lvt switches
  (w = 1, l = 0.5) on the code's pins, so there is no thermometer decoder:
  the network to foldp takes the complements of the pins and conducts when
  the segment is on (code >= 16 k), its dual to foldn takes the pins. An on
  switch is a cascode with its gate at 0 V: its leg sits at its Vsg, 0.4 to
  0.8 V, and holds the leg's last unit saturated whatever the fold voltage.
  An nfet_01v8 on the foldp side (gate on the pin, no complement, 124
  devices) worked at DC but the whole modulator's EN-low operating point
  then needed gmin stepping at tt; seven inverters buy that back.
Static current: 1 uA (reference) + 0.64 to 0.68 uA (divider); no logic.
Start-up: fr_bias's 1 uA charges vg's gates; a code change settles in
  < 0.1 us.
```
