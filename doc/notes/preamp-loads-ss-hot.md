# Preamp loads: headroom at ss_hot

The loads were 110 um of res_xhigh_po_0p35, commented as 800 kOhm. In a plain deck with
the kit's ngspice library at tt this length reads 629 kOhm at 27 C (698 at -40 C, 567 at
105 C). The sign-off does not simulate that library. Its continuous models give 811 kOhm
at every temperature for the same length, 933 kOhm at ss with resistors high and
689 kOhm at ff with resistors low, because the temperature coefficient is lost in ngspice.
The comment's 800 kOhm is therefore what the sign-off already simulated.

## What failed

With the new ss_hot corner the gain to the stored outputs fell to 4.1. The loads lift both
outputs to 1.59 V while the pair's gates sit on IBP, so the tail, one Vsg above the gates,
leaves too little room: the cascodes are 0.33 V into triode and the pair 0.01 V from the
edge. At ss_cold the cascodes were also in triode by 0.03 V. Lengthening the loads to
140 um, the plan's first option, put the cascodes into triode at every corner and the gain
below 11 everywhere.

| Loads | tt | ss_cold | ff_hot | ss_hot | Cascode margin at ss_cold, ss_hot (V) |
|---|---|---|---|---|---|
| 140 um | 7.2 | 10.4 | 2.2 | 0.0 | -0.44, -0.67 |
| 110 um | 24.2 | 26.3 | 17.8 | 4.1 | -0.03, -0.33 |
| 85 um | 20.2 | 27.7 | 14.2 | 18.8 | 0.32, 0.04 |

Gain to the stored outputs, schematic, from build/sim-preamp-l140, build/sim-preamp-l110 and
build/sim-preamp-schematic; margins (vds - vdsat of each cascode at LATCH) from the
preamp_op deck in build/sim-preamp-op-l140, build/sim-preamp-op-l110 and build/sim-preamp-op.

## Fix

The loads are now 85 um: 627 kOhm in the sign-off's models, 486 kOhm in the kit's library
at 27 C. A sweep of 70 to 110 um with the earlier wire estimates (build/explore/sweep*)
put the best worst corner near 90 um, where ss_hot starts to lose its cascodes; 85 um keeps
0.04 V of margin there for 0.5 less gain at ff_hot. The plan's gain of 20 is not reached at
ff_hot by the loads alone, because ff_hot's low resistance and high kT/q set it, and a
longer load runs out of headroom at ss_hot first. Reaching 20 needs a change of the pair's
bias or of the input level, which this cut leaves alone.
