# Drawing the core: rule findings and the LVS of the leaves

## How LVS finds the blocks

The sign-off reads circuits/lofic_core.spice as the core's schematic and follows its
`.include` lines to the pixel, feedback, injector and sink files, flattening them under
their instance names (xpix/sfs, xfb/ngt and so on). The core's configuration therefore
lists lofic_core alone; the leaves need no entry and no layout of their own.

The leaves no longer carry estimated wire loads, so the LVS of `signoff run
signoff/lofic_core.toml` matches the drawn core directly: 76 devices and 23 ports,
after parallel units are merged and the 44 shorted dummy MIMs are dropped.

## Sources that meet their net only through a well

The checker takes a source that reaches its net only through a well or the substrate as
an open, so every such source has a metal path:
- YCL, the sink's lower output device, both injector NMOS and the three bypass-gate
  inverter NMOS drop to the m2 VSS line under row 1.
- The follower's drain joins the VDD2 line in m1.
- The inverter PMOS take VDD2 from a mid track fed by an m1 drop from the feedback
  island's ring.
- The two VINJ jumpers either side of the midpoint devices, and the midpoint devices'
  gates, are joined on m2 rather than through the shared VINJ n-well.

## Unit-cell stack and bypasses

The NG2 stack is drawn as two diffusions of abutted kit devices: each cell shares its
contacted strip with the next, so fifteen 0.6 um cells and the 10.4 um base take 24 um
where separate devices 0.34 um apart took 36 um. The stack breaks at N0 round a p-tap,
and a second tap stands between the stack and the three NMOS bypasses at the left end of
the window, so no n-diffusion lies 15 um or more from a tap.

The PMOS bypasses of FE0 to FE2 have their wells on N0, N1 and N2. A well inside a deep
n-well island joins the island, so they sit in row 1 side by side under the stack's
nodes, each in its own well, and the three gate inverters follow past the island's right
end, where their drops meet none of the island's. The FE lines join each PMOS gate to
its inverter on m2 under the VSS line. FE3's PMOS and the header stay in the island on
VDD2.

## Rule findings

| Finding | Rule | Fix |
|---|---|---|
| Neighbours sharing one guard ring side: HV n-implants 0.68 um apart | hvntm.2, 0.7 um | 0.4 um between rings |
| Neighbours with abutting rings: li and contacts of the two rings 0.12 um apart | li.3, licon.2 | as above |
| PMOS wells 1 um from the island's ring well | nwell.8, 2 um between HV wells | wells joined to the ring |
| Bypass PMOS wells on N0, N1, N2 and the inverter wells on VDD2 | nwell.8, 2 um; nwell.7, 4.5 um from a deep n-well | guard rings 2.7 um apart (wells 2.04 um) in row 1, 6.5 um below the island |
| 24 um NG2 stack with one tap | LU.2.1, n-diffusion under 15 um from a p-tap | taps at the N0 break and beside the bypasses |
| NG2 well window 1.7 um high | nwell.8, 2 um between HV wells | window 2 um high |
| Thick-oxide notch 0.685 um high between the 0.42 um cells and the island fill | hvi.2a, 0.7 um | window top 1.0 um above the stack's centre line |
| Thick-oxide notch 0.475 um beside the 2 um bypass NMOS | hvi.2a | tap beside them as tall as their diffusion |
| Stack drop and a row-1 drop 0.09 um apart on N1 and on NGT | met1.2 | bypass row 0.8 um further right; the top cell's drain joined to the gate line in place of a drop |
| Row-1 drops lying on island drops (NB on NGT, FEB2 on NGT): shorts that DRC cannot see | seen in LVS | NGT drop 1.2 um past the stack; inverters past the island |
| Midpoint device gate jumpers beside the ring contacts | met1.2 | VINJ joined on m2 |
| M8 collector on the VSS drop of the 8-unit driver NMOS | a short, seen in LVS | array 6 um clear of row 1 |
| m4 hop 0.3 um wide: corner where two wires meet narrower than 0.3 um | m4.1 | hop kept 0.5 um wide |
| Drop stubs beside the strip ends of close neighbours | met1.2 | jumpers over the whole strip overlap |
| Via stack on the CSX track | met3.6, 0.24 um2 | 0.5 um m3 pad |

## Area

The first drawing of these leaves took 4520 um2 against 1712 um2 before. Row 1 now holds
the bypasses and their inverters and the drivers with their midpoint devices, and each
injector unit is a pair of MIMs stacked in its column, which doubles the array's height.
With the array and drivers moved to the left end the core took 4254 um2, and with the
inverters past the island 4475 um2. The area above row 1 between the array and the pixel
island is empty.

Figures: `signoff run signoff/lofic_core.toml --only drc -j 2` for each rule row, and
`signoff extract signoff/lofic_core.toml lofic_core` for the LVS rows.
