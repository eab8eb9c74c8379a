# Corners, crossings and mismatch

This guide records how Fanrise behaves across the specification's ranges: the four
sign-off corners, the crossings outside them, mismatch where matching matters, and the
whole modulator near both full-scale ends. Each figure names the run that made it. The
netlists are the schematics of `spice/` except fr_ota1 and fr_int1, which every bench
simulates extracted from their layouts (`make layout`, capacitance only).

## Comparator decisions in the conversion runs

Every run of the conversion bench checks each strobe of both comparators: the latched
code must agree with the sign of the comparator's input when the input is more than 2 mV
from the threshold (`benches/cmp.sp` decides 1 mV at every corner and crossing), and the
latch must hold complementary logic levels 20 ns after the strobe. The count is
`decision_errors`, held to 0 by the project's rows at every corner (+0.2 V) and at
-0.3 V (tt). `latch_mid_ns` is the time that QH or QL spend between logic levels in
episodes longer than 5 ns.

The decisions depend on the simulator's time steps. A step much longer than a latch's
regeneration time (about 0.3 ns) holds the latch at its balance point under Gear
integration, so a long step over the strobe leaves the StrongARM unresolved, and a long
step into the slow pc ramp's detector crossing, about 40 ns before the strobe, moved held
SR latches to mid-level, and a long step over the DAC's switching after the strobe swapped
both held latches once. The conversion bench therefore places breakpoints every 3 ns
from 110 to 440 ns after each CLK fall (`strobe_breakpoints` in `benches/fanrise_deck.py`),
which covers that crossing, the strobe and the DAC's phases at every corner and crossing
(pc comes 167 to 250 ns after the fall, at the latest at ff_rc_high; at the four sign-off corners 191 to
231 ns). Elsewhere the default tolerances hold, with KLU; device
bypass stays off, because it moved the loop off its charge balance (`doc/failures.md`,
whole modulator 10). The alternatives that were measured are in `doc/failures.md`.

## Near both full-scale ends

`make excursions` (`crossings/excursions.toml`, outside CI) runs the conversion bench at
+0.38 and -0.38 V, 300 cycles, at the four corners, with fr_ota1 and fr_int1 extracted
and device bypass off. Its rows hold each side of v1 and v2, read at the end of every
phase, inside the OTAs' linear ranges at ss_hot (benches/ota_swing.sp: OTA1 0.535 to
1.065 V, OTA2 0.483 to 1.118 V), each CM inside its 20 mV band once settled, and every
decision right. Run of commit d7b5024, all 8 points passed:

| corner | v1 a side (V) | v2 a side (V) | cm1 / cm2 largest deviation (mV) | decision errors | EN-low point direct at -0.38 / +0.38 V |
|---|---|---|---|---|---|
| tt | 0.601 to 0.999 | 0.705 to 0.897 | 3.4 / 6.5 | 0 | yes / yes |
| ss_hot | 0.617 to 0.990 | 0.715 to 0.882 | 15.1 / 3.9 | 0 | yes / yes |
| ss_cold | 0.606 to 0.988 | 0.712 to 0.891 | 17.0 / 6.4 | 0 | no / yes |
| ff_cold | 0.621 to 0.973 | 0.719 to 0.888 | 18.9 / 18.3 | 0 | no / no |

The mean error was 0.17 % of span at every point, and the CM settled within the first
cycle everywhere. The CM deviations are the same at -0.38, +0.2 and +0.38 V at each
corner, so they do not grow with the input and come from the first cycles after EN. At
ff_cold both are within 2 mV of the band; that margin is thin, and its cause has not been
traced. Nothing stays over. The EN-low operating point depends on the input at ss_cold and
ss_hot, as the op_direct row in signoff/pending says. 300 cycles took 6.3 to 7.6 s a cycle
with four runs and three other jobs beside them.

## Crossings

Each block's shortest bench at the crossings of the ranges, outside CI, by `make
crossings` (`crossings/crossings.toml`, and `crossings/core_crossings.toml` for the drawn
core's own bench):

| corner | process | VDD | temp | res, cap |
|---|---|---|---|---|
| ss_cold_lv | ss | 1.62 V | -20 C | high |
| ff_hot_lv | ff | 1.62 V | 85 C | low |
| ff_rc_high | ff | 1.98 V | -20 C | high (crossed against the devices) |
| ss_rc_low | ss | 1.62 V | 85 C | low (crossed against the devices) |

| bench, figure | ss_cold_lv | ff_hot_lv | ff_rc_high | ss_rc_low | limit or need |
|---|---|---|---|---|---|
| ota1_ac, DC gain (dB) | 70.7 | 69.3 | 71.3 | 69.7 | >= 60 |
| ota1_ac, PM worst of p1, p2, p2 before pdac2 (deg) | 71.2 | 66.4 | 69.2 | 67.6 | >= 60 |
| ota1_ac, CM loop PM (deg) | 85.5 | 85.4 | 85.0 | 85.7 | >= 60 |
| ota1_ac, CM loop gain p1 / p2 (dB) | 33.3 / 41.1 | 34.3 / 42.0 | 35.5 / 43.2 | 33.3 / 41.2 | |
| ota2_ac, PM (deg) | 83.2 | 80.5 | 81.8 | 81.5 | >= 60 |
| ota2_ac, CM loop PM (deg) | 76.3 | 76.2 | 75.4 | 76.8 | >= 60 |
| ota_swing, OTA1 linear range a side (V) | 0.425-1.175 | 0.500-1.100 | 0.390-1.210 | 0.535-1.065 | holds 0.55-1.05 |
| ota_swing, OTA2 linear range a side (V) | 0.380-1.220 | 0.458-1.143 | 0.348-1.253 | 0.483-1.118 | holds 0.55-1.05 |
| cmp, decision time at 1 mV (ns) | 2.45 | 1.32 | 1.26 | 1.92 | < 20 |
| cmp, kickback on an input (mV) | 7.2 | 5.4 | 4.2 | 7.5 | |
| sum, error 10 ns into the share (mV) | 0.045 | 0.008 | 0.078 | 0.072 | < 0.1 |
| trim_dc, unit (nA) / largest step (LSB) | 5.64 / 1.10 | 5.64 / 1.13 | 5.65 / 1.15 | 5.64 / 1.10 | steps <= 0.35 mV at the input |
| trim_dc, largest MSB carry DNL (LSB) | 0.004 | 0.012 | 0.018 | 0.005 | sigma <= 0.15 |
| switch_ron, T-gate worst over 0.5-1.1 V, L 0.15 / 0.5 (kohm) | 19.3 / 12.4 | 0.80 / 0.94 | 0.19 / 0.48 | 2.04 / 1.96 | Ron C <= phase/15 |
| int1_sampling, odd-order gain at +-0.4 against +-0.04 V (ppm) | -2.2 | -10.5 | -4.2 | -11.4 | within +-150 |
| int1_sampling, even-order term over 10 mismatch samples (ppm) | -4.1 to 0.2 | -2.1 to -0.4 | -3.0 to -1.9 | -1.6 to 0.5 | within +-150 |
| dac, break-before-make margin open / close (ns) | 46.4 / 16.7 | 36.1 / 7.3 | 52.9 / 14.6 | 36.6 / 9.0 | > 0 |
| dac, reference glitches / charge asymmetry +1 to -1 (ppm) | 0 / -0.2 | 0 / 0.3 | 0 / 0.2 | 0 / 0.4 | 0 |
| clkgen, gaps p2d-p1 / p1d-p2 (ns) | 14.8 / 15.2 | 7.5 / 7.6 | 12.6 / 12.6 | 8.6 / 9.0 | 5 to 20 |
| clkgen, lags p1d / p2d (ns) | 15.9 / 17.7 | 7.9 / 8.8 | 13.0 / 15.4 | 9.3 / 10.1 | 5 to 20 |
| clkgen, pc after p2 (ns) / last p2 edge (us) | 201 / 0.34 | 147 / 0.26 | 221 / 0.38 | 155 / 0.27 | >= 100 / < 1 |
| clkgen, pc fall after pdac1 rise (ns) | -0.86 | -0.65 | -0.45 | -0.68 | within a few ns, after the strobe |
| clkgen, power (uW) / EN-low state errors | 2.23 / 0 | 3.68 / 0 | 3.39 / 0 | 2.25 / 0 | < 5 / 0 |

The OTAs' linear output range is the output of one side, with the other side mirrored
about VCM, over which the OTA's DC gain stays within 6 dB of its value at balance
(`benches/ota_swing.sp`, the output differential set by a bench servo). It is narrowest
at ss_hot and ss_rc_low (slow devices at 85 C, 1.62 V): 0.535 to 1.065 V for OTA1.

At the first `make crossings`, the DAC bench read two reference glitches at ff_hot_lv and
a 0.24 % charge asymmetry between +1 and -1 at ff_rc_high. The bench set qh and ql 240 ns
after each CLK fall, and at the fast crossings pdac1 came before that, so the decoder saw
the previous cycle's code; in the modulator the comparators set qh and ql at pc, which
always leads pdac1. The bench now sets them 140 ns after the fall. With pc falling as
pdac1 rises (fr_clkgen 11 of doc/failures.md), the bench's `meas integ` read the +1 and -1
charges 1,239 ppm apart at ff_hot_lv, where the running integral of the same run (ngspice's
`integ()`, read at the window's ends) reads both 1.47422 pC; the bench now reads the
running integral. The clkgen and dac rows above are from `signoff sim
crossings/crossings.toml clkgen dac` at the four crossings on that block (142 MOSFETs).

## Common-mode loops and start-up

Each OTA has, besides int1's or int2's switched-capacitor CMFB, a continuous-time
common-mode loop within a phase: the output common mode moves cmfb through the CMFB
capacitors (Cc, and Cr in p2), and cmfb drives half of the folding sinks. Copies 3 and 4
of `benches/ota1_ac.sp` and `benches/ota2_ac.sp` break that loop at cmfb, the OTA's
cmfb port on one side and the capacitors' plates on the other, with int1's or int2's
loads of p1 and p2, and measure it by a voltage and a current injection
(`benches/loopgain.py`: 1/(1 + T) = 1/(1 + Tv) + 1/(1 + Ti)). The voltage injection
alone reads the loop about six times high, because Cc drives about 5 pF of sink gates.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| OTA1 CM loop gain, p1 / p2 (dB) | 34.6 / 42.4 | 35.0 / 42.8 | 33.3 / 41.1 | 33.7 / 41.5 |
| OTA1 CM unity-gain frequency, p1 (kHz) | 607 | 557 | 636 | 646 |
| OTA1 CM phase margin, worse phase (deg) | 85.4 | 85.7 | 85.5 | 85.0 |
| OTA2 CM loop gain, p1 / p2 (dB) | 37.6 / 43.1 | 37.8 / 43.2 | 35.4 / 40.9 | 36.9 / 42.4 |
| OTA2 CM phase margin, worse phase (deg) | 76.2 | 76.9 | 76.3 | 75.3 |

Run: `signoff sim signoff/fanrise.toml ota1_ac` and `ota2_ac` at each corner; fr_ota1
extracted (OTA1's figures with the schematic fr_ota1 differ by under 0.5 deg), fr_ota2
schematic. The rows ota1_cm_pm and ota2_cm_pm hold them to 60 deg.

No block of Fanrise is self-biased. fr_bias mirrors the host's IBIAS, and every other
bias (OTA1 and OTA2 with their cascode and replica lines, the trim's divider, the clock
generator's ramp currents) is a mirror of fr_bias's sinks, so no bias has a zero-current
state to leave. What starts from a stored state is the CMFB of both integrators and the
latches; EN low resets them (DR4), and the start-up from EN is shown by cm1_settle,
cm2_settle and the first ten cycles that the conversion bench prints.

## EN-low operating point

op_direct is 1 when Newton finds the whole modulator's EN-low operating point with the
default solver and without gmin or source stepping; the conversion bench solves it in a
run of its own, because its transient uses KLU, which steps gmin there. fr_clkgen alone
converges directly at every corner and crossing since every node of its phase loop has an
EN-low hold (`doc/failures.md`). The whole modulator converges directly at tt, ss_hot and
ss_cold and still steps gmin at ff_cold, where the nodes still moving when Newton gives up
are in fr_trim's divider and the OTA and integrator loops; op_direct stays pending there.

## Mismatch

### Offset and the trim's reach

The offset bench (`benches/offset.py`) gives you OTA1's offset at the modulator input
against the trim code for one mismatch sample, from DC operating points alone. OTA1 with
fr_trim and fr_bias sits in a bench servo that holds the output common mode at VCM
through cmfb and feeds each gate from VCMI minus or plus half the differential output, so
the OTA settles where its output is balanced. The summing-node difference there, times
the noise gain (Cs + Cdac)/Cs read from the netlist's capacitors, is the offset at the
modulator input. One ngspice run solves 13 codes for one sample: mid-code, the seven
segment codes, the four LSB codes and 127; every other code is built from the segments and
the LSB weights, and code 127 checks that prediction within 0.02 mV. `offset_table()` in
that file returns the 128-code table, for the calibration bench to run again for each
seed. The cover margin is the distance from zero to the nearer end of the range between
the offsets at codes 0 and 127; it is negative when the trim cannot cancel the offset.
The row offset_cover holds it at or above 0 for 20 seeds at tt and at ss_hot. From the
same runs, offset_step holds the largest step under mismatch to 0.35 mV, and offset_sense
holds the trim sense (offset at code 127 less code 0) above zero.

Run: `signoff sim signoff/fanrise.toml offset --corner C --samples 20 -j 2`, fr_ota1 and
fr_int1 extracted, fr_trim, fr_bias and fr_dac schematic, with the reference diode of
fr_trim at w = 13.2:

| figure, 20 seeds | tt | ss_hot | ff, 1.62 V, 85 C (crossing) |
|---|---|---|---|
| worst cover margin (mV) | 7.09 (sample 12) | 7.66 (sample 12) | 8.53 (sample 12) |
| largest step (mV) | 0.290 (sample 19) | 0.300 (sample 19) | 0.306 (sample 15) |
| trim sense (mV) | 26.6 to 29.0 | 27.9 to 30.2 | 29.4 to 31.7 |

The crossing ran as `--corner ff_cold --at vdd=1.62 --at temp=85`. With the diode at
w = 12.3 the largest step was 0.307 mV at tt and 0.318 mV at ss_hot and the worst margins
8.00 and 8.62 mV (the same command); the CI run of c790ba8, with the older block, read
0.323 and 0.343 mV.

The DC bench leaves out the charge injection and clock feedthrough of int1's switches.
At nominal models the trim bench, a transient of int1 with its switches, agrees with it at
mid-code within 1 nV, because the two sides cancel, and at the code ends within 0.07 %,
which is OTA1's finite gain (the integrator's 1/(A beta), about 1/(3100 x 0.48)). The part
that switch mismatch leaves was estimated by hand, not simulated: the top-plate switches
(lvt NMOS W = 2, L = 0.15, about 10 mV sigma of Vt) inject about 0.013 fC a side onto 2 pF,
about 6 uV, and with geometry mismatch and the p2 switches some tens of uV, under half a
trim step.

### The trim's unit bench over 20 seeds (DR3)

Run once: `signoff sim crossings/crossings.toml trim_dc --corner ss_hot --samples 20`,
schematic. The largest step over the 20 seeds is 13.85 nA, 1.22 LSB (seed 5; LSB = 2 Iu
from the end points), the per-seed largest step 1.04 to 1.22 LSB; the carry DNL sigma is
0.076 LSB over all 140 carries (0.066 to 0.082 LSB a carry, budget 0.15), the worst single
carry 0.222 LSB; Iu is 5.61 to 5.68 nA.
