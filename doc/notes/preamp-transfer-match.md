# Equal transfer of the two samples in the drawn preamp

CA samples the first drop at COL and CB the second, each top plate floating from its
clamp level on IBP, and XFER then joins both top plates to the pair's gates. The search
sees only the difference of the two drops, so two equal drops must leave the gates as no
drop does. Any difference in the share of a drop that reaches a top plate, or in the
share of a top plate that reaches its gate, turns the common drop into an offset.

## Figure

benches/preamp.sp now adds three runs to the two of the gain: equal drops of 180 mV on
both samples, no drop in the measured decision, and no drop in either decision. The
drops come through the harness's 40 kOhm with the column's timing. The bench prints

- `common_drop_error_mv`, the gate differential just before LATCH with the equal drops
  less that with no drop in the measured decision. The row preamp_common_drop holds its
  magnitude, `common_drop_error_magnitude_mv`, under 0.03 mV at every corner on the
  extracted preamp.
- `common_drop_top_error_mv`, the same at the top plates just before XFER closes.
- `previous_drop_error_mv`, the gate differential that the first decision's drops leave.
- `still_offset_mv`, the gate differential with no drop at all.

`pair_offset_mv`, the mean of the two gain runs, is still taken around 180 mV drops, so
it is the sum of the last three figures. The earlier layout was trimmed on it.

## Cause

We edited the capacitances of the earlier layout's extracted netlist and ran the equal
and the still decision at tt (build/explore/cause0 to cause3):

| Extracted netlist, tt | Top plates (mV) | Gates (mV) |
|---|---|---|
| as extracted | -0.224 | -0.052 |
| without the 0.80 fF from CB's nets to CA's | +0.070 | +0.151 |
| and inp's loads cut to inn's | +0.070 | +0.011 |
| and topa's load to VSS cut to topb's | -0.034 | -0.042 |

Three terms of about the same size had cancelled.

- CB's drop is taken while CA's sample is held, and 0.80 fF joined CB's nets to CA's:
  0.16 fF botb to topa, 0.17 fF topb to topa, 0.26 fF botb to bota and 0.21 fF topb to
  bota. Most of it lay where CA's tabs crossed CB's tracks, which ran out to the length
  of CA's, and where CB's three switch drops crossed CA's tracks. It pulled the held topa
  down by 0.29 mV for a 180 mV drop, so CA seemed to pass more of its drop than CB.
- inp carried 0.57 fF more than inn, mostly to VSS. The gate node is small beside the
  top node, so less of the held sample reached inp at the transfer, +0.14 mV at the
  gates.
- CA's top track ran 5.5 um past each end, 0.39 fF more on topa, trimmed on
  `pair_offset_mv` at tt. That figure also holds the previous decision's drops, so the
  trim balanced all of them at 180 mV and tt only.

A tenth of a femtofarad on a top plate or a gate moves the gates by 0.014 to 0.025 mV for
two 180 mV drops, so the loads must match by layout and be trimmed on the simulated
figure.

## Changes to the layout

- CB's tracks reach the inner edge of CA's hold stubs and no further, so none of CA's
  tabs crosses them.
- CA's tracks cross CB's switch drops on an m3 bridge over an m2 VSS plate.
- A second VSS shield separates CA's tracks from CB's.
- Two dummy tracks above topb, botb.dummy (45.2 um) and topb.dummy (10.7 um), joined to
  their nets near the axis, make up CB's loads.
- CA's top track is no longer trimmed, and inn's tracks run 0.47 um further at each end.
  The two dummies and inn's ends were trimmed on the simulated figure at tt.
- The TOP channel is four tracks taller. The cell is 130.6 um by 94.3 um (12309 um2,
  3.5 % more).

From CB's nets to CA's 0.16 fF remains, mostly botb to topa across the two shields. The
dummy on topb balances it. The totals are 52.12 fF on topa and 52.21 fF on topb, 90.63 fF
and 90.59 fF on bota and botb, and 21.68 fF and 21.42 fF on inp and inn
(build/sim-preamp-transfer-after/netlists/lofic_preamp.spice).

## Results

Common-drop error at the gates (top plates in brackets), in mV. Extracted before in
build/sim-preamp-transfer-before, after in build/sim-preamp-transfer-after, and the
schematic in build/sim-preamp-transfer-schematic, all with the bench of this change:

| Corner | Extracted, before | Extracted, after | Schematic |
|---|---|---|---|
| tt | -0.052 (-0.224) | 0.002 (0.006) | 0.002 (0.003) |
| ss_cold | -0.051 (-0.205) | -0.006 (0.002) | 0.002 (0.002) |
| ff_hot | -0.055 (-0.246) | 0.010 (0.010) | 0.002 (0.003) |
| ss_hot | -0.049 (-0.202) | -0.005 (0.004) | 0.001 (0.002) |

The other figures of the extracted preamp, before and after:

| Corner | pair_offset_mv | previous_drop_error_mv | still_offset_mv | Gain |
|---|---|---|---|---|
| tt | -0.051, -0.002 | 0.009, 0.010 | -0.008, -0.015 | 17.8, 17.7 |
| ss_cold | -0.038, 0.003 | 0.023, 0.025 | -0.010, -0.017 | 23.9, 23.8 |
| ff_hot | -0.062, -0.004 | 0.003, 0.004 | -0.011, -0.017 | 12.8, 12.7 |
| ss_hot | 0.001, 0.039 | 0.069, 0.070 | -0.018, -0.026 | 15.7, 15.6 |

`signoff run signoff/lofic_preamp.toml -j 2` ends SIGNOFF PASS with DRC, LVS, the gain
row, the new row (worst 0.0096 mV at ff_hot) and the pair-unit fault caught by LVS.

## Column

The codes bench of signoff/lofic.toml, with the extracted core and preamp and the other
blocks as schematic, now gives code 6 at tt against a best code of 6
(build/sim-codes-preamp-transfer). The run before this change (/work/runs/pre_codes) gave
7 against 6. At ss_hot both runs give 8 against 6, so the error there has another cause:
one code is about 1 mV at the pair, and the common-drop error is now 0.005 mV.

## Open

- The previous decision's drops leave 0.070 mV at ss_hot (0.041 mV on the schematic).
  COL is still settling from its return at the start of the decision when AZA opens nine
  clocks later, and topa follows it. The layout cannot remove it. At ss_hot it now shows
  in `pair_offset_mv` (0.039 mV), which the old trim had cancelled at 180 mV.
- The codes bench still misses the best code by two at ss_hot. It was not looked into
  here.
- ss_cold and ff_hot were not run in the codes bench.
