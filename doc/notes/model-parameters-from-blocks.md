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
| gain_share, offset, resolution | model_comparator.sp | preamp and latch with the column's buffers and level shifters, two decisions in lofic_ctrl's timing, COL from 40 kOhm at the core's reset level and drop |
| c_fd | model_pixel.sp | two dim HCG reads, 500 and 1500 electrons, times gain_sf |
| pd_well | model_pixel.sp | a 1 nA exposure with CSY clamped; where the line of CSX before the spill meets the line after it |

- One q_unit serves both groups, so c_on over c_off equals 1.6 times the ratio of the
  CSX drops, the injected ratio the calibration sees.
- The offset is the pair voltage at which CMP changes, found by bisecting the COL
  differential. Positive favours CMP high.
- The resolution is the smallest of 100, 10 and 1 uV at the pair, taken either side of
  the bisected trip, that the latch still decides the right way. 1 uV is the finest step
  tried, so a figure of 1 uV is an upper bound.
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
- COL at a fixed 1.6 V with 150 mV drops (replaced). The offset came out -0.27 mV
  there and +0.26 mV at the core's own COL reset level of 0.99 V with its 168 mV drops;
  the sample switches' charge follows COL. The deck now takes COL's reset level and mean drop from the core deck.

## Figures at tt

`signoff sim signoff/lofic.toml model --corner tt --samples 0 -j 2 --out build/sim-model`:

| Figure | Value |
|---|---|
| c_off | 104.97 fF |
| c_on, codes 0 to 15 | 164.41 to 173.78 fF |
| q_unit (5-unit group, 8-unit group) | 3.643 fC (3.540, 3.708) |
| vrst | 1.839 V |
| gain_sf | 0.967 |
| gain_share | 0.614 |
| offset | +0.258 mV |
| resolution | 1.0 uV (finest step) |
| c_fd | 5.75 fF (26.9 uV/e at COL) |
| pd_well | 10042 e (onset 9562 e) |
| ratio_model, ratio_tr | 1.5983, 1.5974 at codes 6 and 6 |
| ratio_error_pct | 0.056 % |
| CPU | 536 s, of which the cal deck takes about 335 s |

## Findings

- The 8-unit group moves 4.7 % more than 8/5 of the 5-unit group's charge with CSX
  held (3.708 fC against 3.540 fC a unit). In a one-off run of the same charge run with
  the probe left open, so that CSX is free, the 8-unit drop is 1.653 times the 5-unit
  drop (3.3 % above 1.6). The
  capacitance that takes the photodiode's spill, 102.3 fF, agrees with 5 times the
  5-unit group's charge over the off drop (102.0 fF), so the error sits in the 8-unit
  group. The injected ratio therefore reads low against the true C_on over C_off, and
  a 3.3 % share error is the size of the gap between the sim bench's photocharge ratio
  (1.649) and the injected one (1.597) at tt. The extraction note
  (core-layout-injector-coupling.md) puts the share at +0.06 % from the summed
  capacitances; the simulated share does not agree with it, and the cause is not found.
- Because one q_unit serves both groups, c_off in the file is 2.9 % above the
  5-unit group's own figure and c_on 1.8 % below the 8-unit group's. The model's
  photocharge ratio is therefore the injected one, not the column's photocharge ratio.
- In the cal deck at tt the pair voltage at each latch was -0.94, +0.87, +0.13 and
  -0.23 mV over pass 1, and CMP followed its sign. The model's pair voltages at the
  same codes, without the offset, are -0.86, +0.81, +0.11 and -0.22 mV. The comparator
  deck puts the trip at -0.28 mV of pair voltage (offset +0.26 mV), while in the cal
  deck CMP was already low at -0.23 mV, so the offset seen in the search is smaller than
  the deck's. Both searches still publish code 6.
