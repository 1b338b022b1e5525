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
| Well window 0.3 um shorter at each end and 0.1 um lower | 21.9 fF | 8.6 fF | not run | yes |
| One tap between the base and the trim segments, no m2 line over the stack | 20.0 fF | 7.9 fF | 168.9 | yes |

- No n-diffusion in a deep n-well may lie 15 um or more from a p-tap (LU.2.1), so the
  23 um stack first had a tap at each end, joined to CSY by an m2 line over the stack.
  That line alone carried 2.6 fF of CSY. One tap in the middle of the stack reaches
  both ends and drops straight to the CSY track.
- The window must stay 2 um high, the spacing of two HV n-wells across it (nwell.8).
- The fill also took 0.6 fF off SFS, the follower's isolated well.

## Waveforms now

At the tenth strobe, at the bottom of the range, CSX is 24.4 mV from its final value
20 ns after the edge, 3.0 mV after 100 ns and 0.22 mV after 200 ns; the schematic has
7.5, 1.2 and 0.11 mV. At the first strobe the step itself is larger (39 mV against
24 mV after 20 ns) and settles within 100 ns on both. The tail, not the first step, sets
the figure, and it is longest where NG1 and NG2 carry least current.

## Still open

The drawn core meets the 200 ns with 31 ns to spare but is 33 ns slower than the
schematic. What is left on CSY is the well window (7.9 fF to VDD2), the CS plate edge
with the CSX tracks (4.0 fF to CSX) and NG2's gate line over its own well (3.5 fF to
NGT). Folding the stack would not shrink the window, whose area follows the diffusion;
a narrower window needs the tap and the nwell spacing looked at again.

Figures: `signoff run signoff/lofic_core.toml -j 2` at each step, and `signoff sim
signoff/lofic_core.toml settle --corner ss_cold` with and without `--schematic` for the
waveforms (csx.dat in build/sim-settle-core and build/sim-settle-schematic).
