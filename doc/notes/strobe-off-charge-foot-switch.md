# Stack foot switch on the drawn core

The NG2 stack no longer ends on CSY. The base's source is a node of its own, NS2, and a
CMOS switch joins NS2 to CSY: an NMOS (xfn, 1 x 0.5 um) on FBEN in the stack's isolated
p-well, and a PMOS (xfp, 1 x 0.5 um) on FBENB in its own n-well tied to NS2. The switch
closes with the header and NG1's source switch at each strobe and opens with them at
its end.

## Cause

When a strobe ended, the header opened while NG2 still conducted. The charge held on
NGT and on the stack's nodes then drained through NG2 onto CSY, which floats while the
feedback is off, until NG2 reached its threshold. Through CS this lifted CSX, so every
strobe started from a CSX 90 to 217 mV above its settled level at ss_hot, and the tail
of that larger step set the strobe settling figure (249.2 ns at ss_hot, against a limit of 200 ns).
See strobe-off-charge-on-csy.md for the first account on the schematic.

With the foot switch open the stack has no path to CSY, and its charge stays on NGT and
the stack until the next strobe.

## Layout

- The foot NMOS has a diffusion of its own between the tap beside the NMOS bypasses and
  the base, inside the existing p-well window. Its CSY strip is tied to that tap in m1,
  and its NS2 strip is jumped to the base's source strip.
- The NMOS turns its gate pad down and stands 0.31 um low, so its diffusion centres on
  the base's and the FBEN via sits below the window. With the pad up, the via stack
  over the window carried 0.07 fF more between FBEN and CSY.
- The base and everything right of it move 1.38 um to the right, and the window and
  the island grow by as much. The PMOS bypass row moves with them, so each stack drop keeps its place over its
  bypass. The tracks that start at the NMOS bypasses or at the tap beside them, CSY's
  among them, grow by the same 1.38 um.
- The foot PMOS cannot sit in the island, since a well inside the deep n-well joins it.
  It stands in row 1 in the gap between the pixel switches and NG1's source switch, in
  a guarded n-well tied to NS2 like the bypasses on N0 to N2.
- NS2 runs on the lowest mid track, which it shares with COL and NGT apart in x, from
  the PMOS to the base's source. The PMOS drain drops to the CSY track, which already
  spans that stretch.
- FBEN climbs to m3 at the source switch's gate and meets the NMOS gate from below.
  FBENB leaves the header's gate on m3, passes the island's right end and runs back
  6.1 um under row 1 to the PMOS gate, clear of the CSX and CSY tracks.

The core's bounding box grows from 4353.1 um2 to 4399.3 um2 (+1.1 %), all of it from the
1.38 um shift.

## Load on CSY

| Extracted capacitance | Before | After |
|---|---|---|
| CSY to VDD2 (p-well junction) | 10.90 fF | 11.13 fF |
| CSY to NS2 | none | 0.88 fF |
| CSY to FBEN | 0.00 fF | 0.31 fF |
| CSY to all other nets | 26.83 fF | 26.70 fF |
| CSY total | 37.73 fF | 39.02 fF |
| NS2 total | none | 5.35 fF |

- The longer window adds 0.23 fF to VDD2. FBEN's 0.31 fF lies at the foot NMOS gate and
  where FBEN's m3 crosses the CSY track.
- NS2 carries 5.35 fF: 2.62 fF to VSS (the PMOS well), 0.88 fF to CSY, 0.33 fF to
  FBENB, 0.31 fF each to N2 and FBEN and 0.26 fF to VDD2. While the switch is closed,
  all of it but the part to CSY hangs on CSY through the switch.
- CSX goes from 27.77 fF to 27.88 fF, 0.08 fF of it to FBEN, whose m3 crosses the CSX
  track.

## Strobe settling

The settle bench at each corner, lofic_core extracted and lofic_vrst on its schematic.
The start step is CSX just before each FBEN rising edge minus its level 1 us later,
taken over all eighteen strobes from csx.dat.

| Corner | strobe_ns before | strobe_ns after | strobe_deepest_mv before | strobe_deepest_mv after | start step before | start step after |
|---|---|---|---|---|---|---|
| ss_hot | 249.22 | 145.33 | 476.54 | 475.31 | +90 to +217 mV | -67 to -28 mV |
| ss_cold | 159.66 | 120.42 | 470.21 | 468.39 | +49 to +179 mV | -73 to -32 mV |
| tt | 192.26 | 155.04 | 495.90 | 493.95 | +45 to +194 mV | -72 to -26 mV |
| ff_hot | 216.78 | 178.72 | 488.70 | 486.34 | +35 to +207 mV | -81 to -24 mV |

The start step of each strobe, in mV:

| Strobe | ss_hot before | ss_hot after | ss_cold before | ss_cold after | tt before | tt after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|---|---|
| 1 | +217 | -28 | +179 | -32 | +194 | -26 | +207 | -24 |
| 2 | +182 | -65 | +142 | -72 | +157 | -69 | +163 | -69 |
| 3 | +176 | -66 | +136 | -72 | +149 | -70 | +155 | -70 |
| 4 | +171 | -66 | +130 | -62 | +139 | -70 | +147 | -71 |
| 5 | +165 | -66 | +125 | -73 | +133 | -71 | +138 | -72 |
| 6 | +159 | -66 | +119 | -73 | +126 | -71 | +130 | -72 |
| 7 | +153 | -66 | +113 | -73 | +119 | -71 | +122 | -73 |
| 8 | +148 | -66 | +107 | -73 | +112 | -71 | +114 | -74 |
| 9 | +142 | -65 | +101 | -73 | +106 | -71 | +106 | -75 |
| 10 | +136 | -66 | +95 | -73 | +101 | -71 | +98 | -76 |
| 11 | +132 | -66 | +90 | -73 | +92 | -71 | +90 | -78 |
| 12 | +137 | -51 | +96 | -57 | +99 | -54 | +97 | -55 |
| 13 | +121 | -66 | +78 | -65 | +79 | -71 | +75 | -80 |
| 14 | +113 | -66 | +72 | -64 | +72 | -71 | +67 | -81 |
| 15 | +107 | -67 | +67 | -63 | +65 | -71 | +59 | -79 |
| 16 | +101 | -67 | +61 | -63 | +59 | -71 | +51 | -76 |
| 17 | +95 | -64 | +55 | -63 | +52 | -72 | +43 | -74 |
| 18 | +90 | -67 | +49 | -63 | +45 | -72 | +35 | -75 |

The twelfth strobe follows the long eleventh one, which takes the bench's second charge
step. Not every strobe is judged: the figure takes 15 at ff_hot and 17 at tt.

The strobe settling now meets 200 ns at all four corners, and at ss_hot it is 104 ns
faster. CSX no longer rises between strobes. It now starts each strobe below its settled
level, for two reasons:
- At the end of a strobe CSX drops by 24 to 34 mV within 20 ns as the feedback switches
  open. The first strobe, which has no overflow charge before it, starts from this step
  alone.
- The bench feeds 5.1 fC of overflow charge onto CSX in each off window, which takes
  CSX down by another 40 to 50 mV until the strobe moves the charge onto CS.

The charge-step settling on CSY (step_ns) is 6 to 9 % slower than before, for example
119.7 to 165.6 ns at ss_hot against 112.2 to 153.7 ns. The SG settling goes from 58.3 ns
to 61.6 ns at ss_hot, against a limit of 1000 ns, and the overshoot stays at 0.1 % or
less.

## Trim range

The core bench at each corner, extracted as above. The ratios are the bench's code
ratios at codes 0 and 15, and best_code is the code nearest 1.60.

| Corner | Ratio at code 0 | Ratio at code 15 | largest_step_lsb | best_code | ng1_margin_code0 | ng1_margin_code15 |
|---|---|---|---|---|---|---|
| ss_hot before | 1.5510 | 1.6022 | 2.101 | 13 | 0.197 V | -0.046 V |
| ss_hot after | 1.5562 | 1.6043 | 2.124 | 11 | 0.189 V | -0.052 V |
| ss_cold before | 1.5601 | 1.6556 | 1.761 | 7 | 0.393 V | 0.200 V |
| ss_cold after | 1.5663 | 1.6607 | 1.752 | 6 | 0.386 V | 0.194 V |
| tt before | 1.5541 | 1.6575 | 1.615 | 7 | 0.615 V | 0.412 V |
| tt after | 1.5601 | 1.6631 | 1.600 | 6 | 0.608 V | 0.406 V |
| ff_hot before | 1.5447 | 1.6509 | 1.531 | 8 | 0.850 V | 0.644 V |
| ff_hot after | 1.5505 | 1.6563 | 1.515 | 7 | 0.844 V | 0.638 V |

The switch's on-resistance adds to the stack's length. The ratios rise by 0.002 to 0.006,
the best code moves one or two codes down, and CSY at reset sits 7 to 8 mV lower, which
takes the same off NG1's margins.

## Still open

- At ss_hot the trim step misses 2 LSB (2.124 LSB, 2.101 before) and NG1 leaves
  saturation at code 15 (-0.052 V, -0.046 V before). Both were missed before this
  change, and the switch makes them slightly worse.
- The 24 to 34 mV drop as the switches open has not been split between FBEN's and FBENB's
  couplings and the channel charge of the foot switch and NG1's source switch.

Figures: `signoff sim signoff/lofic.toml settle --corner C -j 1` and `signoff sim
signoff/lofic.toml core --corner C -j 1`, all extracted, in build/sim-settle-sshot,
build/sim-settle-sscold, build/sim-settle-tt and build/sim-settle-ffhot and the
matching build/sim-core-* folders. The figures before the change come from the layout
without the switch, matched against the feedback leaf of dbabff9, in the same folders
ending in -base. The ss_hot settle run among them repeats
/work/runs/settle_ext_sshot_base. The capacitances are summed from each run folder's
netlists/lofic_core.spice. `signoff run signoff/lofic_core.toml -j 2` passes, with the
strobe row at 120.4 ns at ss_cold.
