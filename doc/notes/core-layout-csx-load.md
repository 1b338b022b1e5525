# Trim range of the drawn core: wiring load on CSX

On the drawn core the core bench's extension ratio runs from 1.424 (code 0) to 1.559
(code 15) at tt, against 1.577 to 1.740 on the schematic. No code reaches 1.60 at any of
the three corners, so the calibration would stop at code 15 about 0.04 to 0.07 under the
target. The steps stay monotonic and NG1's margins match the schematic's within 2 mV.

## Cause

The off phase (5 units, CSY clamped) at code 8 and tt drops COL by 0.171 V on the drawn
core against 0.220 V on the schematic; the on phase (8 units, feedback on) by 0.183 V
against 0.211 V. The charge the injector delivers is within 4 % of the schematic's (see
core-layout-injector-coupling.md), so the larger loss in the off phase means a larger
fixed capacitance on CSX, which weighs more when CS is not multiplied.

The extracted CSX carries 25.4 fF: 13.7 fF to VSS, 4.0 fF to CSY, 4.6 fF to the two
midpoints and 1.0 fF to VDD2. The schematic has no wiring on CSX since the estimated
loads left the leaves. With 20 fF from CSX to VSS added to the schematic core bench
(a scratch copy), code 8 gives 1.520 at tt, against 1.499 drawn and 1.666 without it;
10 fF gives 1.584. Each femtofarad on CSX costs about 0.007 of ratio, and CSY's load
does not move the settled ratio at all (20 fF on CSY: 1.666).

Of the 13.7 fF to VSS, about 6.7 fF is on the pixel side (the CS plate's edge, the CSX
mid track from the pixel to NG1's gate, the drops), 3.6 fF on the m4 hop from the array
to CS, and 3.2 fF inside the array (straps and the CSX column beside the VSS dummies).

## Attempts

| Change | CSX | CSX to VSS | code 8 ratio at tt | Kept |
|---|---|---|---|---|
| First cut, one group a row: array right of the feedback island, hop over the island to the pixel gap | 28.8 fF | 17.1 fF | 1.497 | no |
| Array and drivers at the left end, hop straight onto the CS top plate | 25.4 fF | 13.7 fF | 1.499 | yes |
| Hop 0.3 um wide in place of 0.5 um | 25.3 fF | 13.5 fF | not run | no: m4.1 at the corners, 0.1 fF |

Moving the array took 3.4 fF off CSX but raised code 8 only from 1.497 to 1.499, where
the added-capacitor test predicts about 0.02. The same change raised the charge each
group delivers by about 8 % and brought the charge ratio error from +0.29 % to +0.06 %;
we have not separated these effects.

## Still open

The drawn core cannot be trimmed to 1.60. Shortening the wiring further would gain a
few femtofarads at most, about 0.02 of ratio, against the 0.04 to 0.07 missing. The trim
range has to be centred again with the drawn CSX load in the schematic: an estimated
wiring capacitor of about 25 fF on CSX in the leaves, or a longer NG2 range, and the
trim step looked at again afterwards.

The core bench reads NG1's vdsat and the feedback and midpoint nodes by their schematic
paths (@m.xcore.xfb.xng1..., xcore.xfb.ns1, xcore.xinj.m5). The extracted netlist is
flat, with nets named xfb_ns1 and xinj_m5 and NG1 as a numbered device, so on the drawn
core those measures find nothing and the sign-off rows trim_monotonic and trim_step are
not judged. The figures above for NG1 come from a scratch copy of the deck with the
extracted names.

Figures: `signoff sim signoff/lofic.toml core settle --corner tt,ss_cold,ff_hot -j 2
--out build/sim-core-ext`, the same with `--schematic --out build/sim-core-sch`, and
the capacitances summed from build/signoff/lofic_core/netlists/lofic_core.spice.
