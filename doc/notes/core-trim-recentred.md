# Trim range re-centred on the drawn core

On the drawn core the injected ratio ran from 1.424 (code 0) to 1.559 (code 15) at tt,
and no code reached 1.60 at any corner (see core-layout-csx-load.md). We moved the range
back over 1.60 with the CSX routing and a longer NG2, and retrimmed the 8:5 charge
share that the routing disturbed.

## Cause

CSX carried 25.4 fF of wiring, 13.7 fF of it to VSS, which the leaves do not show, and
NG2 was sized on the leaves. A longer NG2 alone cannot close the gap: NG2 takes A x
Vov1 of headroom, and at ss_cold NG1's margin at code 15 was 0.19 V. Lifting the whole
range by the 0.1 of ratio needed at the low crossings would take that margin below
zero, so most of the lift has to come from the capacitance on CSX.

## Fix

- The CSX hop leaves the injector array through the right side of the dummy ring,
  between the 5-unit row and the upper 8-unit row, and runs straight onto the left
  edge of the CS top plate. It used to climb over the top of the array and come down
  onto CS, 21 um longer.
- An m3 strip on CSY, joined to the CS bottom plate, lies under the hop, and another
  lies under the m4 line and the way down from CS to the mid track. CSY moves against
  CSX, so the hop's capacitance to CSY extends with CS rather than loading CSX.
- NG2's base is 14.85 um long (was 10.4 um) and the unit cells are the minimum 0.5 um
  (were 0.6 um). The shorter cells keep the step near 0.006 of ratio, so A at code 15
  stays inside the headroom at cold reset. The row-1 PMOS bypasses move with the
  stack's length.
- The M8 stub is 11.4 um long (was 8 um), which brings the charge share back to the
  old drawing's.

The charge share is read from a copy of the core deck with the feedback off in both
phases, so that 1.6 x dV5 / dV8 depends on the injector alone. The old drawing gives
0.9686 and the final one 0.9691. The NG2 lengths were chosen with copies of the core
deck in which only the stack's lengths were edited in the extracted netlist, and then
drawn and checked on the bench.

## Attempts

Ratios are the core bench at tt; strobe times are the settle bench at ss_cold.

| Change | CSX to VSS | CSX to CSY | Code 8 at tt | Other figures | Kept |
|---|---|---|---|---|---|
| Starting point | 13.65 fF | 3.98 fF | 1.499 | share 0.9686, strobe 161.3 ns | |
| Straight hop from the middle of the array onto CS | 11.21 fF | 3.98 fF | 1.503 | share 0.9630: CSX to B8 0.24 to 0.33 fF | yes |
| CSY strip, 1.0 um wide, under the hop | 11.03 fF | 6.70 fF | 1.523 | strobe 161.9 ns | yes |
| CSX mid track on m3 over the CSY track | 11.99 fF | 5.90 fF | 1.511 | | no |
| NG2 base 15 um, first with 0.6 um then 0.5 um cells | | | | LVS open: the stack's N0 and NB drops met the bypass drops for N1 and N2 | no |
| As above, bypass row moved with the stack | 11.03 fF | 6.70 fF | 1.590 | margin 0.107 V, strobe 174.5 ns; ff_hot first reaches 1.60 at code 14 | yes |
| M8 stub 12 um, then 11.4 um | 11.02 fF | 6.98 fF | 1.601 | share 0.9696, then 0.9688; ss_cold_low at code 14, ff_hot_lowv at code 13 | yes |
| CSY strip under the way down from CS, hop strip 1.4 um wide | 10.88 fF | 8.84 fF | 1.616 | ff_hot_high reaches 1.60 at code 3 | yes |
| NG2 base 14.85 um | 10.88 fF | 8.84 fF | 1.613 | margin 0.112 V, strobe 172.7 ns | yes |

- Removing CSX capacitance to VSS raised the ratio far less than a capacitor taken off
  the schematic would: the hop removed 2.4 fF but gained only 0.004, because it now
  runs beside the B8 line and the share fell by 0.6 %. Once the stub restored the
  share, the hop's real gain appeared.
- The m3 track lost the CSX track's coupling to its neighbours on m2, CSY and NB, and
  its fringe reached the substrate past the narrow CSY line below.
- Most of the gain comes from the CSY strips, which raise CSX to CSY from 4.0 fF to
  8.8 fF. That is capacitance beside CS, 12 % of it, and it is not shown in the
  schematic either.

## Final figures on the extracted core

| Corner | Code 0 | Code 15 | First code at or above 1.60 | Largest step | NG1 margin, code 0 and 15 |
|---|---|---|---|---|---|
| tt | 1.566 | 1.656 | 7 | 1.63 LSB | 0.499 V, 0.316 V |
| ss_cold | 1.580 | 1.658 | 5 | 1.82 LSB | 0.283 V, 0.112 V |
| ff_hot | 1.545 | 1.638 | 9 | 1.54 LSB | 0.729 V, 0.542 V |
| ss_cold_low | 1.543 | 1.626 | 11 | 1.73 LSB | 0.543 V, 0.389 V |
| ff_hot_lowv | 1.542 | 1.629 | 10 | 1.61 LSB | 0.427 V, 0.245 V |
| ff_hot_high | 1.583 | 1.673 | 4 | 1.60 LSB | 0.411 V, 0.197 V |

All six curves are monotonic. At tt the codes read 1.566, 1.572, 1.577, 1.581, 1.587,
1.592, 1.598, 1.604, 1.613, 1.619, 1.625, 1.631, 1.638, 1.644, 1.650 and 1.656.

| Figure | Before | After |
|---|---|---|
| Slowest strobe inside the range, ss_cold | 161.3 ns (18 strobes) | 172.7 ns (18) |
| Slowest strobe inside the range, tt | 187.2 ns (16) | 206.9 ns (17) |
| Slowest strobe inside the range, ff_hot | 211.9 ns (14) | 233.4 ns (15) |
| Feedback-branch current at tt | 17.37 nA | 17.71 nA |
| CSX wiring in total | 25.4 fF | 27.6 fF |
| CSY wiring in total | 27.2 fF | 39.0 fF |
| Area | 4475 um2 | 4430 um2 |

In the settle waveforms (csx.dat) at ss_cold, CSX after the eighteenth strobe is
56.3 mV from its final value 20 ns after the edge, 4.8 mV after 100 ns and 0.21 mV
after 200 ns, against 35.6, 3.1 and 0.15 mV before. At tt the same strobe reads 59.3,
8.8 and 0.76 mV, against 37.5, 5.9 and 0.61 mV. The first step is larger with the
higher A and the added capacitance beside CS, and the tail near the bottom of the
range is longer, as gm2 falls with A at NG1's fixed current.

## Still open

- The slowest strobe is over 200 ns at tt (206.9 ns) and at ff_hot (233.4 ns). The
  specification's slow corner, ss_cold, meets it with 27 ns to spare. In copies of
  the tt settle deck, taking the strips' 4.1 fF to VSS off CSY gives 197.7 ns, and
  the old NG2 lengths give 199.5 ns; the added capacitance from CSX to CSY alone
  costs nothing.
- The window is tight. ff_hot_high first reaches 1.60 at code 4 and ss_cold_low at
  code 11, so each end of the 3 to 12 window has one code, about 0.006 of ratio, to
  spare.
- NG1's margin at ss_cold, code 15, is 0.112 V, near the 0.1 V we hold.
- The schematic without wiring now reads 1.696 to 1.794 at tt, so a bench that runs
  the leaves, not the extracted core, finds no code at 1.60.
- The cal bench at tt on the extracted core raises CAL_FAIL. At the preamp input the
  decisions of both passes read -0.6 to -1.0 mV and -1.3 to -1.5 mV: the two passes
  should give opposite signs, so about -1.2 mV is offset, against about 0.05 mV a
  code of signal. Both passes run to the ends of the range, every sample is the same,
  and the controller keeps code 0. The closing check pair, at code 8, reads 1.582,
  where the core bench reads 1.613.
- The column harness still drives VFBS at 0.45 V and VINJ at 1.5 V, while the core
  harness has used 0.1 V and 2.5 V since the replica moved to VFBS of 0.1 V. NG1's
  margins above hold for the core bench; in the column NG1's source sits 0.35 V
  higher, which the 0.112 V at ss_cold, code 15, cannot take.

Figures: `make layout && signoff sim signoff/lofic.toml core settle --corner
tt,ss_cold,ff_hot -j 2 --out build/sim-fb2`, `signoff sim crossings/lofic_crossings.toml
core --corner ss_cold_low,ff_hot_lowv,ff_hot_high -j 2 --out build/x-fb2`, `signoff
sim signoff/lofic.toml power --corner tt -j 1 --out build/sim-power`, `signoff sim
signoff/lofic.toml cal --corner tt -j 2 --out build/sim-cal`, the starting point in
build/sim-base, build/x-base and build/sim-power-base, and the capacitances summed from
each run's netlists/lofic_core.spice. `signoff run signoff/lofic_core.toml -j 2`
passes DRC, LVS and the settle row at ss_cold.
