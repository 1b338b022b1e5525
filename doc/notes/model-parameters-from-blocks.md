# Model parameters from block runs

The real-number model (model/lofic_column_model.sv) reads its parameters from a file that
the model bench writes at the corner it runs. benches/model_params.py runs three short
decks on the blocks and benches/model.py runs the cal deck beside them, builds the
model's calibration with the real controller under Verilator and compares the two trimmed
ratios.

## How each parameter is taken

| Parameter | Deck | Measurement |
|---|---|---|
| c_off, c_on_0 to c_on_15 | model_core.sp | CSX's drops in the core bench's two phases at every code, as 5 and 8 times q_unit over the drop |
| q_unit | model_core.sp | a last run holds CSX at its reset level through 1 kOhm and steps both groups with CSY clamped; the probe's charge over 13 units |
| vrst | model_core.sp | CSX after the feedback-off reset, mean over the codes |
| gain_sf | model_core.sp | slope of COL's drops against CSX's over all 32 phases |
| gain_share, offset, resolution | model_comparator.sp | preamp and latch with the column's buffers and level shifters, two decisions in lofic_ctrl's timing, COL from 40 kOhm at the core's reset level and drop; the second decision over a grid of COL differentials |
| c_fd | model_pixel.sp | two dim HCG reads, 500 and 1500 electrons, times gain_sf |
| pd_well | model_pixel.sp | a 1 nA exposure with CSY clamped; where the line of CSX before the spill meets the line after it |

- One q_unit serves both groups, so c_on over c_off equals 1.6 times the ratio of the
  CSX drops, the injected ratio the calibration sees.
- The grid runs from -1.5 to +1.5 mV of COL differential in 22 steps of 0.143 mV
  (about 90 uV at the pair). The band runs from the lowest differential with CMP low
  to the highest with CMP high. The offset is the pair voltage at its middle, positive
  when it favours CMP high, and the resolution its half width at the pair. Where CMP
  changes once, the band is one step and the resolution half a step, a bound.
- c_off and c_on are taken with SG on, so they include FD, as the model expects.

## Attempts

- Charge probe with the 8 units stepped in the feedback-on phase (reverted). With CSX
  held, CSY still moves when the loop is on, and its change reaches the probe through
  CS. Both groups now step in the off phase with CSY clamped.
- ngspice's `meas integ` over the probe's current (replaced). Its window ended within a
  step of the INJ edge, and the idle window read -97 aC where the recorded current
  integrates to about 1 aC. The windows are now integrated from the recorded points.
- Single decision from the operating point (replaced). The decision moved with the
  time before it: at equal drops CMP came out high with five idle clocks before the
  decision and low with two (and a 10 ns in place of a 2 ns step), with the same
  +0.10 mV at the pair. A first decision with equal drops now runs before the measured
  one, so the preamp and its offset store start as in a search.
- Bisection of the trip, then tests 100, 10 and 1 uV either side of it (replaced). At
  tt it read +0.26 mV of offset and 1 uV of resolution, but single runs at other
  differentials showed that the latch does not decide monotonically near its trip: at
  tt CMP came out low at 0.2 mV and 0.43 mV of COL differential and high at 0.1, 0.3,
  0.31, 0.39 and 0.4 mV, the same in repeated runs. The bisection had closed on one
  edge of this band, and at ss_cold its decisions did not split at one differential
  at all, which stopped the bench. The grid replaced it at the same cost in runs.
- COL at a fixed 1.6 V with 150 mV drops (replaced). The offset came out -0.27 mV
  there and +0.26 mV at the core's own COL reset level of 0.99 V with its 168 mV drops;
  the sample switches' charge follows COL. The deck now takes COL's reset level and mean drop from the core deck.

## Figures

`signoff sim signoff/lofic.toml model --corner tt,ss_cold --samples 0 -j 1 --out
build/sim-model-final` and, for ff_hot, `--corner ss_cold,ff_hot` into
build/sim-model-corners (its ss_cold run stopped on the bisection, above):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| c_off | 104.97 fF | 116.84 fF | 94.12 fF |
| c_on, codes 0 to 15 | 164.41 to 173.78 fF | 184.57 to 193.62 fF | 145.44 to 154.17 fF |
| q_unit (5-unit group, 8-unit group) | 3.643 fC (3.540, 3.708) | 4.647 fC (4.690, 4.621) | 2.808 fC (2.752, 2.844) |
| vrst | 1.839 V | 1.937 V | 1.728 V |
| gain_sf | 0.967 | 0.969 | 0.965 |
| gain_share | 0.614 | 0.565 | 0.648 |
| offset | +0.083 mV | -0.091 mV | +0.044 mV |
| resolution | 131 uV | 40 uV (half a step) | 93 uV |
| c_fd | 5.75 fF | 6.30 fF | 5.85 fF |
| pd_well (onset) | 10042 e (9562 e) | 14131 e (14024 e) | 6519 e (5318 e) |
| ratio_model, code | 1.5983, 6 | 1.5972, 4 | 1.5952, 8 |
| ratio_tr, code | 1.5974, 6 | 1.5971, 4 | 1.5996, 9 |
| ratio_error_pct | 0.056 % | 0.008 % | 0.277 % |
| CPU of the bench | 531 s | 508 s | 496 s |

The cal deck takes about 335 s of each bench's CPU time, the block decks and the
Verilator build the rest.

## Findings

- At tt the 8-unit group moves 4.7 % more than 8/5 of the 5-unit group's charge with
  CSX held (3.708 fC against 3.540 fC a unit); at ff_hot 3.3 % more, and at ss_cold
  1.5 % less. In a one-off run of the same charge run at tt with the probe left open,
  so that CSX is free, the 8-unit drop is 1.653 times the 5-unit drop (3.3 % above
  1.6). At tt the capacitance that takes the photodiode's spill, 102.3 fF, agrees with
  5 times the 5-unit group's charge over the off drop (102.0 fF), so there the error
  sits in the 8-unit group; at ss_cold the two read 114.4 and 117.9 fF. The injected
  ratio therefore reads low against the true C_on over C_off at tt, and a 3.3 % share
  error is the size of the gap between the sim bench's photocharge ratio (1.649) and
  the injected one (1.597) there. At ss_cold the held share is below 1.6 while the sim
  bench's photocharge ratio (1.642) still reads above the injected one, so the share
  does not explain the gap at every corner. The extraction note
  (core-layout-injector-coupling.md) puts the share at +0.06 % from the summed
  capacitances; the simulated share does not agree with it, and the cause is not found.
- Because one q_unit serves both groups, at tt c_off in the file is 2.9 % above the
  5-unit group's own figure and c_on 1.8 % below the 8-unit group's. The model's
  photocharge ratio is therefore the injected one, not the column's photocharge ratio.
- In the cal deck at tt the pair voltage at each latch was -0.94, +0.87, +0.13 and
  -0.23 mV over pass 1, and CMP followed its sign. The model's pair voltages at the
  same codes, without the offset, are -0.86, +0.81, +0.11 and -0.22 mV. The grid's band
  at tt runs from -0.22 to +0.04 mV at the pair, and the cal deck's decisions outside
  it agree with it. With the bisected offset of +0.26 mV the model would have kept
  code 7 in pass 1, where the transistors dropped it.
- The core deck's ratios from COL equal the core bench's (1.5982 at code 6, tt), and
  the model's, from CSX, read 1.5983. The cal deck's ratio at the same code is 1.5974,
  from the drops the preamp sampled.
- The HCG bench at tt (build/sim-hcg) reads 27.57 uV/e over 0 to 4993 e; c_fd and
  gain_sf give 26.96 uV/e between 500 and 1500 e, 2.2 % lower. The HCG bench's well
  reads its top level, 4993 e, so the well was not reached there; the spill puts its
  onset at 9562 e.
- At ff_hot the model publishes code 8 where the transistors publish 9, the core's
  best code. The model's own exhaustive best is 9, so its search, not its ratios,
  lands one code low: the transistors' pass 1 also ended at 8, at a pair voltage of
  +0.01 mV, inside the grid's band.

## Fault

tests/faults/ng2_top_segment_long.patch draws the eight cells of NG2's top segment
0.65 um long in place of 0.5 um in layout/lofic_core.tcl, and the fault's copy redraws
the core with `make layout`, since the benches simulate the extracted core and a change
to circuits/lofic_feedback.spice would not reach them. In a patched copy (build/fault-ng2)
the core bench at tt read a step of 4.83 mean LSB from code 7 to 8, against 1.63 LSB in
the same bench without the patch (build/sim-core), so row trim_step (at most 2 LSB)
catches it. The model's c_on comes from the same phases in model_core.sp, so its step
from c_on_7 to c_on_8 moves with it; the model bench was not run on the patched copy.
