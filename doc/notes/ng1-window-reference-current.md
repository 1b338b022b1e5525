# NG1's window at ss_hot and the replica's reference current

With the fourth corner (ss, 105 C, 3.135 V, resistors and capacitors high) the extracted
core lost NG1's saturation at the top of the trim. At the feedback-on reset NG1's
margin over its vdsat was -0.046 V at code 15 and 0.197 V at code 0, the code-to-ratio
curve flattened over codes 11 to 15 (1.596 to 1.602), the largest step read 2.10 mean
LSBs, both search passes ended at code 15 and the cal ratio sat 2 LSB from the best code
(13). The other three corners kept 0.20 V (ss_cold) to 0.64 V (ff_hot) at code 15.

## Cause

VRST is VFBS plus the replica's Vgs plus IBR times the replica's high-poly resistor.
With a fixed 4 uA, that drop followed the resistor: its high corner and its +0.6e-3/K
at 105 C put 0.54 V into it at ss_hot against 0.49 V at tt. VRST at ss_hot was
therefore as high as at ss_cold (1.939 V and 1.938 V), while NG1's threshold was about
0.18 V lower, so NG1's vdsat at reset read 0.814 V against 0.657 V at ss_cold. NG2,
carrying the same current at a lower mobility, took 2.26 V at code 15 and left CSY at
0.877 V, so NG1's Vds fell short of its vdsat.

The same core at ss, 105 C, 3.135 V with typical resistors and capacitors kept
0.072 V at code 15, its best code at 8 and its largest step at 1.78 LSB
(/work/runs/exp_rtyp, a corner outside the configuration), which put the resistor's
corner at the root.

## Attempts

| Attempt | ss_hot code 15 margin | Other effect | Kept |
|---|---|---|---|
| VFBS from 0.1 V to 0 V (core before the foot switch, /work/runs/exp_vfbs0) | +0.046 V | COL 0.363 V at the bottom of the settle bench at ss_cold, against the sink's 0.35 V | no |
| Overdrive resistor as res_xhigh_po_0p35, l = 20.1 um, for a falling drop at 105 C (/work/runs/exp_rx) | -0.230 V | under the run's models the resistor read far higher than its sheet estimate and with no temperature slope; ss_cold code 15 -0.094 V | no |
| IBR from a 0.489 V reference over a res_high_po of the replica's own size (/work/runs/exp_vr) | +0.154 V | every corner's best code 6 or 7, steps at most 1.72 LSB, strobes at most 174 ns | yes |

A native-threshold NG2 (nfet_05v0_nvt) was sized in a plain deck and not tried in the
core. It takes 0.72 V less Vgs at ss_hot, but its gm ratio to NG1 falls from 1.25 at the
reset current to 1.06 to 1.12 a decade lower, which would put the extension ratio 15 %
apart between the top and the bottom of the range.

## Fix

The replica's bias is now specified as a reference voltage over a resistor of the
replica's own type (0.35 x 122 um res_high_po, 4.0 uA at tt), which is how the sensor's
bias generator makes it. Both harnesses model it as a 0.489 V source over such a
resistor, mirrored into IBR. IBR times R is then 0.489 V at every corner and
temperature, and NG1's overdrive at reset moves only with the replica's own small
overdrive.

| Corner | Code 0 margin | Code 15 margin | NG1 vdsat | Best code | Largest step | Slowest strobe |
|---|---|---|---|---|---|---|
| tt | 0.609 V | 0.407 V | 0.692 V | 6 | 1.60 LSB | 155 ns |
| ss_cold | 0.474 V | 0.289 V | 0.624 V | 6 | 1.72 LSB | 145 ns |
| ff_hot | 0.734 V | 0.517 V | 0.768 V | 7 | 1.54 LSB | 158 ns |
| ss_hot | 0.395 V | 0.154 V | 0.736 V | 6 | 1.68 LSB | 174 ns |

Figures from the core and settle benches on the extracted core with the stack's foot
switch (strobe-off-charge-foot-switch.md), lofic_vrst on its schematic, before trim
(/work/runs/exp_vr). The branch current at tt is 16.7 nA (power bench,
/work/runs/exp_vr_power). The strobes at ss_cold slow from 120 ns to 145 ns, because the
resistor's high corner no longer adds overdrive there.
