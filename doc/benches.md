# How the benches measure

This guide collects what the command benches do and print, so that you can read a
figure back to its measurement. The source files themselves open with a title only.

## conversion.py

conversion: the whole modulator on transistors for N cycles from EN, at one corner.

A command bench of signoff (signoff/fanrise.toml): it writes an ngspice deck that
includes $SIGNOFF_HEADER, $SIGNOFF_NETLIST and the top spice/fanrise.spice, feeds
the row's DC input (SIGNOFF_VIN, differential) through 10 kohm a pin, keeps the trim
at mid-code 64, starts with EN low (the reset with the bias on, DR4), and runs two
transients. A short one of 2 cycles, with breakpoints every 3 ns from 110 to 440 ns after
each CLK fall and every 2 ns over the 32 ns after each CLK edge, finds the rising edges of
pc, pdac1 and pdac2 after CLK falls at this corner (its cycles must agree within 1 ns).
The long one forces time steps only in windows about them, every 6 ns over pc - 45 to
pc + 25 ns and over pdac1 - 25 to pdac2 + 25 ns, and every 4 ns over the 32 ns after each
CLK edge; the bench fails if any rising edge of pc, pdac1 or pdac2 in any cycle falls
outside its window, or pc's fall (which comes as pdac1 rises) outside the DAC window.
It prints:
  error_pct          |mean(y) x 0.8 V - vin| / 0.8 V x 100, over the N cycles
  invalid_codes      cycles read with QH and QL both high (decoded as 0, as fr_dac does)
  power_uw           mean power from VDD (IBIAS's 1 uA included) over the N cycles
  cm1_settle_cycles  cycles after EN until OTA1's output CM stays inside vcm +- 20 mV
  cm2_settle_cycles  the same for OTA2
  ota1_tail_vsd_mv   OTA1 tail device Vsd in the first p2 (DR4)
  ota1_exc_p2_mv     OTA1's largest output excursion from vcm during p2 (DR9)
  y_cycle_K, v1_cycle_K_mv, v2_cycle_K_mv   the first 10 cycles (DR6)
  v1_diff_max_mv, v1_side_min_v, v1_side_max_v, cm1_dev_max_mv (and v2, cm2)
                     each integrator's differential peak, its sides' extremes at the ends
                     of the phases and its CM deviation once settled (R3.2)
  decision_errors    strobes whose latched code disagrees with the comparator's input
                     (beyond +-2 mV), has not resolved 20 ns after the strobe, or
                     is left by QH or QL before the next strobe (R3.1)
  latch_mid_ns       time that QH or QL spend between logic levels, edges excluded
  ref_charge_pc      charge from VREFP per cycle (reported apart from power)
  pc_ns, pdac1_ns, pdac2_ns   the short run's edge times after CLK falls
  edges_outside_windows       edges of the long run outside their windows (0, or the
                              bench fails)
  edge_drift_ns      largest distance of a long-run edge from the short run's time
  sec_per_cycle      wall time of the one-thread transient per clock period (DR7)
  iterations_per_cycle, points_per_cycle   Newton iterations and time points (accepted
                     and rejected) of the transient per clock period, from `rusage all`
                     (DR14), over every period of the transient, the 3 of reset and
                     enable included
  ms_per_iteration   transient analysis time per Newton iteration
  load_share         share of the transient's time spent loading devices
  mosfets            MOSFETs of the whole modulator in the run's netlist, flattened
  op_direct          1 when Newton found the operating point with EN low directly, 0 when
                     it needed gmin or source stepping (DR4; a row of signoff/fanrise.toml)
Exits non-zero when the simulation fails, its output can't be read, or the operating
point fell back to a transient one (that leaves latches undefined).
Environment: SIGNOFF_* from signoff; FANRISE_CYCLES (default 300) for shorter runs;
FANRISE_WINDOW_STEP_NS and FANRISE_EDGE_STEP_NS (default 6 and 4) for run-time trials
outside CI.

## trim.py

trim: the 7-bit trim measured at the modulator input (DR2), at one corner.

A command bench of signoff.  The deck holds fr_bias, fr_clkgen, fr_int1 with fr_ota1,
fr_trim and fr_dac, loaded by fr_int2 with fr_ota2 and both fr_sum (the next stages),
with CAL high (int1's input shorted to vcm) and the DAC's qh = ql = 0 (DAC at zero).
From EN, int1 integrates only its own offset: v1 moves by a1 x Vos a cycle, Vos being
the offset at the modulator input, a1 = Cs/Cint1 read from the netlist's capacitors.
Measured codes: mid-code 64, the unary segments 0, 16, ..., 112, the LSB codes 65, 66,
68, 72, and 127.  Steps come from the weights (fanrise_meas.trim_offsets): the segment
offsets plus the four LSB weights give all 128 codes; 127 is measured as a check.

One transient from EN, with no reset between codes: the trim pins step through the codes
(PWL sources through the same 1 kohm, 2 ns edges) in the order 64, 0, 127, 16, 112, 32,
96, 48, 80, 65, 66, 68, 72, whose offsets alternate in sign and keep v1 between -37
and +10 mV (tt and ss_hot).  Mid-code is read at cycles 2 to 4 after EN; each later code steps 100 ns after
the last reading of the code before, is left one cycle to settle (the step kicks v1 once,
by about the change of offset), and is read over the next two cycles: 40 cycles in all,
against 13 runs of 8.85 cycles before.  The drift is the least-squares slope of v1 at the
end of p1 over the three readings; a code whose two steps of v1 differ by more than
2e-3 of the drift plus 0.5 uV has not settled and fails the bench.

OTA1's finite gain leaks v1 by about 3e-4 a cycle (3.0e-4 at tt, read from the drift's
fall as v1 grows), so a drift read at a mean v1 reads low by 3e-4 x v1 / a1 at the input:
27 uV at code 0 in the earlier bench of 13 separate runs (v1 up to -61 mV), less in this
one.  At tt the two benches agree at every code within 0.6 uV once that leak is counted
("Design failures", Trim bench).

Prints (mV at the modulator input): offset_mid_mv, offset_CODE_mv, span_mv (the smaller
reach from mid-code), step_max_mv, step_mid_mv (64 -> 65), check127_mv (measured minus
predicted at 127), trim_sense_mv (the measured offset at code 127 less that at code 0,
signed: positive when the offset rises with the code, as fr_cal expects; the offset bench
prints the same figure from its DC table, and the rows trim_sense and offset_sense hold
both above zero).  Exits non-zero on a failed simulation, unreadable output or an
unsettled code.

## noise.py

In-band input-referred noise of Fanrise's first integrator: an ESTIMATE.

ngspice has no periodic noise analysis, so the figure is built from a .noise run
of OTA1 in int1's p2 configuration (flicker included) plus the sampled kT/C:

  1. OTA1 input noise over 0.5 to 500 Hz (the .noise input-referred spectrum at the
     OTA's differential input), times the noise gain g = (Cs + Cdac)/Cs = 2: an offset
     or slow noise vn at the summing node moves (Cs + Cdac) vn of charge per cycle,
     that is g vn at the modulator input (Cint1 and Cp do not count at low frequency).
  2. OTA1 sampled wideband noise: the differential summing-node noise of the closed p2
     loop, integrated from 500 Hz up, is what the top plates leave behind at the end of
     p2; sampled at fs it folds flat over fs/2, so 1/OSR of it lands in band:
     g^2 P_sum / OSR.  (Its in-band part is also in term 1: counted twice, a
     conservative error well under 1 %.)
  3. kT/C of Cs and Cdac, sampled twice a cycle on both sides: 4 k T (Cs + Cdac) /
     (Cs^2 OSR), OSR = 128.

Cs, Cdac and Cint1 are read from the netlist under test ($SIGNOFF_NETLIST): the
cap_mim_m3_1 instances from tpp to bp and from sump to outp in subckt fr_int1 and from
tpp to bp in subckt fr_dac, found by their nets (an extracted netlist renames them).
Their values at the corner come from the kit's model, measured in the same ngspice run
(an AC probe on copies of the units); the nominal 2 fF/um2 (w + 0.15)(l + 0.15) is
printed beside them.  If any of these capacitors is missing the script fails.

Environment (set by `signoff`): SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR,
SIGNOFF_VDD, SIGNOFF_TEMP, SIGNOFF_VCM, SIGNOFF_IBIAS.  Prints `name = number`
figures, ending with vn_inband_uv; exits non-zero on any failure.

## int1_sampling.sp

A deck of signoff/core.toml on the drawn fr_int1 and fr_ota1 (extracted), for review case
R2.1. One fr_int1 with fr_ota1 sits among the modulator's own fr_bias and fr_trim at code 64
(their schematics, through the configuration's spice.include), so VCMI, the OTA's bias and
the fold currents follow the corner and the mismatch sample. The DAC's capacitors hang at
zero on the top-plate nodes and the next stages' sampling load is 1 pF a side. The input
comes through 10 kohm a pin.

Four cycles of 9.38 us take one sample each, of +0.04, -0.04, +0.4 and -0.4 V. Each cycle
opens with a 1.5 us reset in p1 while the input holds the opposite level, then the input
steps and is sampled for 3.87 us (the modulator's p1), so the input T-gates carry a step of
twice the level into Cs. A cycle's step is v1 at the end of p2 less v1 at the end of p1,
which drops what the reset leaves behind. With G the step over a1 = 0.5 times the input
difference:

  odd_ppm    (G(+-0.4 V) / G(+-0.04 V) - 1) x 1e6, the row int1_fs_odd at every corner
  even_ppm   (steps at +0.4 and -0.4 V less steps at +0.04 and -0.04 V) / (a1 x 0.4 V)
             x 1e6, the row int1_fs_even over 10 mismatch samples at tt (a nominal run
             is symmetric and holds it near zero)
  gain_small, gain_large   G at each level (Cs/Cint1 of the netlist against 0.5)
  track_ppm  how far Cs's bottom plates are from the input pins at the end of the +0.4 V
             sample
  settle_ppm the last 1.5 us of v1 in that cycle's p2
  vcmi_mv    fr_bias's VCMI at that time

Both rows allow +-150 ppm. A term d gives a harmonic near d/4 at full scale, so 150 ppm is
-88.4 dBc, 10 dB under the 78 dB stretch SNDR. The deck takes about 13 s at one corner.

## sndr.py

The model runs a coherent tone near 50 Hz over 2^18 cycles at a sweep of amplitudes up
to -1 dBFS, with its parameters from block simulations at the corner and sample
(`model/fanrise_model.py`). A window and an FFT give the SNDR over 0.5 to 500 Hz. It
prints peak_sndr_db and the amplitude of the peak; the peak of the nominal loop (nominal
capacitors and thresholds, with noise, offsets and the sampling error off, and the
corner's OTA gains and output ranges kept) beside the textbook SQNR of the loop; for -1
and +1 dBFS the peaks of v1 and v2 against each OTA's range, the largest u and the count
of overloads (DR8); and each quantizer threshold split into its two parts (R4.11): the
summation's own threshold (sum_h_th_sum, sum_l_th_sum, in DAC units at x) and the
comparator's offset at its own input (cmp_h_vos_mv, cmp_l_vos_mv), from the first and
widest threshold ramp, where the summation's output is a straight line in x. In the CI
run of 27f01ab the nominal loop peaked at -1 dBFS with 91.24 to 92.01 dB over the four
corners and three samples, against a textbook SQNR of 93.2 dB at that amplitude.

## calibration.py

For one mismatch sample, the offset bench's transistor run gives the trim's table of
offset against code, and the block simulations the rest of the model's parameters. Then
fr_cal runs around fr_model under Icarus Verilog until done. It prints offset_before_mv (the
offset at mid-code), offset_after_mv (the magnitude at the code found, the row's figure),
offset_after_signed_mv and the code.

Two rows read offset_after_mv: offset_cal on 20 mismatch seeds at every corner, and the
project's offset_cal_nominal on the nominal sample (no mismatch) at every corner, 4 runs,
which the planted fault trim_steer_swap aims at. On the nominal sample the offset at
mid-code is microvolts (0.63 uV at tt), so the bench lists the figure in as_printed.

The quantizer thresholds (sum_h_th, sum_l_th) come from both fr_sum and fr_cmp pairs in
one deck, x ramped through each threshold, one strobe every 250 ns, in three passes of
one run each: 21 strobes over +-0.2 V at x about the nominal thresholds (19 mV apart),
15 over +-14 mV (1.9 mV) and 13 over +-3 mV (0.46 mV) about the result before. Each
threshold is the midpoint between the last strobe of one decision and the first of the
other. The summation weights come from the simulator's capacitor values in the same
decks. The decks keep reltol 1e-4: at the default the decisions scatter about the
threshold and no split is found. A pass whose threshold falls outside its ramp fails the
bench.

## cal_logic.tcl

Builds the self-checking bench of fr_cal around fr_model under Verilator and runs the
cases of `tests/cases/cal_cases.txt`, then the reset test under Icarus. It prints
failures and reset_unknown_outputs.

A model case gives the offset at mid-code and the step of a linear trim table, and passes
when the search ends on the code whose residual lies nearest zero (within 2 uV of it, for
ties); a sweep stands for one model case every by_mv. A pattern case feeds fr_cal outputs
in place of the model: one output of weight |value| in every step (single), every output
(all), or one output a step whose weighted sums, bits 6 to 0, are given (sums), and it
passes on its expect_code. Each step's keep or drop and the final rounding are checked
against the bench's own weighted sums. A case marked miss=1 is a listed miss: it may end
on another code without counting as a failure (it still fails on a broken sequence), and
the bench prints it, and any listed miss that passes, by name, with listed_misses.

## flow.tcl

Runs `flow/run.tcl` (the stock OpenROAD flow on sky130hd), then reads the routed design
with one corner loaded at a time, slow and then fast, with the 5 % derate. It prints
route_violations and the setup and hold slack at each corner.

## overload.py

Outside CI (`make overload`, crossings configuration, tt and ss_hot, fr_ota1 and fr_int1
extracted). The whole modulator takes +0.2 V for 30 cycles, three times full scale
(1.2 V) for 50 cycles, then +0.2 V for 120 cycles; each step comes in the p2 before a
cycle's sampling. The transistor run uses the conversion bench's deck, breakpoint windows
and decision check; the model, with its parameters from block simulations at the same
corner, takes the same input a cycle. For each it prints the recovery in cycles and
microseconds: the cycles after the step back until v1 and v2 (at the end of p1, in DAC
units) stay within 1.5 times their normal peaks, taken over cycles 10 to 29 and the run's
last 60 cycles; the normal and overload peaks of v1 and v2, and the mean code's error over
the last 60 cycles (one code in 60 is 1.7 %). The per-cycle states go to
transistor_states.txt and model_states.txt in the run folder.

## The block decks

Each block has a plain ngspice deck in `benches/` that `make blocks` and `make crossings`
run at the corners and the crossings. A deck opens with its title and the hazards you
would not expect; what it drives and prints is here.

### cmp.sp

One fr_cmp on the summation's floating top plates: decision time at +-1 mV, kickback, and the offset from two slow ramps.

```text
The inputs are the summation's floating top plates: 20 cap_mim_m3_1 units of
50 fF a side (w = l = 4.85), top plate on the comparator, reset to vcm by the
summation's own T-gate (lvt NMOS w=1 l=0.5 with pfet w=1 l=0.15) through
1 kohm; after the reset the bottom plates (driven through 1 kohm) move and the
top plates follow. pc comes from a 2 ns pulse through two inverters of kit
devices. q and qb carry 20 fF (DAC decoder gates) and 100 fF (pin) each.
Strobe period 100 ns, pc high 40 ns. Each pass runs this timeline:
  0-30 ns     reset top plates (p1) and the latch (rstb low)
  35 ns       bottom plates at vc + ks vstep (differential): ~+1 mV past vc
  50 ns       strobe 1 (q rises if the input is above the threshold)
  100-130 ns  reset top plates; 135 ns: vc - ks vstep
  150 ns      strobe 2 (q falls)
  200-230 ns  reset top plates and the latch; from 235 ns the bottom plates
              ramp the differential from vc - vw to vc + vw over nst strobes
              (strobes at 250 + 100 k ns) with the top plates floating
Pass A: vc = 0, vw = 50 mV, 200 strobes (0.5 mV a strobe): coarse offset.
Pass B: vc = A's threshold (bottom-plate volts), vw = 0.5 mV, 50 strobes
  (0.02 mV a strobe): the offset vos_mv, the differential at the comparator
  at the mean of the first strobe that sets q and the one before (+-0.01 mV).
Pass C: vc = B's threshold, only the first 300 ns: +-1 mV of overdrive past
  the comparator's own threshold, so every mismatch sample is timed alike.
Figures (pass C unless said): t_pos_ns, t_neg_ns, t_decide_ns (the larger;
pc at mid-supply to the later of q and qb at mid-supply), vin_pos_mv /
vin_neg_mv (overdrive at the strobe: differential less vos), kick_mv (largest
excursion of either input while pc is high, from 2 ns after the strobe),
kick_peak_mv (the same with the edge's sub-ns spike, which this bench's 1 kohm
bottom-plate drivers shape), kick_diff_mv (largest excursion of the
differential while pc is high, regeneration included), kick_resid_mv
(differential left after the precharge), vos_mv (pass B), vos_coarse_mv
(pass A), energy_fj (one strobe cycle in which q and qb toggle, 120 fF loads
included, from the cell's own supply), power_nw
(that energy at 128 kHz), i_static_na (the larger supply current at rest:
pc low at the operating point, pc high late in strobe 2; leakage).
```

### clkgen.sp

The clock generator alone, from host-like CLK, EN and CAL, with its outputs loaded by the gates they drive. It prints the phases' gaps and p2 delays, edges, power and the EN-low state.

```text
CLK 128 kHz, 50 %, 1 ns edges through 1 kohm (host driver); EN and CAL host
levels through 1 kohm; the 0.5 uA that fr_bias sinks from ibias as a current
sink {ibias}/2 with 50 fF of line capacitance. Outputs loaded by the switch
gates that they drive (estimates from the interface's loads); p2d is internal,
read as xdut.p2d. 10-90 % edges of p1x, p2, pc, pdac1, pdac2 (and complements)
in cycle 1, of rst and rstb at EN's rise.
Timeline: CLK rises at 0.5 us + k T, falls at 4.40625 us + k T (T = 7.8125 us).
CAL high 1.0 to 1.6 us while EN is low (EN-low state with CAL high); EN rises
at 2.0 us, during CLK high. Edges are measured in the p2 of cycle 1
(12.219 to 16.125 us) and of cycle 3 (27.844 to 31.75 us); power over cycles 1 to 3.
```

### dac.sp

The 3-level DAC driven by fr_clkgen, against stand-ins for int1's top plates and a latch. It prints the levels, settling, charge into the summing node and break-before-make margins.

```text
Top plates: each side carries Cs stand-in of 8 units (2 pF) to ground, so 4 pF
(8 + 8 units) in all, and goes through T-gates (p1 and p2, as in int1) to a 0.45 V
source (100 ohm) that stands in for int1's summing node and vcmi.
References and vcm from the host through 100 ohm. Phases from fr_clkgen with the
clkgen bench's loads. qh / ql from a latch stand-in (1 ns edges, 1 kohm), set
140 ns after each CLK fall: inside p2 and ahead of pdac1 at every corner and
crossing (at 240 ns, pdac1 of the fast crossings came first);
y in the p2 of cycles 0..6: +1 +1 0 0 -1 -1 +1.
CLK rises at 0.5 us + k T, falls at 4.40625 us + k T (T = 7.8125 us); EN rises at 2 us.
p2 of cycle k: 4.40625 + k T to 8.3125 + k T.
Prints: bottom-plate differential 2 ns before the end of p2 at each level
(v_pos_mv, v_zero_mv, v_neg_mv, and after a change), settle_0p1pct_ns (pdac2's
rise to 0.1 % of full scale), settle_err_uv (end of p2 against +-(vrefp - vrefn)
and 0), differential charge into the summing node in p2 (q_pos_pc, q_zero_fc,
q_neg_pc, q_asym_ppm), break-before-make margins (bbm_open_ns, bbm_close_ns; a
switch counts as conducting once its NMOS gate is above 0.3 V or its PMOS gate
below VDD - 0.3 V), overlap_ns (time that the short and a reference switch
conduct together, plus 3.9 us for every reference switch that turns on where it
must stay off), ref_charge_pc (largest charge from one reference in one cycle).
```

### sum.sp

One fr_sum against its charge-sharing equation.

```text
x = +0.1 V, v1 = +0.05 V, v2 = -0.02 V differential about vcm; references of the H
instance (refp = vrefn, refn = vrefp).  Expected (outn - outp) after p2:
  (Cx/Ctot)(x + 4 v1 + 4 v2 - 0.4) = (2/19)(0.1 + 0.2 - 0.08 - 0.4) = -18.9 mV
less the attenuation of the top-plate wiring and switch junctions.  top_cm_mv: the
comparator's input CM after sharing (0.8 V nominal).
Phases from sources through 100 ohm with 2 ns edges: p1 0..3.9 us, p1d 10 ns later,
p2 from 3.93 us.
```

### ota2_ac.sp

OTA2's differential and common-mode loop gains in int2's p1 and p2 configurations, its DC gain and idle current.

```text
Two copies, each with its own fr_bias (ib2 feeds the OTA): copy 1 in int2's p1
configuration, copy 2 in p2.  Loads from cap_mim_m3_1 50 fF units (w = l = 4.85, as fr_int2):
  p1: Cint2 = 8 units (0.4 pF) from each output to its summing node (only parasitics there);
      load = both fr_sum C2 = 16 units (0.8 pF) a side; CMFB Cc = 4 units a side to cmfb.
  p2: Cint2 = 8 units feedback; C2s = 4 units (0.2 pF) from the summing node to the
      top-plate side (bottom plates shorted P to N: AC ground for the differential loop);
      CMFB Cc 4 units + Cr 2 units a side to cmfb; no sampling load.
Bench-only ideal elements (never in a cell): the host's IBIAS; a DC servo for the output
common mode (Bcm on cmfb through 1e15 H); a DC servo for the differential operating point
(summing nodes and gates fed through 1e15 H from vcmi -+ (outp - outn)/2); the loop break at
the OTA gates (each gate fed for AC through 1 F from vinj = +-1/2, its summing node left
on the real network).  T = -(v(sump) - v(sumn)) / (v(gate inn) - v(gate inp)); the summing
node misses the OTA's gate capacitance, so T reads a little high (PM pessimistic; see
ota1_ac.sp for the comparison with an exact two-injection measurement).
dc_gain_db: -(v(outp) - v(outn)) / vinj at 0.1 Hz, the worse copy.
cm_gain_db, cm_gain: output common mode / cmfb at 0.1 Hz (second AC run, copy 2), in dB
and signed (negative: cmfb up pulls the common mode down).
cm_offset_mv: V*(cmfb) - vbcm of copy 2, the output CM error that int2's SC CMFB leaves.
vos_mv: input-referred offset of copy 2, read as outp - outn under the unity DC servo.
Copies 3 and 4 repeat copies 1 and 2 with the gates on the summing nodes (no
differential break) and the common-mode loop broken at cmfb: the OTA's cmfb port on
cm3 / cm4, the CMFB capacitors' plates on cc3 / cc4, a series voltage injection
between them and a current injection into cc, one run each (double injection,
benches/loopgain.py): cm_loop_p1_db and _p2_db at 100 Hz, cm_ugf_*_hz, cm_pm_*_deg
and cm_pm_deg, the worse.
vcmi_v: fr_bias's vcmi.  i_ota_ua: OTA2's supply current at the operating point.
```

### ota1_ac.sp

OTA1's differential loop gain in three configurations of int1 (p1, p2, and p2 before pdac2 with the bottom plates of Cs and Cdac floating), its common-mode loop in p1 and p2, its DC gain, CM gain and offset.

```text
Three copies, each with its own fr_bias: copy 1 in int1's p1 configuration, copy 2 in p2,
copy 5 in p2 before pdac2 (p2float).
Loads from cap_mim_m3_1 250 fF units (w = l = 11.03, as fr_int1 and fr_dac):
  p1: Cint1 = 16 units (4 pF) from each output to its summing node (only parasitics
      there, beta near 1); load = int2's C2s + both fr_sum C1 = 4 units (1.0 pF) a side;
      CMFB Cc = 2 units a side from output to cmfb (Cr is on refresh in p1).
  p2: Cint1 = 16 units feedback; Cs + Cdac = 16 units (4 pF) from the summing node to
      the top-plate side (bottom plates on low-impedance sources: AC ground here);
      CMFB Cc 2 units + Cr 1 unit a side to cmfb; no sampling load.
  p2float: as p2, but Cs (8 units) and Cdac (8 units) each end on a floating bottom
      plate: from p2's start to pdac2 Cs's plates are open (and Cdac's between pdac1
      and pdac2 when y is not 0), so the feedback factor is 0.93 to 0.96 with p2's
      light load.  Bottom-plate parasitics to ground: Cs 60 fF a side (the drawn
      fr_int1 extracts 78 fF to VSS, 33 fF to the other plate and 75 fF to the
      outputs: 60 fF is a floor), Cdac 95 fF (fr_dac is not drawn: its array as Cs's
      plus its switches).  Fewer fF raise the feedback factor: the figure is a bound.
Wiring between the cells (spice/fanrise.spice's estimates, the same in every copy):
  s1p 7 fF, s1n 3 fF, foldp and foldn 2 fF each plus fr_trim's own 5 fF, cmfb 15 fF,
  vbcm 10 fF.
Bench-only ideal elements (never in a cell):
  - the host's IBIAS as a current source; the trim's mid-code common-mode current
    (64 units a side at code 64, as fr_trim: 0.381 uA into each fold node);
  - a DC servo for the output common mode: Bcm drives cmfb through LCM = 1e15 H
    (a short at DC, open above a few mHz), so cmfb's small-signal node is the OTA's own;
  - a DC servo for the differential operating point: each summing node and each gate
    is fed through 1e15 H from vcmi -+ (outp - outn)/2, a unity DC feedback that
    keeps the outputs at the DC solution and is open for AC;
  - loop break at the OTA gates (large L / large C): each gate is fed for AC through
    1 F from vinj (+-1/2), while its summing node stays on the real network.
    T = -(v(sump) - v(sumn)) / (v(gate inn) - v(gate inp)).  The summing node misses
    the OTA's own gate capacitance (W = 280 pair), so T reads high: against an exact
    two-injection (voltage and current) measurement of the same loop, p1 shows a 28 %
    higher unity-gain frequency and a PM 3 to 4 deg lower (tt 75.9 vs 79.0 deg, ff cold
    72.3 vs 76.3); p2 agrees within 0.3 deg; p2float, with beta near 1 as in p1, should
    read low as p1 does (not measured).  The figure printed is the pessimistic one.
dc_gain_db: -(v(outp) - v(outn)) / vinj at 0.1 Hz (the loads are open there, the
1e15 H chokes are 6e14 ohm), the worst of the three copies.
cm_gain_db, cm_gain: second AC run, vinj off, 1 V AC on cmfb of copy 2 through 1 F:
output common mode / cmfb at 0.1 Hz, in dB and as a signed real number (negative:
cmfb up pulls the common mode down); documented in fr_ota1.
cm_offset_mv: V*(cmfb) - vbcm at the DC solution of copy 2, the output common-mode
error that int1's SC CMFB leaves (it settles to vcm + V*(cmfb) - vbcm).
vos_mv: input-referred offset of copy 2, read as outp - outn under the unity DC servo.
pm_p1_deg, pm_p2_deg, pm_p2float_deg and ugf_*_hz for each copy; pm_deg, the worst of
the three.
Copies 3 and 4 repeat copies 1 and 2 with the gates on the summing nodes (no
differential break) and the common-mode loop broken at cmfb: the OTA's cmfb port on
cm3 / cm4, the CMFB capacitors' plates on cc3 / cc4, a series voltage injection
between them and a current injection into cc, one run each (double injection,
benches/loopgain.py): cm_loop_p1_db and _p2_db at 100 Hz, cm_ugf_*_hz, cm_pm_*_deg
and cm_pm_deg, the worse.
vcmi_v: fr_bias's vcmi.  i_ota_ua: OTA1's supply current at the operating point.
```

### trim_dc.sp

fr_trim alone: the differential fold current at every code, its unit, steps, carries and linearity.

```text
Unit bench only: voltage sources at 0.3 V stand in for OTA1's fold nodes
(drains of its PMOS pair and NMOS folding sinks, 0.2 to 0.45 V). The trim
sources its currents into them; I(foldp) and I(foldn) are read in the sources.
The code is swept 0..127 as one DC sweep; the host pins t6..t0 follow it at
0 / VDD through 1 kohm (pin driver). fr_bias is a 1 uA sink from ibias.
Figures (differential current D = I(foldp) - I(foldn), nA):
  i_unit_na      (D(127) - D(0)) / 254: the unit Iu (one code = 2 Iu of D)
  step_max_na / step_min_na   largest / smallest D(c+1) - D(c)
  span_pos_na = D(127) - D(64), span_neg_na = D(64) - D(0), mid_na = D(64)
  dnl_max_lsb, inl_max_lsb     over all codes, LSB = mean step (end points)
  dnl_cK_lsb     signed DNL of the MSB carry (16K-1 -> 16K), K = 1..7;
  dnl_carry_max_lsb the largest |dnl_cK|; their sigma over seeds is DR3's figure
  i_sum_na       I(foldp) + I(foldn) at mid-code (the load on OTA1's sinks)
  v_ibias        the reference diode's level (fr_bias's sink compliance)
  fold_sens_pct  change of span_pos + span_neg with both fold nodes at
                 0.45 V against 0.2 V, in % of the span at 0.3 V
  mid_skew_na    D(64) with foldp at 0.2 V and foldn at 0.45 V, less mid_na
```
### ota_swing.sp

Both OTAs' DC gain against their differential output: the linear range that the integrators' swings are held to, and the model's gains and ranges.

```text
Each OTA with fr_bias's 1 uA sink and vcmi as bench elements, its output CM held at vcm
by a servo on cmfb (as in the AC benches), and a DC servo that sets the differential
output: the gates sit at vcmi -+ (outp - outn - vd)/2, so outp - outn follows vd within
1/A.  vd is swept over +-1 V; A(vd) = d(outp - outn)/d(inp - inn).
Figures, per OTA: gain_mid_db at vd = 0, and the lowest and highest output of one side
(vcm -+ vd/2) at which A is still half of its value at vd = 0 (swing_lo_v, swing_hi_v):
the linear output range that the integrators' swings are held to.
```
