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
SR latches to mid-level. The conversion bench therefore places breakpoints every 3 ns
from 110 to 260 ns after each CLK fall (`strobe_breakpoints` in `benches/fanrise_deck.py`),
which covers that crossing and the strobe at every corner and crossing (pc comes 167 to
250 ns after the fall). Elsewhere the default tolerances hold, with KLU and device
bypass. The alternatives that were measured are in `doc/failures.md`.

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
| ota1_ac, PM worse of p1, p2 (deg) | 75.0 | 70.3 | 73.3 | 71.4 | >= 60 |
| ota1_ac, CM loop PM (deg) | 85.1 | 85.0 | 84.6 | 85.4 | >= 60 |
| ota1_ac, CM loop gain p1 / p2 (dB) | 33.3 / 41.1 | 34.3 / 42.0 | 35.5 / 43.2 | 33.3 / 41.2 | |
| ota2_ac, PM (deg) | 83.2 | 80.5 | 81.8 | 81.5 | >= 60 |
| ota2_ac, CM loop PM (deg) | 76.3 | 76.2 | 75.4 | 76.8 | >= 60 |
| ota_swing, OTA1 linear range a side (V) | 0.425-1.175 | 0.500-1.100 | 0.390-1.210 | 0.535-1.065 | holds 0.55-1.05 |
| ota_swing, OTA2 linear range a side (V) | 0.380-1.220 | 0.458-1.143 | 0.348-1.253 | 0.483-1.118 | holds 0.55-1.05 |
| cmp, decision time at 1 mV (ns) | 2.45 | 1.32 | 1.26 | CMP_SSRC | < 20 |
| cmp, kickback on an input (mV) | 7.2 | 5.4 | 4.2 | CMP_SSRCK | |
| sum, error 10 ns into the share (mV) | 0.045 | 0.008 | 0.078 | 0.072 | < 0.1 |
| trim_dc, unit (nA) / largest step (LSB) | 5.64 / 1.10 | 5.64 / 1.13 | 5.65 / 1.15 | 5.64 / 1.10 | steps <= 0.35 mV at the input |
| trim_dc, largest MSB carry DNL (LSB) | 0.004 | 0.012 | 0.018 | 0.005 | sigma <= 0.15 |
| switch_ron, T-gate worst over 0.5-1.1 V, L 0.15 / 0.5 (kohm) | 19.3 / 12.4 | 0.80 / 0.94 | 0.19 / 0.48 | 2.04 / 1.96 | Ron C <= phase/15 |
| int1_sampling, gain asymmetry at +-0.4 V (ppm) | INT1_SSC | INT1_FFH | INT1_FFR | 0.43 | within +-400 |
| dac | DAC_SSC | DAC_FFH | DAC_FFR | DAC_SSR | |
| clkgen | CLK_SSC | CLK_FFH | CLK_FFR | CLK_SSR | gaps 5-20 ns |

The OTAs' linear output range is the output of one side, with the other side mirrored
about VCM, over which the OTA's DC gain stays within 6 dB of its value at balance
(`benches/ota_swing.sp`, the output differential set by a bench servo). It is narrowest
at ss_hot and ss_rc_low (slow devices at 85 C, 1.62 V): 0.535 to 1.065 V for OTA1.

At the first `make crossings`, the DAC bench read two reference glitches at ff_hot_lv and
a 0.24 % charge asymmetry between +1 and -1 at ff_rc_high. The bench set qh and ql 240 ns
after each CLK fall, and at the fast crossings pdac1 came before that, so the decoder saw
the previous cycle's code; in the modulator the comparators set qh and ql at pc, which
always leads pdac1. The bench now sets them 140 ns after the fall.
