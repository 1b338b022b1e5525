# Injector charge ratio in the drawn array

The calibration scales the drop from the 8-unit group against the drop from the 5-unit
group by 8/5. Any wiring capacitance from CSX to a group's bottom plates adds to that
group's charge, so the parasitics must keep the 8:5 share or the trimmed ratio moves.
The first extraction gave 2.87 fF from CSX to B5 and 4.25 fF to B8, which with 2.6 fF
units makes the charge ratio 1.578, 1.3 % under 1.6.

Two things broke the share. Both m2 lines of a row ran the full array width under the
tabs of the dummies, which sat at CSX, so each line met the same fixed coupling whatever
its unit count. And in the checkerboard the 8-unit group has 16 dummy neighbours against
4 for the 5-unit group (2.0 and 0.8 a unit), so a dummy ring at CSX couples mostly to B8.

## Attempts

| Change | CSX to B5 | CSX to B8 | charge ratio error | Kept |
|---|---|---|---|---|
| First cut: dummies at CSX, lines across the array | 2.87 fF | 4.25 fF | -1.3 % | no |
| Lines stop at their last unit | 2.29 fF | 3.90 fF | +0.9 % | yes |
| Dummies shorted to VSS, CSX straps over the active units only | 1.43 fF | 1.93 fF | -1.6 % | yes |
| Straps reach 1.08 um past the end units, as over an inner gap | 1.47 fF | 2.15 fF | -0.8 % | yes |
| Straps moved 0.1 um up and narrowed to 0.6 um | 1.41 fF | 2.06 fF | -0.8 % | yes, no effect |
| CSX column between array columns 1 and 2, not 2 and 3 | 1.35 fF | 2.05 fF | -0.45 % | yes |
| Straps reach 1.28 um | 1.35 fF | 2.07 fF | -0.43 % | no, kept 0.3 um from the dummies |
| Array moved beside the feedback island | 1.29 fF | 1.97 fF | -0.41 % | yes |
| CSX stub in the gap left of the end B units of rows 1 and 3 | 1.32 fF | 2.12 fF | +0.06 % | yes |

The CSX column joins the three rows of straps and couples to the units either side of
its gap. Between columns 2 and 3 those are three A and three B units, a 1:1 share; between
columns 1 and 2 they are two A and three B, near the 5:8 wanted.

The last step adds coupling to two B units only: a short m4 stub beside them, joined
to the row strap, worth about 0.06 fF a unit as the column move showed.

## Still open

The residual is +0.06 % from the extraction at the typical corner. The share rests on
fringe capacitance, so it will move with any change to the array, the unit or the
straps, and the figure should be taken again after each.

Figures: the capacitances are summed from build/extracted/lofic_core.spice after `make
extract`, the error is (8 x 2.6 fF + CSX to B8) / (5 x 2.6 fF + CSX to B5) / 1.6 - 1.
