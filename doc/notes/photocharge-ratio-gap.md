# Photocharge ratio above the injected ratio

The sim bench read a photocharge ratio of 1.649, 1.642 and 1.661 at tt, ss_cold and
ff_hot against injected ratios of 1.597 to 1.600. The injected ratio is 1.6 times the
feedback-off drop of the 5-unit group over the feedback-on drop of the 8-unit group, so
it holds only if the 8-unit group injects 1.6 times the charge of the 5-unit group. On
the extracted core it injects 1.650 times as much at tt. That alone is the gap: the
search trims the check pair to 1.60 while the extension ratio for equal charge is 1.64
to 1.66, and the photocharge ratio reads the latter. The other parts we looked for add
up to under 0.2 % at tt and ss_cold, and at ff_hot two larger ones cancel.

## Cause

Each group's pairs share one midpoint (M5, M8) that floats between two MIMs. In the
drawn array M5 couples 1.99 fF to B8, M8 0.67 fF to B5 and M5 0.28 fF to M8. When the
8-unit group steps, B8 falls 2.5 V, drags M5 with it through the 1.99 fF, and M5 passes
that on to CSX through the 5-unit group's upper plates. The 5-unit step does the same
through M8 on a smaller scale. The layout trim in core-layout-injector-coupling.md
counts these capacitances only as loads on still nodes, which is true of the group that
steps but not of the other one.

Summing the extracted capacitances into the network with 2.6 fF units confirms it: the
formula of that note, with each group's own midpoint only, gives 1.6002, and the full
network, where both midpoints move, gives 1.6492. The simulated figure is 1.6505.

| Netlist at tt, code 6 | Q8 / Q5 |
|---|---|
| Schematic core (0.3 fF junction on each midpoint) | 1.6082 |
| Extracted, all wiring capacitance of M5, M8, B5 and B8 removed | 1.6071 |
| Extracted, the cross capacitances (M5-B8, M8-B5, M5-M8, B5-B8) removed | 1.5314 |
| Extracted as drawn | 1.6505 |
| Extracted, M5-B8 and M8-B5 moved onto VSS, as with a shield | 1.5974 |

The cross terms add 0.85 fC to Q8 and 0.32 fC to Q5 per volt of step. As loads alone
they give the formula's 1.600; removed outright they would leave the ratio 4.3 % low,
since they also take charge from M5 when its own group steps. On the schematic the
same steps give 1.608, from the 0.3 fF junctions alone, so there the check pair reads
0.5 % under the delivered ratio.

## Figures

Short decks on the core harness with the extracted core and the published code forced:
both groups stepped in turn with the feedback off and on, and the two exposures of the
sim bench with its timing, strobe and reads. The check pair and the photocharge ratio of
the short decks agree with the sim bench to 0.1 % at tt and ss_cold.

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| Published code | 6 | 4 | 9 |
| Sim bench, photocharge ratio | 1.6487 | 1.6416 | 1.6611 |
| Sim bench, injected ratio | 1.5974 | 1.5970 | 1.5996 |
| Q8 / Q5, feedback off | 1.6505 | 1.6416 | 1.6614 |
| Check pair, 1.6 x 5 units off over 8 units on | 1.5982 | 1.5979 | 1.6002 |
| Extension ratio, equal charge, 5 units / 8 units | 1.6470 / 1.6486 | 1.6360 / 1.6395 | 1.6608 / 1.6616 |
| Photocharge ratio, feedback strobed | 1.6473 | 1.6433 | 1.6460 |
| Photocharge ratio, feedback on throughout | 1.6499 | 1.6456 | 1.6605 |
| Photocharge ratio, strobed, midpoints at the sim bench's levels | | | 1.6601 |

The remaining parts, at tt unless named:
- C of FD and CSX with the feedback off, from the photodiode's charge along the
  overflow ramp: 102.2 to 102.3 fF from 1.81 V down to 1.49 V (92.0 fF at ff_hot), so
  the 0.36 V and the 0.17 V drops see the same capacitance.
- With the feedback on, C_on / C_off rises with the swing: 1.6470 at a 105 mV drop,
  1.6486 at 174 mV and 1.6524 at the exposure's 226 mV (charge taken out), +0.23 %.
- Charge through TG: 38.295 fC on and 38.230 fC off, against 38.4 fC of light. The off
  pass's transfer, at the lower FD, leaves the photodiode at its pinning knee (1.000 V
  against 1.094 V), -0.17 %. The photodiode's level at the end of the light differs by
  9 mV between the passes, and that charge is transferred in the read.
- The strobe's own charge moves the on read by 0.06 mV of 219 mV.
- Strobing the feedback rather than holding it on lowers the ratio 0.16 % at tt and
  0.14 % at ss_cold. At ff_hot the lifted CSX (0.24 V above VRST between strobes) lifts
  the midpoints 0.09 V above VINJ in the short deck, their off devices conduct, and the
  ratio falls 0.87 %.
- In the sim bench the midpoints never reach VINJ after power-up: at ff_hot M5 sits at
  1.95 V and M8 at 1.81 V during the first exposure's reset. At 105 C they relax upward
  by about 12 and 8 mV over the exposure and its read, which puts about 0.3 fC onto
  CSX and shortens the on read by 2.0 mV. Started from those levels the short deck
  gives 1.6601, against 1.6611 in the sim bench, so at ff_hot the midpoint terms
  largely cancel.
- Read timing: COL moves under 3 uV in the 200 ns before each LCG read.
- The follower: the ratio at COL is 0.02 % above the ratio at CSX, and the check pair
  reads the same at COL as at CSX.

## What would close it

The cause is in the drawn injector, so the design is left as it is here.
- Shield M5 from B8 and M8 from B5 with a VSS line, so that the cross capacitances
  become loads on a still node, and trim the stub again against the full network or a
  simulated Q8 / Q5. With the cross capacitances moved onto VSS in the extracted
  netlist, Q8 / Q5 reads 1.5987, 1.5974 and 1.5956 at ss_cold, tt and ff_hot, and at
  code 6 the check pair reads 1.651 against an extension ratio of 1.647 at tt, so the
  search would then trim the delivered ratio.
- Trimming the stub with the cross terms counted, without the shield, needs about
  1.8 fF more on M8 at tt (at the 1.7 % per fF of core-layout-injector-coupling.md)
  and keeps the 1.2 % spread of Q8 / Q5 over the corners, against 0.2 % with the
  shield.
- A switch that returns the midpoints to VINJ during the pixel reset would remove their
  power-up history and the ff_hot terms above.

Until then the injected-ratio rows report the check pair at 1.597 to 1.600 while the
column delivers 1.64 to 1.66, inside the function rows' 1.50 to 1.70. The shield that
closed it is in core-injector-shield.md.

## Runs

- Sim bench at the three corners before the shield: `signoff sim signoff/lofic.toml sim
  --corner C --samples 0`, one run a corner of commit 83c8836 (run folders not kept).
- Short decks, in build/ratio of the worktree, not kept in the repository: injA_* (group
  steps, with the netlist variants cells_*.spice), expB_* (the two exposures; _fbon,
  _nostrobe and _ffic the variants), and simshort_tt, simshort_ff_hot and
  simshort2_ff_hot (the sim bench's deck cut at 84.5 us, saving CSX, CSY, FD, PD and the
  midpoints). The extracted core and the corner headers are those of `signoff sim
  signoff/lofic.toml inl` runs at each corner.
