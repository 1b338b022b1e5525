# Overflow INL at ss_cold

The inl bench reads 7.2 % at ss_cold against the 3 % limit, while tt (0.13 %) and ff_hot
(0.07 %) are far inside it.

Cause: NG1 and NG2 carry the same current, and A = gm1/gm2 equals the square root of
their W/L ratio only in strong inversion. At -40 C the replica sets NG1's overdrive at
reset to about 0.7 V (Vgs - Vth), and 0.5 V further down the range only about 0.2 V
remains, with NG1 at about 0.1 uA. Both devices then enter moderate inversion, A
falls towards 1, and the extended capacitance drops by 15 % over the last tenth of the
range (183 fF at the top, 152 fF at the bottom).

Attempt 1: NG1, its replica and the NG2 stack 1.55 times longer (more overdrive at the
same current) with VFBS lowered to 0.35 V to keep NG1 saturated. INL at ss_cold read
7.96 %, and the larger NG1 gate lowered α so that the trim range no longer reached
1.60 at ss_cold. Reverted.

Still open. The levers left are a replica current that rises at cold (NG1's reset
current, and with it the branch current, is capped by the 20 nA row at tt) and a
shorter CSX range at cold.

Figures: inl bench on the schematic at the fixed code 8, no trim. The 7.2 % and the
corner figures are from the whole sign-off run, attempt 1 from a single run of the bench
at ss_cold, and the capacitance figures from a short run of the same bench that also
saved NG1's operating point, not kept.

## Fixed by the constant-overdrive replica

The replica now holds NG1's overdrive at reset near 0.56 to 0.84 V at every corner
instead of its current (strobe-settling-bottom-of-range.md), and NG2 needs A of only
about 1.2. With that change the capacitance that the inl bench sees stays at 144 fF over
the whole 0.5 V at ss_cold, and INL reads 0.024 % at ss_cold and 0.022 to 0.039 % at
the other five corners and crossings.

The first run of the new design read 8.1 % at ss_cold and 5.1 % at ff_hot with a flat
capacitance. The cause was the deck, not the circuit: the level window starts from
the first sample, and the dip of CSX while TG resets the photodiode under reset fell
inside it. The record now starts at 1.05 us, after the reset is released.

Figures: inl bench on the schematic at code 8, single runs at each corner.
