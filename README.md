# Fanrise

Fanrise is a second-order switched-capacitor delta-sigma modulator on SKY130 that
digitises one biopotential channel: 0.5 to 500 Hz at a 128 kHz clock (oversampling
ratio 128), +-0.4 V differential full scale, 1.62 to 1.98 V, -20 to 85 C, with a 3-level
quantizer and a 7-bit trim of its input offset that a state machine sets at power-up.
The loop is the low-distortion feedforward (CIFF) form: the input feeds the quantizer's
summation, so the integrators carry almost only quantization noise.

```
 INP/INN --+--> [int1: Cs, OTA1, Cint1] --v1--> [int2: C2s, OTA2, Cint2] --v2--+
           |          ^  ^ TRIM[6:0] (fr_trim)    |                             |
           |        [DAC: Cdac, 3 levels] <--y----+-- [2 x StrongARM + latch] <-- [sum x2] <-- x, v1, v2, +-Vth
           +-----------------------------------------------------------------------^
 CLK, EN, CAL -> [fr_clkgen] -> p1 p1d p1x p1c p2 pc pdac1 pdac2          QH, QL -> host
 IBIAS -> [fr_bias] -> OTA1, OTA2, trim and clock bias currents, VCMI
```

    v1[n+1] = v1[n] + a1 (x[n] - y[n])     a1 = Cs/Cint1 = 0.5
    v2[n+1] = v2[n] + a2 v1[n]             a2 = C2s/Cint2 = 0.5
    u[n]    = x[n] + 4 v1[n] + 4 v2[n]
    y[n]    = QH - QL = +1 if u > 1/2, -1 if u < -1/2, else 0   (y = +-1 is +-0.8 V at the input)

## Results

| row (limit) | figure | bench, corner |
|---|---|---|
| Mean conversion error at -0.3 V, tt (<= 1.5 % of span) | 0.17 % | conversion, tt |
| Power, tt, 1.8 V, 27 C (<= 150 uW) | 46.9 uW | conversion, tt |
| Mean conversion error at +0.2 V, every corner (<= 1.5 %) | 0 % at all four corners | conversion, 4 corners |
| OTA1 CM settling from EN (<= 20 cycles) | 1 cycle worst (ss_cold), largest deviation once settled 15.8 mV (ss_cold), 6.2 mV at tt | conversion, 4 corners |
| OTA2 CM settling from EN (<= 20 cycles) | 0 cycles at all four corners | conversion, 4 corners |
| Decisions wrong, unresolved or lost (project's row, 0) | 0 at all four corners (+0.2 V) and at tt (-0.3 V) | conversion, 4 corners |
| EN-low operating point found directly (project's row, DR4) | met at tt, ss_hot and ss_cold; unmet at ff_cold (gmin stepping), pending | conversion, 4 corners |
| First OTA DC gain, ss_hot (>= 60 dB) | 69.7 dB | ota1_ac, ss_hot |
| First OTA phase margin, worst of p1, p2 and p2 with floating bottom plates (>= 60 deg) | 65.2 deg worst (ff_cold, floating plates) | ota1_ac, 4 corners |
| Second OTA phase margin (>= 60 deg) | 79.1 deg worst (ff_cold) | ota2_ac, 4 corners |
| OTA1 / OTA2 CM loop phase margin (project's rows, >= 60 deg) | 85.0 / 75.3 deg worst (ff_cold) | ota1_ac, ota2_ac, 4 corners |
| In-band input noise, estimate (<= 30 uVrms) | 18.0 uVrms worst (ss_hot) | noise, 4 corners |
| Trim reach from mid-code (>= 10 mV) | 13.97 mV worst (ss_cold) | trim, 4 corners |
| Largest trim step (<= 0.35 mV) | 0.273 mV worst (ss_hot) | trim, 4 corners |
| Largest trim step under mismatch (project's row, <= 0.35 mV) | 0.298 mV worst (ss_hot, sample 2 of 20) | offset, tt and ss_hot, 20 samples each |
| Trim sense, code 127 less code 0 (project's rows, > 0) | 28.2 mV least on the integrator (ss_cold), 27.5 mV least in the offset table (tt, sample 20) | trim, 4 corners; offset, 20 samples |
| Trim cover margin under mismatch (project's row, >= 0) | 7.41 mV worst (tt, sample 14 of 20) | offset, tt and ss_hot, 20 samples each |
| Model against transistors on the 300-cycle mean code, +0.2 V (<= 0.8 % of span) | 0 % at all four corners (0 % at -0.3 V, tt, printed) | conversion, transistors and model |
| Peak SNDR, 0.5 to 500 Hz (>= 72 dB; stretch 78) | 82.5 dB worst (ss_hot, sample 3 of 3); 82.5 to 83.5 dB | sndr, model, 3 samples at every corner |
| Offset after calibration (<= 0.4 mV; stretch 0.25) | 0.118 mV worst (tt, sample 5) | calibration, transistor offset table and model, 20 seeds at every corner |
| Offset after calibration, nominal sample (project's row, <= 0.4 mV) | 0.00062 mV worst (ff_cold) | calibration, model, no mismatch, 4 corners |
| Whole-modulator run time (DR14; 1,500 iterations a period, 650 MOSFETs) | 2,384 to 2,873 iterations a period, 1.76 to 2.06 ms an iteration, 676 MOSFETs; unmet, pending | conversion, 300 cycles, five points |
| Calibration logic: self-checking bench failures, unknown outputs after reset (0, 0) | 0 of 639 cases (2 listed misses at the top of the reach), 0 | cal_logic, Verilator and Icarus |
| Flow of the calibration logic: route violations; setup / hold slack (5 % derate) | 0; 8.424 / 0.638 ns slow, 9.379 / 0.162 ns fast | flow, sky130hd |
| Drawn core: int1 sampling, odd-order gain difference, +-0.4 V against +-0.04 V (project's row, +-150 ppm) | -2.4 to -10.7 ppm over the four corners (ss_hot worst); ota1_alone_pm 65.0 deg (ff_cold) | int1_sampling, ota1_alone, core extracted |
| Recovery from three times full scale (outside CI) | 12 to 15 cycles (transistors), 11 to 16 (model), tt and ss_hot | overload (`make overload`) |

Run: `.ci/run` in a fresh clone of commit 27f01ab (`signoff run` on signoff/core.toml:
SIGNOFF PASS; on signoff/fanrise.toml: spec 30 of 31 items passed, op_direct missed at
ff_cold and listed in `signoff/pending`, SIGNOFF OPEN; faults 4 of 4 caught). Every row
above is from that run, except the overload row, which is `make overload` on the
netlists of commit 9d71c8a (the same circuits). The CI run of 9d71c8a before it gave the
same figure in every row, but its calibration-logic bench stopped on a parameter file
without the model's new saturation levels (mended in 4e2a720). The CI run of ae0b139
(the conversion and overload benches sharing their event run and decision check)
repeated every figure above in 30 minutes wall and 217 CPU-minutes.
Netlists: fr_ota1 and fr_int1 drawn and extracted (capacitance only) in every bench
that includes them (read in each run folder's cells.spice: conversion, noise, offset,
trim, ota1_ac; signoff's values.csv labels every row "schematic" all the same); the
other blocks from their hand-written schematics, with junction areas and estimated wire
loads, and the wiring between the drawn cells estimated in the top netlist. The drawn
core's own configuration (signoff/core.toml: DRC, LVS, extraction, rows ota1_alone_pm,
int1_fs_odd and int1_fs_even) gave SIGNOFF PASS in the same run.

## Commands

    make          # the main job: the whole modulator at the typical corner, printing its figures
    make test     # the tests: unit tests, the drawn core's GDS, then `signoff run` on each
                  # configuration in signoff/ and the pending list

`make test` is what CI (`.ci/run`) calls; `.ci/run` prints its wall time and the CPU time of
all its processes at the end. The CI run of 27f01ab above took 27 minutes wall and 199
CPU-minutes on the 8 cores, at 1.56 to 1.64 ms an iteration in the conversions (targets
30 minutes and 180 CPU-minutes, dr7_run_time in signoff/pending); that of 9d71c8a on the
same netlists took 33 minutes and 237 CPU-minutes at 1.76 to 2.06 ms, and earlier runs
25 to 38 minutes and 185 to 268 CPU-minutes as the machine's speed varied. On a 2-core
machine 199 to 237 CPU-minutes need at least 100 to 119 minutes: close to the 120.

`make` (the conversion at tt, two 300-cycle runs side by side, then the model on each)
says at its start how long it takes (about 25 minutes) and where each run's progress is
logged. The two tt runs took 22.4 minutes each in the CI run of 661b475 (their run
folders); `make` itself was last timed in a fresh clone of 8a89b87, before the pc change,
at 36 minutes (2,145 s) with other simulations beside it, a run that ended on the lost
decision of doc/failures.md, run time 6. Other targets, outside CI:

| target | what it runs |
|---|---|
| `make layout` | the GDS of fr_ota1 and fr_int1 under build/layout (Magic, the kit's generators; seconds) |
| `make speed` | a 20-cycle conversion at tt, printing seconds, Newton iterations and time points a clock period, milliseconds an iteration and the run's MOSFET count (DR7, DR14) |
| `make switch-ron` | T-gate resistance over the signal range at two crossings |
| `make blocks` | each block's short bench at the four corners |
| `make crossings` | each block's short bench at the four crossings of `doc/corners.md` |
| `make excursions` | the conversion near both full-scale ends at every corner, 300 cycles (R3.2) |
| `make flow` | the calibration logic through the stock OpenROAD flow, results under build/flow |
| `make cal-logic` | the calibration logic's self-checking bench and reset test |
| `make sndr` | the model's SNDR sweep at tt |

To look at the drawn core, `$PYTHON_EXE doc/plots/plot_layout.py build/layout/fr_int1.gds
doc/plots/fr_int1_layout.png` draws a GDS as a PNG (`$PYTHON_EXE` has the klayout module).

## Tools

The project needs ngspice, Magic (with the kit's device generators under `$PDK_ROOT`),
Python 3 with numpy (and pytest for the tests) and the machine's sign-off command
`signoff`, which runs every bench at the corners of the locked limits, checks the drawn
cells' DRC and LVS and extracts them, and judges each figure; read `signoff help`. Its last
line is the verdict: only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything
that failed stands in `signoff/pending`.

The calibration logic's benches use Verilator (the search around the model) and Icarus
Verilog (the reset test); the calibration bench runs fr_cal around the model under Icarus
(it compiles in under a second), and the flow runs OpenROAD-flow-scripts under `$FLOW_HOME` with
Yosys and OpenROAD on sky130hd.

Tcl drives what needs no numerical library: the layout scripts for Magic, the flow
(`flow/run.tcl`) and the benches of the logic and the flow (`benches/cal_logic.tcl`,
`benches/flow.tcl`). Python with numpy stays where the work is numerical: the
measurements, the loop gain, the offset table, the model's parameters from block
simulations, the SNDR's FFT and the calibration and conversion benches; the plots are
Python (matplotlib, outside CI) and the layout plot Python for KLayout.

## Layout of the repository

- `spice/`: one block a file, hand-written subcircuits with the reasons for their sizes;
  `spice/fanrise.spice` is the top. The port contract is `doc/interfaces.md`.
- `layout/`: one Magic Tcl script a drawn cell (fr_ota1, fr_int1).
- `benches/`: ngspice decks, the command benches' drivers and the measurement library
  `benches/fanrise_meas.py`, tested in `tests/`.
- `model/`: the real-number model (SystemVerilog), its Verilator top, and
  `model/fanrise_model.py`, which characterises the blocks into the model's parameters and
  runs the model.
- `rtl/`: the calibration logic (SystemVerilog); `flow/`: its OpenROAD flow script and
  configuration.
- `signoff/`: the configurations (`fanrise.toml` of kind models with every locked row,
  `core.toml` of kind analog for the drawn core), the copy of the locked limits and the
  pending list.
- `crossings/`: configurations for runs outside CI (crossing corners, excursions).
- `tests/`: unit tests, their inputs in `tests/cases/`, and the planted faults in
  `tests/faults/`.
- `doc/`: the block contract, how the benches measure (`benches.md`), the review table (`design_review.rst`), corners, crossings
  and mismatch (`corners.md`), the design failures (`failures.md`) and the datasheet;
  `doc/plots/` holds the datasheet's PNGs beside the scripts that draw them.
