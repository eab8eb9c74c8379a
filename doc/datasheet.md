# Fanrise datasheet (first cut, schematic)

Every figure names its run: the command, the corner and the netlist. "Schematic" means the
hand-written netlists of `spice/` with junction areas and estimated wire loads; no block is
drawn or extracted yet, so no figure here is of an extracted layout. The corners are those
of `signoff/fanrise.limits.toml`: tt (1.8 V, 27 C), ss_hot (ss, 1.62 V, 85 C), ss_cold
(ss, 1.62 V, -20 C), ff_cold (ff, 1.98 V, -20 C). Nominal device models: no mismatch
sample was run for any figure below unless it says so.

## Whole modulator (conversion bench, 300 cycles from EN, trim at mid-code 64)

Command: `signoff sim signoff/fanrise.toml conversion --corner C` (the rows' inputs are
vin = +0.2 V at every corner and -0.3 V at tt, through 10 kohm a pin); netlist: schematic.

Run: `signoff run -j 8 signoff/fanrise.toml` (the CI's sign-off run) in the work tree,
all ten cells as schematics.

| figure | tt, +0.2 V | tt, -0.3 V | ss_hot, +0.2 V | ss_cold, +0.2 V | ff_cold, +0.2 V | limit |
|---|---|---|---|---|---|---|
| mean conversion error (% of span) | 0 | 0.17 | 0 | 0 | 0 | <= 1.5 |
| mean code | 0.2500 | -0.3767 | 0.2500 | 0.2500 | 0.2500 | |
| power from VDD (uW) | 49.1 | 48.6 | 42.9 | 41.2 | 58.6 | <= 150 at tt |
| cm1 / cm2 settling from EN (cycles) | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 1 / 0 | <= 20 |
| EN-low operating point found directly | yes | yes | yes | no (gmin stepping) | no (gmin stepping) | project row |
| OTA1 tail Vsd in the first p2 (mV) | 855 | 851 | 724 | 511 | 947 | DR4 |
| OTA1 largest output excursion from vcm in p2 (mV) | 502 | 493 | 657 | 570 | 559 | DR9, printed |
| reference charge from VREFP a cycle (pC) | 0.52 | 0.47 | 0.56 | 0.62 | 0.36 | <= 1.6 (plan) |
| cycles read with QH = QL = 1 (of 300) | 4 | 4 | 5 | 13 | 6 | printed |
| wall seconds a cycle (up to 8 runs side by side) | 6.5 | 6.9 | 6.1 | 6.7 | 9.0 | plan: 15 min a run |

![conversion at tt](plots/conversion_tt.png)

The plot (doc/plots/conversion_tt.png, drawn by `python3 benches/plot_conversion.py
build/signoff/fanrise/spec/conversion/tt_vin_0.2 0.2 doc/plots/conversion_tt.png` from the
sign-off run above) shows the first 60 cycles at tt, +0.2 V: v1 reaches 0.8 V
differential in the first ten cycles, where decisions were lost, and stays within about
+-0.45 V after; both integrators' CM stay within 7 mV of vcm from EN.

A mean code of exactly 0.25 at +0.2 V is the ideal answer (0.25 x 0.8 V); at -0.3 V the
300-cycle mean carries the end-state term (v1[300] - v1[0]) / (a1 300) of the architecture.
OTA1's output excursion in p2 exceeds the plan's +-0.25 V a side: the transistor loop runs
with larger v1 than the ideal loop, because some decisions are lost (next paragraph); the
model, a later issue, will tell the ideal swing.

Cycles with QH = QL = 1: in about one strobe in ten or twenty the simulator steps over the
0.3 ns strobe edge in one implicit step and lands on the latch's unstable symmetric solution
(la = lb = 0.76 V), which a noiseless simulation then holds for the phase; the comparator
keeps its last decision. A tighter step at the edge removes it at 1.3 to 1.5 times the run
time (doc/failures.md). The loop corrects the lost decisions: the mean code holds.

## Amplifiers (ota1_ac, ota2_ac) and noise

Command: `signoff sim signoff/fanrise.toml ota1_ac ota2_ac noise` at each corner; netlist:
schematic.

| figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| OTA1 DC gain (dB) | 70.9 | 69.7 | 70.7 | 71.3 | >= 60 at ss_hot (extracted) |
| OTA1 PM, worse of p1 and p2 (deg) | 75.9 | 78.0 | 77.6 | 72.3 | >= 60 (extracted) |
| OTA1 current (uA) | 15.9 | 15.9 | 15.6 | 16.1 | budget 16 |
| OTA2 PM, worse of p1 and p2 (deg) | 78.3 | 80.4 | 79.8 | 74.1 | >= 60 |
| OTA2 current (uA) | 5.02 | 4.98 | 4.89 | 5.08 | budget 5 |
| vcmi (V) | 0.445 | 0.427 | 0.500 | 0.458 | about 0.45 |
| In-band input noise, estimate (uVrms) | 17.9 | 18.4 | 15.9 | 17.6 | <= 30 |
| - OTA1 input noise x 2, 0.5 to 500 Hz (uVrms) | 7.7 | 7.8 | 7.7 | 7.7 | |
| - OTA1 sampled wideband (uVrms) | 11.4 | 11.8 | 9.9 | 11.1 | |
| - kT/C of Cs and Cdac (uVrms) | 11.4 | 11.7 | 9.8 | 11.2 | |

The noise is an estimate: ngspice has no periodic noise analysis and its devices are silent
in transient, so the figure is built from `.noise` of OTA1 in int1's p2 configuration
(flicker included) plus the sampled kT/C of the netlist's capacitors (`benches/noise.py`).

## Trim at the modulator input (trim bench)

Command: `signoff sim signoff/fanrise.toml trim --corner C`; netlist: schematic. int1 with
OTA1, the trim and the DAC at zero, inputs shorted; the offset is the drift of v1 a cycle
over a1.

Run: `signoff run -j 8 signoff/fanrise.toml`, schematic.

| figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| reach from mid-code, the smaller side (mV) | 15.35 | 16.41 | 14.77 | 14.63 | >= 10 |
| largest step, from the weights (mV) | 0.270 | 0.287 | 0.258 | 0.268 | <= 0.35 |
| step 64 -> 65 (mV) | 0.243 | 0.260 | 0.235 | 0.229 | |
| measured minus predicted offset at code 127 (mV) | 0.014 | 0.016 | 0.014 | 0.014 | |

Nominal models: the offset at mid-code is about 0 and the steps are the design's; the
mismatch run of the trim (20 seeds) is the block bench's (benches/trim_dc.sp, carry DNL
sigma 0.08 LSB at ss_hot); the trim bench has no sampled row yet.

## Switches (DR5, review case R2.1)

Command: `make switch-ron` (`benches/switch_ron.sp`); T-gate of nfet_01v8_lvt W = 10 with
pfet_01v8 W = 10, worst over 0.5 to 1.1 V:

| corner | lvt NMOS L = 0.15 | lvt NMOS L = 0.5 |
|---|---|---|
| ss, 1.62 V, -20 C | 19.3 kohm | 12.4 kohm |
| ff, 1.62 V, 85 C (a crossing) | 0.80 kohm | 0.94 kohm |

int1's input T-gates are W = 4 with L = 0.5: at most 31 kohm at ss_cold; with the 10 kohm
source and 2.3 pF, tau = 95 ns, and p1 (3.9 us) is 41 tau (Ron C <= phase/15 holds from
0.55 to 1.05 V).

## Block benches (outside CI: `make blocks`, `make crossings`)

`benches/sum.sp`, `benches/cmp.sp`, `benches/trim_dc.sp`, `benches/clkgen.sp` and
`benches/dac.sp` at the four corners; their figures at the time of writing:

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| summation: (outn - outp) for u - 1/2 = -0.18 (mV; equation -18.9) | -18.54 | | -18.63 | -18.52 |
| summation: comparator input CM after sharing (mV) | 799.4 | | 799.6 | 799.3 |
| comparator decision at 1 mV (ns) | 1.50 | 1.91 | 2.45 | 1.27 |
| comparator offset sigma, 20 seeds (mV) | 3.5 | | 3.5 | |
| trim unit current Iu (nA) | 5.66 | 5.64 | 5.64 | 5.65 |
| trim carry DNL sigma, 20 seeds (LSB) | | 0.08 | | |
| clock: p1d lag / gap p1d-p2 (ns) | 10.9 / 10.4 | 12.1 / 11.5 | 15.8 / 15.3 | 9.8 / 9.6 |
| clock: pc after p2 (ns) | 185 | 199 | 201 | 172 |
| clock: last p2 edge (us) | 0.31 | 0.34 | 0.34 | 0.29 |
| clock power (uW) | 2.8 | 2.4 | 2.3 | 3.4 |
| clock: EN-low operating point by plain Newton, alone (default solver and KLU) | yes | yes | yes | yes |
| DAC levels +1 / 0 / -1 at the bottom plates (mV) | 800 / 0 / -800 | same | same | same |

Empty cells were not run.

## Simulation time (DR7)

| run | seconds a cycle | what ran beside it |
|---|---|---|
| `make speed`: 20 cycles, tt, both inputs | 9.1 and 9.3 | the sign-off run's 8 jobs |
| 14-cycle deck at tt (scratch, gear, 100 ns maximum step) | 3.4 | none |
| 14-cycle deck at ff_cold (scratch, same settings) | 6.1 | none |
| 300-cycle runs of the sign-off run | 6.1 to 9.0 | up to 8 jobs |

About 300 accepted time points a cycle at 13 to 19 ms each for 705 MOSFETs (fr_trim 209,
fr_clkgen 154). A 300-cycle run therefore takes 30 to 45 minutes, not the plan's 15; the
sign-off run's spec check took 2722 s on 8 cores. Listed as dr7_run_time in signoff/pending.
