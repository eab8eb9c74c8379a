# Fanrise block interfaces

The contract between the leaf cells of `spice/`. Every cell is a hand-written
`.subckt` in `spice/<cell>.spice`; the top `spice/fanrise.spice` wires them.
Supplies are the last two ports of every cell: `VDD VSS`. Helper subcircuits
inside a cell's file carry the cell's name as prefix (`fr_clkgen_inv`), so that
no two files define the same name. No `m=` on an own subcircuit.

## Conventions

- Devices: `sky130_fd_pr__nfet_01v8`, `_nfet_01v8_lvt`, `_pfet_01v8`, `_pfet_01v8_lvt`,
  `sky130_fd_pr__cap_mim_m3_1` (top plate c0 first; C = 2 fF/um2 x (w+0.15)(l+0.15), so
  w = l = 4.85 gives the 50 fF unit). Units are um (the kit sets scale = 1e-6).
- Every MOSFET has `nf ad as pd ps`: for one finger ad = as = 0.29 w, pd = ps = 2 (w + 0.29).
- Wire loads are estimated per net as plain `C` elements named `Cw_<net>` (a few fF,
  "estimated wire load" in the comment); designed capacitors are always cap_mim_m3_1.
- Logic levels are 0 / VDD. A phase `X` comes with its complement `Xb` where a block
  reads both; pc has none.
- The bias: the host sources IBIAS = 1 uA into the `IBIAS` pin. fr_bias mirrors it and
  *sinks* a current from each client's `ibias` port: the client holds a diode-connected
  PMOS (or a PMOS mirror input) from VDD at that port.

## Phases (fr_clkgen), T = 7.8125 us, CLK 50 %

| signal | meaning | EN low (reset) |
|---|---|---|
| p1 | CLK high minus the non-overlap: top plates to VCMI / VCM | 1 |
| p1d | p1, falling 5 to 20 ns later: bottom plates sample | 1 |
| p1x | p1d and not CAL: int1's input sampling switches | 1 if CAL low |
| p1c | p1d and CAL: int1's input short (Cs bottoms to VCM) | 1 if CAL high |
| p2 | CLK low minus the non-overlap: integrate; summation shares | 0 |
| p2d | p2, falling 5 to 20 ns later; inside fr_clkgen only (no block reads it), it times pdac1's fall and the gap before p1 | 0 |
| pc | comparator strobe: rises >= 100 ns after p2 (at ff_cold), falls as pdac1 rises (the SR latches hold the decision; no regenerated StrongARM across the CLK edges) | 0 |
| pdac1 | opens the DAC short: rises after pc plus the comparators' decision, falls with p2d | 0 |
| pdac2 | DAC references in, Cs bottom short in: rises >= 20 ns after pdac1, falls with p2 | 0 |
| rst | EN low, buffered (rstb its complement) | 1 |

Gaps: p2d falls, then 5 to 20 ns, then p1 rises; p1d falls, then 5 to 20 ns, then p2 rises.
Every rising edge in p2 (pc, pdac1, pdac2) lies within 1 us of p2's start at ss_cold.
QH and QL change after pc and are read by the host at the rising edge of CLK.

## Cells and ports

| cell | ports (then VDD VSS) | notes |
|---|---|---|
| fr_bias | ibias vcmi ib1 ib2 ibt ibc | ib1 sinks 1 uA (OTA1), ib2 1 uA (OTA2), ibt 1 uA (trim), ibc 0.5 uA (clkgen); vcmi about 0.45 V, decoupled |
| fr_ota1 | inp inn outp outn cmfb foldp foldn vbcm ibias | PMOS-input folded cascode; input CM = vcmi; output CM set by int1's SC CMFB through cmfb; 16 uA |
| fr_ota2 | inp inn outp outn cmfb vbcm ibias | plain folded cascode; same conventions; 5 uA |
| fr_trim | foldp foldn t6 t5 t4 t3 t2 t1 t0 ibias | steers unit currents into OTA1's fold nodes; offset binary, mid-code 64 |
| fr_int1 | inp inn vcm vcmi tpp tpn sump sumn outp outn cmfb vbcm p1 p1b p1d p1db p1x p1xb p1c p1cb p2 p2b pdac2 pdac2b rst rstb | Cs = 2 pF, Cint1 = 4 pF, SC CMFB; tpp/tpn are Cs's top plates, where the DAC's top plates hang |
| fr_int2 | v1p v1n vcm vcmi sump sumn outp outn cmfb vbcm p1 p1b p1d p1db p2 p2b rst rstb | C2s = 0.2 pF, Cint2 = 0.4 pF, SC CMFB |
| fr_sum | xp xn v1p v1n v2p v2n refp refn vcm outp outn p1 p1d p1db p2 | units of 50 fF: Cx 2, C1 8, C2 8, Cth 1 a side; top plates reset to vcm in p1; in p2 the bottom plates go to vcm |
| fr_cmp | inp inn pc rstb q qb | StrongARM + NAND latch; q = 1 when inp > inn at pc's rise; rstb low clears q |
| fr_dac | qh ql pdac1 pdac1b pdac2 pdac2b p1 p1b vrefp vrefn vcm tpp tpn | Cdac = 2 pF a side; zero level shorts P to N; break-before-make |
| fr_clkgen | clk en cal ibias p1 p1b p1d p1db p1x p1xb p1c p1cb p2 p2b pc pdac1 pdac1b pdac2 pdac2b rst rstb | non-overlapping phases and delays |

## Port details

What each port carries beyond the table above, for the cells whose notes give it.

### fr_bias

```text
Ports: ibias  the host sources 1 uA into it (an NMOS diode here; no start-up state)
       vcmi   about 0.45 V (0.43 to 0.50 V over the four corners), input common mode of
              both OTAs and the top-plate reset level; decoupled here
       ib1 ib2 ibt  each sinks 1 uA (OTA1, OTA2, trim) from a client PMOS diode to VDD
       ibc    sinks 0.5 uA (clkgen)
       VDD VSS
```

### fr_ota2

```text
Ports: inp inn    inputs, common mode at vcmi (0.43 to 0.50 V)
       outp outn  outputs, 0.8 V +- 0.25 V a side; outp - outn = A (inp - inn)
       cmfb       gates of the CMFB half of the folding sinks; cmfb up pulls the output
                  common mode down
       vbcm       replica level: with cmfb = vbcm the output common mode is nominal; the SC
                  CMFB settles the output CM to vcm + (V*(cmfb) - vbcm); the bench prints
                  V*(cmfb) - vbcm as cm_offset_mv: -1.6 to +2.5 mV over the corners,
                  sigma 3 mV under mismatch (tt, 5 seeds)
       ibias      1 uA sunk by fr_bias (ib2) from the PMOS diode here
       VDD VSS
```

### fr_cmp

```text
Ports: inp inn  the summation's floating top plates (~1 pF a side, reset to
                vcm = 0.8 V; one DAC unit is 84 mV there, the threshold 42 mV)
       pc       strobe: precharge while low, decide at the rise
       rstb     low clears the latch (q = 0, qb = 1) while pc is low
       q qb     q = 1 when inp > inn at pc's rise; held while pc is low;
                each drives the DAC decoder (~20 fF) and an output pin
       VDD VSS
```

### fr_ota1

```text
Ports: inp inn    inputs, common mode at vcmi (0.43 to 0.50 V)
       outp outn  outputs, 0.8 V +- 0.25 V a side; outp - outn = A (inp - inn)
       cmfb       gates of the CMFB half of the folding sinks: cmfb up pulls the output
                  common mode down
       foldp foldn  fold nodes: foldp is under outp (drain of the inn device), foldn under
                  outn (drain of the inp device).  Current injected into foldp raises outp:
                  I into foldp acts as +I/gm1 at (inp - inn) (gm1 = 94 uS tt).  The trim's
                  mid-code common-mode current, 0.38 uA a side, is part of the nominal
                  operating point (see the replica); the folding sinks carry 7.4 uA a side
                  against 2.4 uA in each cascode, so the trim's +-0.76 uA never starves them.
       vbcm       replica level: with cmfb = vbcm the output common mode is nominal.  The
                  SC CMFB refreshes its capacitors between (vcm, vbcm) and (out, cmfb), so
                  the output common mode settles to vcm + (V*(cmfb) - vbcm); the bench
                  prints V*(cmfb) - vbcm as cm_offset_mv: -3.4 to +3.6 mV over the corners,
                  sigma 3.3 mV under mismatch (tt, 5 seeds).
       ibias      1 uA sunk by fr_bias (ib1) from the PMOS diode here
       VDD VSS
```

## Signal levels and loads

- OTA1: inputs at vcmi (0.35 to 0.6 V over corners), outputs 0.8 V +- 0.25 V a side.
  p1 configuration: feedback Cint1 = 4 pF to the summing node (only parasitics there,
  beta near 1), load int2's C2s 0.2 pF plus both summations' C1 (0.4 pF each) a side,
  1.0 pF, plus CMFB capacitors. p2 configuration: Cint1 = 4 pF feedback, Cs + Cdac = 4 pF
  from the summing node to ground (beta near 0.48), no sampling load.
- OTA2: p1: feedback Cint2 = 0.4 pF, load both summations' C2 (0.4 pF each), 0.8 pF a side.
  p2: Cint2 = 0.4 pF feedback, C2s = 0.2 pF at the summing node (beta near 0.67).
- CMFB (in fr_int1 and fr_int2): cmfb drives the gates of NMOS current sinks in the OTA;
  cmfb up pulls the output CM down. vbcm is the OTA's own replica level for cmfb; the SC
  CMFB refreshes its capacitors between (vcm, vbcm) and (out, cmfb).
- Trim: about 6 nA units, 3 unary MSBs (7 x 16 Iu) and 4 binary LSBs; each unit goes to
  foldp or foldn; the step at the modulator input is 2 Iu/gm1 x (Cs + Cdac)/Cs.
- Comparator inputs: the summation's floating top plates, reset to 0.8 V, about 1 pF a side;
  one DAC unit is about 84 mV there, the threshold 42 mV; offset sigma <= 10 mV; decision
  < 20 ns at ss_cold, 1.62 V, -20 C.

## Capacitor units and instance names

- fr_int1 and fr_dac: 250 fF units (cap_mim_m3_1 w = l = 11.03). Cs = 8 units a side
  (instances XCSP1..8, XCSN1..8), Cint1 = 16 units a side (XCIP1..16, XCIN1..16),
  Cdac = 8 units a side (XCDP1..8, XCDN1..8). The benches pick Cs and Cdac by their nets
  (tpp to bp, sump to outp), not by these names, which extraction renames.
- fr_int2: C2s 0.2 pF and Cint2 0.4 pF a side from 50 fF units; fr_sum: 50 fF units.

## Calibration logic (rtl/fr_cal.sv)

| port | direction | meaning |
|---|---|---|
| clk | in | the modulator clock, 128 kHz; QH and QL are read at its rising edge |
| en | in | low: reset, asynchronous (cal 0, trim 64, done 0); its rise starts the search two edges later |
| qh, ql | in | the modulator's outputs, y = qh - ql (both high reads as 0) |
| cal | out | high while the search runs: the modulator's inputs are shorted |
| trim[6:0] | out | TRIM[6:0], offset binary, mid-code 64 |
| done | out | rises once the code is held; cal falls on the same edge |

Each step keeps its trial bit when the weighted sum lies below zero. The last kept trial
is the code found and the last dropped one the code above it, so both residuals are known
when the last step ends, and the search takes the one whose weighted sum is nearer zero
(the lower on a tie). It ends on the nearest code at any step, with no extra step.

Parameters: SETTLE_CYCLES (64) before each step's 4096 weighted outputs, HALF_STEP (630,
half a nominal 0.24 mV step in weighted-sum units, 5245 a mV). HALF_STEP only stands in for
code 0's residual, which the search never measures: code 1 is kept over code 0 when its
sum lies below HALF_STEP. The search takes 7 x (64 + 4096) cycles, 0.23 s at 128 kHz.

## Model (model/fr_model.sv)

| port | direction | meaning |
|---|---|---|
| clk | in | one modulator cycle a rising edge |
| en | in | low: the reset of DR4 (v1 = v2 = 0, y = 0) |
| cal | in | high: the input is shorted (the offset stays) |
| trim[6:0] | in | the trim code; the offset comes from the table |
| vin | in (real) | differential input, V |
| qh, ql | out | y = qh - ql, after each rising edge |

The model reads its parameters from the file named by `+model_params=FILE`, one `name
value` a line, and its noise seed from `+model_seed=N`; `model/fanrise_model.py` writes
the file from block simulations at the bench's corner and sample. A missing or repeated
name stops the run.

Each integrator has three levels, in DAC units at its output: `int1_clip` and `int2_clip`,
the OTA's linear range (the model counts the cycles past it), `int1_sat` and `int2_sat`,
the saturated output where the output stops (from ota_swing's sweep to +-2.4 V), and
`int1_hold` and `int2_hold`, the charge that the integrator keeps past its saturated
output and must undo before its output moves back (from the transistors' overload run at
tt). A saturation below its clip or a negative hold stops the run.
