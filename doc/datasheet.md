# Fanrise datasheet

Fanrise digitises one biopotential channel. It is a second-order switched-capacitor
delta-sigma modulator on SKY130 with a 3-level quantizer, a 128 kHz clock and an
oversampling ratio of 128 for the 0.5 to 500 Hz band, and a full scale of +-0.4 V
differential. It runs from 1.62 to 1.98 V and from -20 to 85 C. At power-up a state
machine shorts the inputs, searches a 7-bit trim of the first amplifier and leaves the
input offset within 0.4 mV. You feed it a clock, a bias current and references, and you
read a three-level code every clock.

Every figure here names its run: the command, the corner and the netlist. fr_ota1 and
fr_int1 run extracted from their layouts (capacitance only) in every bench that includes
them; the other blocks are their hand-written schematics with junction areas and
estimated wire loads; "model" means the real-number model with its parameters from
block simulations at the same corner and sample. The corners are tt (1.8 V, 27 C),
ss_hot (ss, 1.62 V, 85 C), ss_cold (ss, 1.62 V, -20 C) and ff_cold (ff, 1.98 V, -20 C).

## Pins

| pin | direction | use |
|---|---|---|
| INP, INN | in | differential input, +-0.4 V full scale about VCM; the bench drives each through 10 kohm |
| VCM | in | 0.8 V, the input and output common mode |
| VREFP, VREFN | in | 1.2 V and 0.4 V: one DAC unit is VREFP - VREFN = 0.8 V at the input |
| IBIAS | in | 1 uA sourced into the pin by the host |
| CLK | in | 128 kHz, 50 % duty; high is the sampling phase |
| EN | in | low: reset with the bias on; high: convert |
| CAL | in | high: the inputs are shorted inside (driven by the calibration logic) |
| TRIM6..TRIM0 | in | the offset trim, offset binary, mid-code 64 |
| QH, QL | out | the output y = QH - QL in {-1, 0, +1}, read at CLK's rising edge |
| VDD, VSS | supply | 1.62 to 1.98 V |

The calibration logic (`rtl/fr_cal.sv`) sits in the digital domain beside the modulator.
Its ports are in `doc/interfaces.md`: it takes CLK, EN, QH and QL, and drives CAL,
TRIM[6:0] and a done flag.

## Operating conditions

| quantity | range |
|---|---|
| supply VDD | 1.62 to 1.98 V |
| temperature | -20 to 85 C |
| clock | 128 kHz |
| input | +-0.4 V differential about VCM = 0.8 V |
| IBIAS | 1 uA |

## Clocking and timing

CLK high is p1, in which int1's capacitors sample the input; CLK low is p2, in which the
integrators take their charge and the summation shares its plates. The comparators strobe
at least 100 ns into p2, the DAC switches after their decision, and QH and QL change early
in p2. The comparators precharge as the DAC starts and hold their decision in their output
latches until the next strobe, so the comparators sit in precharge whenever CLK switches. Read them at the rising edge of CLK: the code read at the end of cycle n is y[n].
A mean code m stands for m x 0.8 V at the input.

## Power-up and calibration

Hold EN low until the supplies, IBIAS and the references are up: every integrator and
latch then sits in a defined reset state. Raise EN. The calibration logic raises CAL
two clock edges later and searches TRIM from the MSB: for each of the 7 bits it waits 64
cycles, weights 4096 outputs with a triangle and keeps the trial bit when the weighted
sum lies below zero; after the last bit it takes the nearer to zero of the last kept and
the last dropped trial, both already measured. After 7 x 4160 cycles (0.23 s) it drops CAL,
holds the code and raises done; from then on the codes are the input's. Pulling EN low
restarts the sequence.

## Results

| row (limit) | figure | bench, corner, netlist | run |
|---|---|---|---|
| mean conversion error at +0.2 V (<= 1.5 % of span) | 0 % at all four corners | conversion, 300 cycles, transistors, int1 and OTA1 extracted | CI run of 27f01ab |
| mean conversion error at -0.3 V, tt (<= 1.5 %) | 0.17 % | conversion, tt, transistors | CI run of 27f01ab |
| power, tt (<= 150 uW) | 46.9 uW | conversion, tt, transistors | CI run of 27f01ab |
| int1 / int2 CM settling from EN (<= 20 cycles) | 1 / 0 cycles worst (ss_cold) | conversion, transistors | CI run of 27f01ab |
| decisions wrong, unresolved or lost (project row, 0) | 0 at every point | conversion, transistors | CI run of 27f01ab |
| model against transistors, mean code at +0.2 V (<= 0.8 % of span) | 0 % at all four corners (0 % at -0.3 V, tt) | conversion, 300 cycles, transistors and model | CI run of 27f01ab |
| peak SNDR, 0.5 to 500 Hz (>= 72 dB) | 82.5 dB worst (ss_hot, sample 3), 82.5 to 83.5 dB, at -1 dBFS | sndr, 3 samples at every corner, model | CI run of 27f01ab |
| offset after calibration (<= 0.4 mV) | 0.118 mV worst (tt, sample 5) | calibration, 20 seeds at every corner, transistor offset table and model | CI run of 27f01ab |
| OTA1 DC gain, ss_hot (>= 60 dB) | 69.7 dB | ota1_ac, extracted | CI run of 27f01ab |
| OTA1 phase margin, worst of p1, p2 and p2 with floating bottom plates (>= 60 deg) | 65.2 deg worst (ff_cold, floating plates) | ota1_ac, extracted | CI run of 27f01ab |
| OTA2 phase margin (>= 60 deg) | 79.1 deg worst (ff_cold) | ota2_ac, schematic | CI run of 27f01ab |
| in-band input noise, estimate (<= 30 uVrms) | 18.0 uVrms worst (ss_hot) | noise, estimate from .noise plus kT/C | CI run of 27f01ab |
| trim reach (>= 10 mV) / largest step (<= 0.35 mV) | 13.97 mV (ss_cold) / 0.273 mV (ss_hot) | trim, transistors, int1 and OTA1 extracted | CI run of 27f01ab |
| largest step under mismatch (project row, <= 0.35 mV) | 0.298 mV (ss_hot, sample 2 of 20) | offset, DC, 20 seeds at tt and ss_hot | CI run of 27f01ab |
| calibration logic: bench failures / unknown outputs after reset | 0 of 639 cases (2 listed misses) / 0 | cal_logic, Verilator and Icarus | CI run of 27f01ab |
| calibration logic through the flow: violations; slack slow, fast | 0; setup 8.424 / hold 0.638 ns slow, 9.379 / 0.162 ns fast | flow, sky130hd, 5 % derate | CI run of 27f01ab |

The EN-low operating point needs gmin stepping at ff_cold (signoff/pending), and a
300-cycle transistor run takes 2,384 to 2,873 Newton iterations a clock period rather than
the planned 1,500 (Simulation time, below).

## Overload recovery

An electrode artifact or a lead-off can drive the input far past full scale. Fanrise
saturates its integrators there and needs no reset: once the input is back within full
scale, the loop returns to its normal pattern by itself within 12 to 15 clock cycles
(94 to 117 us) on the transistors, after 50 cycles at three times full scale (1.2 V).
During the overload the output reads +1 in every cycle. Run: `make overload` (tt and
ss_hot, fr_ota1 and fr_int1 extracted, the rest schematic; the bench is in How the
benches measure, overload.py):

| corner | transistors: cycles (us) | model: cycles (us) | saturated v1 / v2, transistors (DAC units) | model |
|---|---|---|---|---|
| tt | 15 (117) | 11 (86) | 2.11 / 2.09 | 1.94 / 1.95 |
| ss_hot | 12 (94) | 16 (125) | 1.97 / 1.99 | 1.93 / 1.94 |

Leave a margin: plan on 20 cycles (0.16 ms) of codes to discard after an overload.

## Curves

The curves come from one run, `signoff run -j 3 crossings/plots.toml --only spec -v`
(`make plots`, outside CI), with fr_ota1 and fr_int1 extracted and the other blocks
schematic, before the review repairs R4.1 to R4.11 (the plots have not been redrawn since).
It held sndr_peak at 82.4 dB worst (ss_hot, sample 1; 82.4 to 83.4 dB over the four
corners, 2 samples each), offset_cover at 8.48 mV worst and offset_cal at 0.119 mV worst
(tt, 20 seeds).

![SNDR against amplitude](plots/sndr_ss_hot.png)

SNDR against input amplitude at ss_hot, the worst corner, on the model with its noise
and capacitor mismatch from block simulations, beside the same loop with noise and
mismatch off. The peak lies at -1 dBFS, the top of the sweep. In the plots' run the
nominal loop (nominal capacitors and thresholds, no noise or offsets) reached 90.7 dB
there for sample 1; in the CI run of 27f01ab, with the sampling error also off in the
nominal loop, it reached 91.26 to 91.38 dB at ss_hot over the 3 samples, 1.9 dB below
the textbook SQNR of a second-order loop with a 3-level
quantizer at OSR 128 (93.2 dB), because the textbook formula takes the quantization error
as white within half a step while near full scale the quantizer overloads. With noise the
SNDR is about 8 dB lower again, set by the 18 uVrms of in-band noise.

![spectrum](plots/spectrum_ss_hot.png)

The output spectrum at -1 dBFS (ss_hot, sample 1, Hann window, 2^18 points): the tone
at 50.29 Hz and a flat noise floor shaped up above the band. The first bins hold the
offset at mid-code, which the SNDR leaves out.

![trim table](plots/trim_table_tt.png)

The trim's offset at the modulator input against the code (offset bench, tt, seed 1,
DC operating points; `signoff sim signoff/fanrise.toml offset --corner tt --samples 2`,
commit 8a89b87, fr_ota1 and fr_int1 extracted). The circles are the 13 codes that the bench
solves; the other 115 codes are built from the segment and LSB weights. The step at
mid-code is 0.248 mV and the largest 0.262 mV.

![offset before and after calibration](plots/offset_cal_tt.png)

Offset before calibration (at mid-code) and after it, for 20 mismatch seeds at tt
(calibration bench: each seed's offset table from the transistors, then fr_cal around
the model). Before: -6.12 to +4.10 mV; after: 0.119 mV worst, against 0.4 mV.

![conversion at tt](plots/conversion_tt.png)

The transistor conversion at tt, +0.2 V: codes, v1 and v2 over the first cycles after EN
(`doc/plots/plot_conversion.py`). It was drawn from an earlier sign-off run on the
schematic and has not been redrawn since the conversion bench's solver settings changed
(`doc/failures.md`, whole modulator 10).

![fr_int1 layout](plots/fr_int1_layout.png)

The drawn first integrator, fr_int1: the common-centroid array of Cs, Cint1 and the CMFB
capacitors with its dummy ring, and the switches below (`doc/plots/plot_layout.py`).

## Block figures

The tables below come from earlier runs with every block schematic, before fr_ota1 and
fr_int1 were drawn, and they say so. Where a row of the Results table above covers the
same figure, the Results table holds the current one.

## Amplifiers (ota1_ac, ota2_ac) and noise

Command: `signoff sim signoff/fanrise.toml ota1_ac ota2_ac noise` at each corner; netlist:
schematic.

| figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| OTA1 DC gain (dB) | 70.9 | 69.7 | 70.7 | 71.3 | >= 60 at ss_hot (extracted) |
| OTA1 PM, worse of p1 and p2 (deg; since R4.2 the Results table's worst of three configurations, 65.2 at ff_cold) | 75.9 | 78.0 | 77.6 | 72.3 | >= 60 (extracted) |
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

Command: `signoff sim signoff/fanrise.toml trim --corner C`; netlists: fr_ota1 and fr_int1 extracted, the rest schematic. int1 with
OTA1, the trim and the DAC at zero, inputs shorted; the offset is the drift of v1 a cycle
over a1.

Run: the CI run of 27f01ab (fr_trim with its reference diode at w = 13.2, R4.4), fr_ota1
and fr_int1 extracted, the rest schematic.

| figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| reach from mid-code, the smaller side (mV) | 15.03 | 15.55 | 13.97 | 14.86 | >= 10 |
| largest step, from the weights (mV) | 0.259 | 0.273 | 0.239 | 0.255 | <= 0.35 |
| step 64 -> 65 (mV) | 0.248 | 0.256 | 0.233 | 0.241 | |
| measured minus predicted offset at code 127 (mV) | 0.015 | 0.020 | 0.010 | 0.009 | |
| trim sense, code 127 less code 0 (mV) | 30.3 | 31.4 | 28.2 | 30.0 | > 0 |

Nominal models: the offset at mid-code is about 0 and the steps are the design's. Under
mismatch the offset bench (DC, 20 seeds at tt and ss_hot, same run) finds a largest step
of 0.298 mV (ss_hot, sample 2), 15 % under the limit; the carry DNL sigma of the block
bench (benches/trim_dc.sp, 20 seeds at ss_hot) is 0.09 to 0.13 LSB a carry. At the ff,
1.62 V, 85 C crossing the nominal step is 0.291 mV and the sampled one 0.306 mV
(`signoff sim` of the trim and offset benches at ff_cold with `--at vdd=1.62 --at
temp=85`, commit c654912).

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
`benches/dac.sp` at the four corners, schematic. The trim rows come from
`signoff sim crossings/crossings.toml trim_dc clkgen --corner tt,ss_hot,ss_cold,ff_cold` at
commit 5888e3f (the 20-seed carry sigma from the trim_dc bench with `--samples 20` at
ss_hot on the same block), the clock rows from `signoff sim crossings/crossings.toml clkgen
--corner tt,ss_hot,ss_cold,ff_cold` on the block whose pc falls as pdac1 rises (142
MOSFETs); the summation, comparator and DAC rows are the first release's
runs, and those blocks have not changed since (the DAC's phases moved by under 1 ns):

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| summation: (outn - outp) for u - 1/2 = -0.18 (mV; equation -18.9) | -18.54 | | -18.63 | -18.52 |
| summation: comparator input CM after sharing (mV) | 799.4 | | 799.6 | 799.3 |
| comparator decision at 1 mV (ns) | 1.50 | 1.91 | 2.45 | 1.27 |
| comparator offset sigma, 20 seeds (mV) | 3.5 | | 3.5 | |
| trim unit current Iu (nA) | 5.51 | 5.33 | 5.32 | 5.68 |
| trim largest DNL, nominal (LSB) | 0.070 | 0.076 | 0.081 | 0.113 |
| trim carry DNL sigma, 20 seeds (LSB) | | 0.09 to 0.13 | | |
| clock: p1d lag / gap p1d-p2 (ns) | 10.9 / 10.5 | 12.0 / 11.4 | 15.8 / 15.3 | 9.8 / 9.2 |
| clock: pc after p2 (ns) | 185 | 198 | 201 | 172 |
| clock: pc high, strobe to fall (ns) | 85 | 91 | 94 | 80 |
| clock: pc fall after pdac1 rise (ns) | -0.5 | -0.6 | -0.9 | -0.5 |
| clock: last p2 edge (us) | 0.32 | 0.34 | 0.34 | 0.30 |
| clock power (uW) | 2.7 | 2.3 | 2.2 | 3.3 |
| clock: EN-low operating point by plain Newton, alone (default solver and KLU) | yes | yes | yes | yes |
| DAC levels +1 / 0 / -1 at the bottom plates (mV) | 800 / 0 / -800 | same | same | same |

Empty cells were not run.

## Simulation time (DR7)

A 300-cycle transistor run (676 MOSFETs, 658 before R4.8; the extracted fr_ota1 now
holds its sink array's dummies, 26 devices with every terminal on VSS) takes 2,384 to 2,873 Newton iterations a clock
period at the five points, at 1.56 to 1.64 ms an iteration in the CI run of 27f01ab (27
minutes wall, 199 CPU-minutes; 1.76 to 2.06 ms, 33 minutes and 237 CPU-minutes in that of
9d71c8a on the same netlists). Earlier CI runs on the netlists before R4.1 to R4.11 took
25 to 38 minutes and 185 to 268 CPU-minutes as the machine's speed varied (1.58 to 2.55
ms an iteration); the iteration and CPU targets stay in dr7_run_time in signoff/pending.
The model's
parameters take about 40 s of block simulations a run, and the model itself runs 2^18
cycles in about 1.5 s under Verilator.
