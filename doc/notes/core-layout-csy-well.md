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

## Waveforms of the previous drawing

At the tenth strobe, at the bottom of the range, CSX is 24.4 mV from its final value
20 ns after the edge, 3.0 mV after 100 ns and 0.22 mV after 200 ns; the schematic has
7.5, 1.2 and 0.11 mV. At the first strobe the step itself is larger (39 mV against
24 mV after 20 ns) and settles within 100 ns on both. The tail, not the first step, sets
the figure, and it is longest where NG1 and NG2 carry least current.

## Unit-cell stack and CMOS bypasses

The leaves changed under the drawing: NG1 at 0.42 x 8.5 um, the NG2 stack of a base and
fifteen 0.6 um cells, and CMOS bypasses whose PMOS wells sit on N0, N1 and N2. The
schematic, now without estimated wire loads, settles the strobes at ss_cold in 88.2 ns
at worst; the drawn core takes 161.3 ns, inside the 200 ns of the specification, but at
ff_hot the column bench reads 211.9 ns on the drawn core against 104.7 ns on the
schematic.

| Change | CSY | VDD2 to CSY | strobe_ns at ss_cold | strobe_ns at ff_hot | Kept |
|---|---|---|---|---|---|
| First cut: stack of abutted cells, NMOS bypasses in the window, PMOS bypasses and inverters in row 1 after YCL (ff_hot with the injector array of one group a row) | 27.2 fF | 10.2 fF | 165.2 | 217.4 | yes |
| Injector array and drivers at the left end, short CSX hop | 27.2 fF | 10.2 fF | 165.0 | 217.2 | yes |
| PMOS bypasses side by side under the stack's nodes, inverters past the island | 27.2 fF | 10.2 fF | 161.3 | 211.9 | yes |

To see where the time goes, we added capacitors to the schematic's settle deck at ff_hot
(scratch copies, not the bench):

| Added to the schematic | strobe_ns at ff_hot |
|---|---|
| nothing | 104.7 |
| 10 fF from CSY to VDD2 | 124.3 |
| 20 fF from CSX to VSS | 134.4 |
| 12 fF on N0, N1 and N2, 8 fF on NB, 10 fF on NGT, all to VSS | 149.4 |

- The stack's inner nodes cost the most. In the drawing they carry 13 to 15 fF each
  (NB 8.3 fF, NGT 13.5 fF): the mid tracks to the PMOS bypasses in row 1, the bypass
  gate lines beside them, and the junction of each PMOS well to the substrate, which the
  schematic does not see because the well is the device's body.
- CSY carries 27.2 fF against 20.0 fF in the previous drawing: the well window is now
  longer (the NMOS bypasses and a second tap) and holds 10.2 fF to VDD2, with 4.0 fF to
  CSX at the plate edge, 3.8 fF to NGT and 2.6 fF to N0.
- CSX carries 25.4 fF, 13.7 fF of it to VSS; see core-layout-csx-load.md.

In the waveforms (csx.dat of the settle runs), CSX at ss_cold after the tenth strobe is
47.2 mV from its final value 20 ns after the edge, 1.2 mV after 100 ns and 0.01 mV after
200 ns; the schematic has 28.9, 0.06 and 0.00 mV. After the eighteenth, the deepest
judged at ss_cold, the drawn core has 36.2, 3.2 and 0.16 mV. At ff_hot the tail is
longer still: 8.2 mV after 100 ns and 1.6 mV after 200 ns at the eighteenth strobe. As
before, the first step is larger on the drawn core (58 mV against 30 mV after 20 ns at
the first strobe at ss_cold) but gone within 100 ns; the tail near the bottom of the
range sets the figure.

## Still open

The drawn core meets the 200 ns at ss_cold with 39 ns to spare, but the column bench
misses it at ff_hot: the last two strobes inside the range take 201.2 ns and 211.9 ns. The previous drawing met the
200 ns at ss_cold with 31 ns to spare and was 33 ns slower than its schematic; this one
is 73 ns slower at ss_cold and 107 ns at ff_hot.

The next steps are the PMOS bypass wells and the N tracks: shorter tracks with the
bypasses directly under their nodes, and the NMOS bypasses beside the stack's upper end
rather than its lower one.

Figures: `signoff run signoff/lofic_core.toml -j 2` at each step, `signoff sim
signoff/lofic.toml settle --corner ff_hot` for the ff_hot column, and `signoff sim
signoff/lofic_core.toml settle --corner ss_cold` with and without `--schematic` for the
waveforms (csx.dat in build/sim-settle-core and build/sim-settle-schematic).
