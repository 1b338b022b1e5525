# Injector charge ratio in the drawn array

The calibration scales the drop from the 8-unit group against the drop from the 5-unit
group by 8/5. Any wiring capacitance from CSX to a group's bottom plates adds to that
group's charge, so the parasitics must keep the 8:5 share or the trimmed ratio moves.

## Single units

The first extraction gave 2.87 fF from CSX to B5 and 4.25 fF to B8, which with 2.6 fF
units makes the charge ratio 1.578, 1.3 % under 1.6.

Two things broke the share. Both m2 lines of a row ran the full array width under the
tabs of the dummies, which sat at CSX, so each line met the same fixed coupling whatever
its unit count. And in the checkerboard the 8-unit group has 16 dummy neighbours against
4 for the 5-unit group (2.0 and 0.8 a unit), so a dummy ring at CSX couples mostly to B8.

| Change | CSX to B5 | CSX to B8 | charge ratio error | Kept |
|---|---|---|---|---|
| First cut: dummies at CSX, lines across the array | 2.87 fF | 4.25 fF | -1.3 % | no |
| Lines stop at their last unit | 2.29 fF | 3.90 fF | +0.9 % | yes |
| Dummies shorted to VSS, CSX straps over the active units only | 1.43 fF | 1.93 fF | -1.6 % | yes |
| Straps reach 1.08 um past the end units, as over an inner gap | 1.47 fF | 2.15 fF | -0.8 % | yes |
| CSX column between array columns 1 and 2, not 2 and 3 | 1.35 fF | 2.05 fF | -0.45 % | yes |
| Array moved beside the feedback island | 1.29 fF | 1.97 fF | -0.41 % | yes |
| CSX stub in the gap left of the end B units of rows 1 and 3 | 1.32 fF | 2.12 fF | +0.06 % | yes |

## Series pairs

Each unit is now two MIMs in series, and each group's pairs share one midpoint (M5, M8)
that rests on an off PMOS in the driver well. The midpoint is a floating node between
two 2.6 fF plates, so any capacitance from it to a node that does not move takes charge
away from CSX. With n units, a group injects

    Q = V * (Ct * Cb / (Ct + Cb + Cm) + Cxb)

where Ct = n x 2.6 fF plus CSX to M, Cb = n x 2.6 fF plus M to B, Cm is M to every
still node (VSS, VINJ, the other group's M and B) plus the 0.3 fF junction of the
midpoint device, and Cxb is CSX to B. The error below is Q8 / Q5 / 1.6 - 1. The
schematic alone, with Cm = 0.3 fF in both groups, gives +0.43 %: a fixed Cm weighs more
on the smaller group. The share holds when every parasitic of a group grows with its
unit count.

Each pair stands in one column, the upper MIM from CSX to M and the lower from M to B.
The upper plate's tab carries a via2 to the midpoint line and a via3 to an m4 link down
onto the lower MIM's top plate.

| Change | Cm of M5 | Cm of M8 | M5 to M8 | charge ratio error | Kept |
|---|---|---|---|---|---|
| Old checkerboard; B5, B8, M5, M8 lines under every row, collectors side by side | 17.9 fF | 19.2 fF | 10.7 fF | +12.3 % | no |
| Midpoint lines 0.2 um wide and 0.6 um apart, collectors 1.4 um apart | 14.7 fF | 16.5 fF | 7.5 fF | +9.6 % | no |
| One group a row: B8 in rows 1 and 3, one column apart, A in row 2; one B and one M line a row | 7.0 fF | 9.5 fF | 1.3 fF | +0.29 % | yes |
| Array and drivers at the left end, column 0 next to the collectors | 7.2 fF | 9.4 fF | 1.3 fF | +2.47 % | yes |
| Collectors and bottom lines in the order B5, M5, B8, M8, with a free slot between the groups | 5.8 fF | 8.0 fF | 1.3 fF | +1.01 % | yes |
| M8 bottom line runs 8 um past its collector | 5.8 fF | 8.7 fF | 1.3 fF | +0.06 % | yes |

- In the checkerboard every row held both groups, so both midpoint lines ran side by
  side, 0.14 um apart, under every upper tab. M5 to M8 alone took the charge of the
  5-unit group down by about a quarter.
- With one group a row the two midpoint lines never share a gap, and the CSX straps
  cover four, five and four units, 8:5 by construction. The B rows, one column apart,
  keep both centroids on the middle unit.
- Moving the array left of the drivers put the B8 collector beside the M5 one; M5 to B8
  rose from 2.0 fF to 2.5 fF, and B8 holds still while the 5-unit group steps.
- The last step is a trim: the stub adds about 0.6 fF from M8 to the substrate. The
  figure moves by about 1.7 % per fF on M8 and 3 % per fF on M5.

## Correction

The +0.06 % of the last row, and the residual below, are the formula's figure, and the
formula is wrong for this array. It counts the other group's midpoint and bottom line
as still nodes, but when the 8-unit group steps, B8 drags M5 through their 2 fF and M5
passes that charge on to CSX. In simulation the 8-unit group of this drawing, as later
re-centred, injected 1.6505 times the 5-unit group's charge at tt, +3.2 % against 1.6
(photocharge-ratio-gap.md). The shields and the trim that close it are in
core-injector-shield.md.

## Still open

The residual is +0.06 % against 1.6 from the extraction at the typical corner, and
-0.37 % against the schematic's own +0.43 %. The midpoints now carry 5.8 fF and 8.7 fF
where the schematic has 0.3 fF, which costs both groups about 13 % of their charge
against the same plates with the schematic's 0.3 fF; the injected charge still comes out
4 % above the schematic's because the extracted plate couplings add to Ct and Cb. The share
rests on fringe capacitance and on the stub, so it should be taken again after any
change to the array, the lines or the drivers.

Figures: the capacitances are summed from build/extracted/lofic_core.spice after `make
extract`, with the formula above and 2.6 fF units.
