# Strobe settling at the bottom of the range

The strobes 0.48 V and 0.54 V below reset took 276 ns and 677 ns at ss, -40 C, 3.135 V
with the capacitors low, against a 200 ns limit. The settle bench of the time fed a
fixed charge that reached only 0.39 V below reset at ss_cold, so it never saw this.

## Cause

The replica held NG1's reset current at 1.33 uA at every corner. NG1's overdrive at
reset then followed the mobility: about 0.47 V at ss_cold, 0.6 V at tt and 0.8 V at
ff_hot. Half a volt below reset NG1 sat at its threshold at cold, its gm collapsed, and
the loop that settles CSY after each strobe slowed down. Raising the overdrive
everywhere was blocked at ff, 105 C, 3.135 V, where NG1 at code 15 had only about
0.08 V between Vds and vdsat: NG2 needed A of about 1.47, which took up the headroom.

## Fix

We worked through the levers in this order:
- The injector units are now two MIMs in series. The injector's load on CSX halves, α
  rises from about 0.41 to 0.49, and the A that a ratio of 1.60 needs falls to about
  1.2. Each group's midpoint rests on the drain junction of an off PMOS in the driver's
  VINJ n-well and sits at VINJ (2.504 V in the core bench). VINJ rises from 1.5 V to
  2.5 V to keep the injected drops near their old size.
- NG1 and its replica are 0.42 um wide and 8.5 um long, the old gate area.
- The replica no longer sets NG1's current. Twelve NG1 copies run at a third of a
  microampere each under a 115 kOhm poly resistor that carries the 4 uA, so NG1's
  overdrive at reset is the copies' small overdrive plus a nearly constant 0.46 V.
  NG1's vdsat at reset is now 0.66 V at ss_cold and 0.56 V at ss_cold_low, against
  0.69 V at tt and 0.73 V at ff_hot. The branch current at tt rises from 14.3 nA to
  17.2 nA.
- VFBS falls from 0.45 V to 0.1 V, which gives NG1 the Vds that the larger overdrive
  needs. COL at the last judged level (0.49 V below reset) is still 0.47 V at ss_cold.
- NG2 is built from 0.42 um wide cells. Its gate sits on NGT, which the header holds,
  so its channel capacitance loads CSY; the narrower stack took a fifth off the strobe
  time at cold.
- The sink is unchanged; COL never came near its floor at the spec corners.

## Attempts

| Step | Strobe at the bottom, ss_cold | ss_cold_low | Power, tt | Kept |
|---|---|---|---|---|
| Series injector, NG1 0.42 x 8.5 um, 75 kOhm, VFBS 0.45 V | 172 ns | 155 ns | 11.6 nA | no |
| Segments 1 um wide, 95 kOhm, VFBS 0.25 V | 215 ns | 254 ns | not run | no |
| Unit-cell segments, 95 kOhm, VFBS 0.25 V | 169 ns | 188 ns | 14.4 nA | no |
| Unit-cell segments, 115 kOhm, VFBS 0.1 V | 145 ns | 168 ns | 17.3 nA | no |
| The same with NG2 0.42 um wide | 121 ns | 135 ns | 17.2 nA | yes |

The second row lost time because the wider segments put 24 um2 of NG2 gate, and a
larger well, on CSY. Each bottom strobe settles as one exponential after a kick of
about 65 mV on CSX when the header closes (time constant 29 ns at ss_cold before the
last step), so C on CSY and NG1's current at the bottom set the figure. The trim note
(trim-steps-short-segments.md) covers the segments.

The kit's p+ to n-well diode was tried first for the midpoints. In ngspice it left the
operating point singular at the midpoint and the transient never started, so the
junction is drawn as an off PMOS.

With VFBS at 0.1 V, a fully-on 0.5 um long source switch gives a NaN thermal noise in
the kit's model at 105 C, and the noise bench stopped at tt and ff_hot. NG1's source
switch and its four replica copies are now 2 um wide and 1 um long, which keeps the
drop near 3 mV and the noise finite.

## Still open

Every judged strobe now settles inside 150 ns at ss_cold (121 ns) and ss_cold_low
(135 ns). At 105 C the same deck reads 153 ns (ff_hot) and 156 ns (ff_hot_lowv): NG1's
overdrive is held there, its mobility is not. COL at 0.48 V below reset at ss_cold_low
is 0.360 V, just above the sink's floor, because the low resistor corner takes 14 % off
the overdrive and with it VRST.

The column harness still holds VFBS at 0.45 V and VINJ at 1.5 V. With VFBS at 0.45 V
NG1 at code 15 would leave saturation at ss_cold, so both move with this change.

Figures: core, settle and power benches on the schematic, no trim, in single runs at
each corner (settle at code 15, power at code 8).
