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

## sndr.py

The model runs a coherent tone near 50 Hz over 2^18 cycles at a sweep of amplitudes up
to -1 dBFS, with its parameters from block simulations at the corner and sample
(`benches/fanrise_model.py`). A window and an FFT give the SNDR over 0.5 to 500 Hz. It
prints peak_sndr_db and the amplitude of the peak, the peak with noise and mismatch off
beside the textbook SQNR of the loop, and for -1 and +1 dBFS the peaks of v1 and v2
against each OTA's range, the largest u and the count of overloads (DR8).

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
