# Injector midpoints shielded, and the trim re-centred

On the extracted core the 8-unit group injected 1.650, 1.642 and 1.661 times the charge
of the 5-unit group at tt, ss_cold and ff_hot, not 1.6 (photocharge-ratio-gap.md). The
calibration trims 1.6 x drop5 / drop8 to 1.60, so the column delivered 1.64 to 1.66. We
shielded the midpoints from the other group's bottom lines, trimmed the M8 stub on a
simulated share, and shortened NG2's base to bring 1.60 back to the middle of the code
range.

## Cause

Each group's pairs share a floating midpoint (M5, M8). In the drawing M5 faced B8 along
most of its length: the M5 and B8 collectors ran side by side on m1, 0.58 um apart, for
about 17 um, and their feeds ran parallel on m2 under the VSS line. M5 to B8 was
1.99 fF and M8 to B5 0.67 fF. When B8 falls 2.5 V it drags M5 with it, and M5 passes
that charge on to CSX through the 5-unit group's upper plates, so the 8-unit step
injects more than its eight units. The stub had been trimmed on a formula that treated
the other group's midpoint and bottom line as still nodes.

In the share deck's waveforms at tt, M5 fell 257 mV when B8 stepped, of which about
0.1 V is M5 following CSX through its own upper plates. With the shields it falls
136 mV. M8 fell 103 mV on the B5 step, and now 86 mV. CSX and COL have settled well
before the measure points, 0.6 us after each step.

## Fix

- A VSS line on m1 runs between the M5 and B8 collectors, from between their feeds
  under the VSS line up to the gap above the 5-unit row. B8 and M8 stand 0.4 um
  further out, so the line sits 0.38 um from each neighbour and adds less to M5.
- A VSS line on m2 fills the free slot between the M5 and B8 feeds under the VSS line.
- VSS lines on m2 lie in the gaps between each 8-unit row and the 5-unit row, joined to
  the m1 line. They cut M5 to B8 by 0.25 fF and M8 to B5 by 0.28 fF.
- The plates' own m3 edges, 1.2 um apart across those gaps, stay unshielded: m3 keeps
  1.34 um from a MIM (capm.11), so no line fits between them.
- The M8 stub is 17.4 um long (was 11.4 um), which adds about 0.5 fF on M8, 1.5 fF in all. The shields
  put 2.7 fF more on M5 to VSS and only 1.2 fF more on M8, including the stub.
- NG2's base is 12.2 um long (was 14.85 um). The PMOS bypass row moves with the stack as
  before, and circuits/lofic_feedback.spice carries the new length for LVS.

The share is read from a copy of benches/core.sp with FBOFF high and FBEN low in both
phases, at code 8: share = 1.6 x drop5 / drop8 = 1.6 x Q5 / Q8. The capacitances are
summed from the extracted netlist of each run.

## Attempts

Capacitances in fF; share at tt, ss_cold and ff_hot; code 8 is the core bench at tt.

| Change | M5-B8 | M8-B5 | M5, M8 to VSS | CSX to B5, B8 | Share | Code 8, tt | Kept |
|---|---|---|---|---|---|---|---|
| Starting point | 1.987 | 0.673 | 3.24, 7.69 | 0.229, 0.317 | 0.9691, 0.9743, 0.9629 | 1.613 | |
| m1 VSS line between the M5 and B8 collectors, m2 VSS line between their feeds | 0.610 | 0.673 | 5.87, 7.81 | 0.229, 0.317 | 0.9898, 0.9903, 0.9898 | 1.646 | yes |
| m2 VSS lines in the gaps between the 8-unit rows and the 5-unit row | 0.358 | 0.397 | 6.46, 8.31 | 0.215, 0.284 | 0.9788, 0.9813, 0.9766 | 1.626 | yes |
| B8 and M8 collectors 0.4 um further out, m1 line midway | 0.364 | 0.397 | 5.91, 8.34 | 0.215, 0.286 | 0.9920, 0.9924, 0.9921 | 1.649 | yes |
| m4 VSS lines over the same gaps, tied to the dummy ring | 0.364 | 0.397 | 6.25, 8.62 | 0.167, 0.251 | 0.9821, 0.9844, 0.9796 | 1.623 | no |
| M8 stub 17.4 um | 0.364 | 0.397 | 5.91, 8.84 | 0.215, 0.286 | 0.9998, 0.9988, 1.0014 | 1.661 | yes |
| NG2 base 12.5 um | | | | | | 1.615 | no |
| NG2 base 12.2 um | | | | | | 1.609 | yes |

- The m2 gap lines cut M8 to B5 as much as M5 to B8. The two cross terms pull the
  share in opposite directions, so the share fell, but the next two steps recovered it.
- The m4 lines changed neither cross term. The coupling left across the gaps runs
  between the m3 plates, and the m4 lines only loaded both midpoints and CSX, so they
  were taken out.
- With the shields the share's spread over the corners fell from 1.1 % to 0.04 % before
  the stub trim and 0.26 % after it. The stub was set by simulation, at about 0.13 % of
  share per um.
- At a 12.5 um base the first codes at or above 1.60 were 7, 7, 8 at tt, ss_cold and
  ff_hot and 8, 8, 5 at the crossings, one code low of the window's middle.

## Final figures on the extracted core

Q8 / Q5 now reads 1.6004, 1.6019 and 1.5978 at tt, ss_cold and ff_hot (share 0.9998,
0.9988, 1.0014).

| Corner | Code 0 | Code 15 | First code at or above 1.60 | Largest step | NG1 margin, code 0 and 15 |
|---|---|---|---|---|---|
| tt | 1.554 | 1.658 | 8 | 1.61 LSB | 0.615 V, 0.412 V |
| ss_cold | 1.560 | 1.656 | 8 | 1.76 LSB | 0.393 V, 0.200 V |
| ff_hot | 1.545 | 1.651 | 8 | 1.53 LSB | 0.850 V, 0.644 V |
| ss_cold_low | 1.544 | 1.641 | 9 | 1.71 LSB | 0.639 V, 0.468 V |
| ff_hot_lowv | 1.543 | 1.645 | 9 | 1.58 LSB | 0.546 V, 0.344 V |
| ff_hot_high | 1.562 | 1.667 | 6 | 1.57 LSB | 0.550 V, 0.313 V |

All six curves are monotonic, and the first codes span 6 to 9, the middle of the 3 to
12 window. The shorter base also lowers A at code 15, so NG1's margin at ss_cold rose
from 0.112 V to 0.200 V.

| Figure | Before | After |
|---|---|---|
| Cal bench: code and trimmed ratio, tt | 6, 1.597 | 7, 1.597 |
| Cal bench: code and trimmed ratio, ss_cold | 4, 1.597 | 7, 1.599 |
| Cal bench: code and trimmed ratio, ff_hot | 9, 1.600 | 7, 1.590 |
| CAL_FAIL, three corners | 0 | 0 |
| Slowest strobe inside the range, tt | 206.9 ns | 192.3 ns (17 strobes) |
| Slowest strobe inside the range, ss_cold | 172.7 ns | 159.7 ns (18) |
| Slowest strobe inside the range, ff_hot | 233.4 ns | 216.8 ns (15) |
| Slowest strobe, ss_cold_low | 217 ns | 200.1 ns (15) |
| Slowest strobe, ff_hot_lowv | 239 ns | 221.7 ns (15) |
| Slowest strobe, ff_hot_high | | 182.9 ns (18) |
| Feedback-branch current, tt | 17.71 nA | 17.49 nA |
| Overflow INL, ss_cold | 0.11 % | 0.05 % |
| Core area | 4430 um2 | 4353 um2 |

In the whole column (sim bench) the photocharge ratio after trim now reads 1.5973,
1.6020 and 1.5867 at tt, ss_cold and ff_hot against injected ratios of 1.5972, 1.5986
and 1.5901 in the same runs, all at code 7: +0.00 %, +0.21 % and -0.22 %, where it read
+3.2 %, +2.8 % and +3.8 % before. The residues are of the size of the other parts
that photocharge-ratio-gap.md lists (the strobed feedback, the swing and, at ff_hot,
the midpoints' power-up levels); we did not split them here.

At ff_hot the search publishes code 7 (1.591) while code 8 reads 1.602; it lands one
code below the first code at or above 1.60 at all three corners, as it did before at tt
and ss_cold.

## Still open

- The strobe is still over 200 ns at ff_hot (216.8 ns), ff_hot_lowv (221.7 ns) and
  ss_cold_low (200.1 ns); ss_cold, the specification's slow corner, meets it.
- M5 to B8 and M8 to B5 keep 0.36 and 0.40 fF, mostly across the m3 plate gaps and at
  the crossings of the lower 8-unit row's lines over the 5-unit collectors. Their
  effects on the share nearly cancel, and the stub takes up the rest.
- The share rests on the stub, so it should be taken again on the share deck after any
  change to the array, the lines or the drivers.

Figures: share decks in build/share (a copy of the core deck, not kept), core bench
`signoff sim signoff/lofic.toml core --corner tt,ss_cold,ff_hot -j 3 --out
build/ng2-12.2` and `signoff sim crossings/lofic_crossings.toml core --corner
ss_cold_low,ff_hot_lowv,ff_hot_high --samples 0 -j 3 --out build/x-ng2-12.2`, settle in
build/sim-settle and build/x-settle, power in build/sim-power, inl in build/sim-inl, cal
in build/sim-cal, the sim bench in build/sim-sim (tt) and build/sim-sim2 (ss_cold,
ff_hot), the attempts in build/variants, and the starting point in
build/sim-core-base. `signoff run signoff/lofic_core.toml` passes DRC, LVS and the
settle row (build/run-core).
