# Strobe settling on the drawn core: the isolated well on CSY

The first extraction of the drawn core settled CSX in 204.3 ns after the last strobe at
ss_cold, over the 200 ns of the specification, where the schematic with its estimated
wire loads gives 136.4 ns. The extracted netlist put 40 fF on CSY against the 16.5 fF
that the schematic carries. Of this, 23.3 fF was to VDD2: the junction of NG2's isolated
p-well to the deep n-well. Magic takes every part of a deep n-well island that is not
n-well as p-well, so the well on CSY was the whole inside of the feedback island's ring,
about 140 um2, and not just the area round the stack.

## Attempts

| Change | CSY | VDD2 to CSY | strobe_ns at ss_cold | Kept |
|---|---|---|---|---|
| First cut: a guard ring per NG2 segment, island p-well inside the ring | 40.1 fF | 23.3 fF | 204.3 | no |
| NG2 segments without guard rings, 0.34 um apart on one p-well, a tap at each end | 35.7 fF | 19.6 fF | 195.6 | yes |
| Smaller drawn p-well rectangle round the stack | 35.7 fF | 19.6 fF | not run | no effect, replaced |
| Each island filled with n-well but for a window round its NMOS | 22.5 fF | 9.1 fF | 173.2 | yes |
| Injector dummies to VSS, array beside the feedback island | 22.5 fF | 9.1 fF | 173.7 | yes |

- The stack has a tap at each end because no n-diffusion in a deep n-well may lie 15 um
  or more from a p-tap (LU.2.1). An m2 line over the stack joins both taps to CSY.
- The fill also took 0.6 fF off SFS, the follower's isolated well.

## Waveforms now

At the tenth strobe, at the bottom of the range, CSX is 24.7 mV from its final value
20 ns after the edge, 3.3 mV after 100 ns and 0.25 mV after 200 ns; the schematic has
7.5, 1.2 and 0.11 mV. At the first strobe the step itself is larger (41 mV against 24 mV
after 20 ns) and settles within 100 ns on both.

## Still open

The drawn core meets the 200 ns with 26 ns to spare but is 37 ns slower than the
schematic. What is left on CSY is the well window (9.1 fF to VDD2), NG2's gate line over
its own well (4.7 fF to NGT), and the CS plate edge with the CSX tracks (4.0 fF to
CSX). The next step is to fold the stack into two rows of about 12 um, which halves the
well window and the NGT line.

Figures: `signoff run signoff/lofic_core.toml -j 2` at each step, and `signoff sim
signoff/lofic_core.toml settle --corner ss_cold` with and without `--schematic` for the
waveforms (csx.dat in build/sim-settle-core and build/sim-settle-schematic).
